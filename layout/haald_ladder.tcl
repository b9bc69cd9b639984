# run from the repository root by make layout
drc off
crashbackups stop
set out build/layout/haald_ladder.gds

# kit sheet and via resistances (typical interconnect corner)
set itf [open $env(PDK_ROOT)/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf]
foreach line [split [read $itf] \n] {
    if {[regexp {^\s*CONDUCTOR\s+(\S+)\s.*RPSQ=([0-9.]+)} $line -> layer value]} {set sheet($layer) $value}
    if {[regexp {^\s*VIA\s+(\S+)\s.*RPV=([0-9.]+)} $line -> layer value]} {set cut($layer) $value}
}
close $itf
set plate_sheet [expr {1.0 / (1.0 / $sheet(Metal4) + 1.0 / $sheet(Metal5))}]

# unit grid: units abut along a row and share guard rings, while rows stand apart because the leg rows sit half a pitch over
# every unit has its own substrate-tie ring, so no N+ area is more than about 5 um from a tie (LU.b allows 20 um)
set pitch 19.66
set row_pitch 11.62
set shift [expr {$pitch / 2}]
set bar_in 0.32
set bar_out 4.6
# plates 19.04 um wide on the 19.66 um pitch leave 0.62 um between neighbours, and the two halves of a unit 0.64 um,
# over the 0.6 um that Mn.f asks beside metal wider than 10 um
set bar_x 9.52
set plate_x 8.9
set zone [expr {$row_pitch - 2 * $bar_out}]
set unit_ohm 146.0

proc snap {value} {return [expr {round($value * 200.0) / 200.0}]}

proc rect {layers x0 y0 x1 y1} {
    set xa [snap [expr {min($x0, $x1)}]]
    set xb [snap [expr {max($x0, $x1)}]]
    set ya [snap [expr {min($y0, $y1)}]]
    set yb [snap [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    foreach layer $layers {paint $layer}
}

proc port_label {name layer x y} {
    set x [snap $x]
    set y [snap $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# cuts that Magic's GDS output puts in a via area
proc cut_count {width height border size space} {
    set nx [expr {int(floor(($width - 2 * $border + $space) / ($size + $space)))}]
    set ny [expr {int(floor(($height - 2 * $border + $space) / ($size + $space)))}]
    return [expr {max($nx, 0) * max($ny, 0)}]
}

load haald_ladder -force
box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos unit w 9.75 l 1.95 nf 8 guard 1
set device [lindex [cellname list children haald_ladder] 0]
select cell unit
delete
select clear

# array plan: rows from top to bottom, (position name) with x in pitches
set rows {
    3 {ring}
    2 {-1 D 0 SWO7 1 SWD7 2 SWO5 3 SWD5 4 SWO3 5 SWD3 6 SWO1 7 SWD1 8 D 9 D 10 D}
    1 {-1 D 0 LEG7 1 D 2 LEG5 3 D 4 LEG3 5 D 6 LEG1 7 D 8 D 9 D}
    0 {-1 D 0 D 1 SER7 2 SER6 3 SER5 4 SER4 5 SER3 6 SER2 7 SER1 8 TERM0 9 TERM1 10 D}
    -1 {-1 D 0 D 1 LEG6 2 D 3 LEG4 4 D 5 LEG2 6 D 7 LEG0 8 D 9 D}
    -2 {-1 D 0 D 1 SWO6 2 SWD6 3 SWO4 4 SWD4 5 SWO2 6 SWD2 7 SWO0 8 SWD0 9 D 10 D}
    -3 {ring}
}

# drain strips feed the upper bar when set
array set drain_up {SWO 1 SWD 1 LEG 1 SER 1 TERM0 1 TERM1 0}

set units {}
foreach {row line} $rows {
    if {$line eq "ring"} {
        set line {}
        for {set c -1} {$c <= 10} {incr c} {lappend line $c D}
    }
    set odd [expr {abs($row) == 1}]
    foreach {c name} $line {
        set x [expr {$c * $pitch + ($odd ? $shift : 0.0)}]
        set y [expr {$row * $row_pitch}]
        getcell $device child 0 0 parent [snap $x]um [snap $y]um
        lappend units $name $x $y $row
        set where($name) [list $x $y $row]
    }
}

# dummies: drain, source and gate tied to the guard ring
foreach {name x y row} $units {
    if {$name ne "D"} continue
    rect metal1 [expr {$x - 9.47}] [expr {$y + 4.805}] [expr {$x + 9.47}] [expr {$y + 5.385}]
    rect metal1 [expr {$x - 9.47}] [expr {$y - 5.385}] [expr {$x + 9.47}] [expr {$y - 4.805}]
}

# guard rings of neighbouring rows joined in the ring columns
for {set row -3} {$row < 3} {incr row} {
    foreach x [list [expr {-0.75 * $pitch}] [expr {9.75 * $pitch}]] {
        rect metal1 [expr {$x - 1.0}] [expr {$row * $row_pitch + 5.385}] [expr {$x + 1.0}] [expr {($row + 1) * $row_pitch - 5.385}]
    }
}

# unit wiring: strips to M3 bars, bars to M4 and M5 plates, the same in every active unit
proc wire_unit {x y up} {
    global bar_in bar_out bar_x
    foreach side {1 -1} {
        set y0 [expr {$y + $side * $bar_in}]
        set y1 [expr {$y + $side * $bar_out}]
        rect {metal3 metal4 metal5} [expr {$x - $bar_x}] $y0 [expr {$x + $bar_x}] $y1
        set parity [expr {($side == 1) == $up ? 0 : 1}]
        for {set i $parity} {$i <= 8} {incr i 2} {
            set xs [expr {$x - 9.32 + 2.33 * $i}]
            for {set n 0} {$n < 10} {incr n} {
                set yv [expr {$y + $side * (0.57 + 0.41 * $n)}]
                rect via2 [expr {$xs - 0.1}] [expr {$yv - 0.1}] [expr {$xs + 0.1}] [expr {$yv + 0.1}]
            }
        }
        set ya [expr {$y + $side * ($bar_in + 0.18)}]
        set yb [expr {$y + $side * ($bar_out - 0.18)}]
        rect via3 [expr {$x - 9.3}] $ya [expr {$x + 9.3}] $yb
        rect via4 [expr {$x - 9.3}] $ya [expr {$x + 9.3}] $yb
    }
}

foreach {name x y row} $units {
    if {$name eq "D"} continue
    regexp {^([A-Z]+)} $name -> kind
    if {[string match TERM* $name]} {set kind $name}
    set up $drain_up($kind)
    if {$row < 0 || ($kind eq "SER" && [string index $name end] % 2 == 0)} {set up [expr {!$up}]}
    wire_unit $x $y $up
}

# plate joins: beside (same half of adjacent units) and across a row boundary
proc join_beside {left right side} {
    global where bar_in bar_out bar_x
    lassign $where($left) xl y
    lassign $where($right) xr
    rect {metal4 metal5} [expr {$xl + $bar_x - 0.1}] [expr {$y + $side * $bar_in}] [expr {$xr - $bar_x + 0.1}] [expr {$y + $side * $bar_out}]
}

proc join_across {unit side} {
    global where bar_out bar_x row_pitch
    lassign $where($unit) x y
    set y0 [expr {$y + $side * ($bar_out - 0.1)}]
    set y1 [expr {$y + $side * ($row_pitch - $bar_out + 0.1)}]
    rect {metal4 metal5} [expr {$x - $bar_x}] $y0 [expr {$x + $bar_x}] $y1
}

# nodes: the two series halves side by side, the leg unit across the boundary
set chain {D SER7 SER6 SER5 SER4 SER3 SER2 SER1 TERM0}
for {set k 7} {$k >= 0} {incr k -1} {
    set side [expr {$k % 2 ? 1 : -1}]
    set left [lindex $chain [expr {7 - $k}]]
    set right [lindex $chain [expr {8 - $k}]]
    if {$left ne "D"} {join_beside $left $right $side}
    join_across LEG$k [expr {-$side}]
    join_beside SWO$k SWD$k [expr {-$side}]
    join_across LEG$k $side
}
join_beside TERM0 TERM1 1

# N1 feed plate over the first series position and the ring column
lassign $where(SER7) x1 y1
rect {metal4 metal5} [expr {-1.5 * $pitch + 0.3}] $bar_in [expr {$x1 - $bar_x + 0.1}] $bar_out
port_label N1 metal4 [expr {-1.5 * $pitch + 1.0}] [expr {($bar_in + $bar_out) / 2}]

# ladder gate VG: M3 tracks over the gate pads, joined by an M4 spine at the right
proc gate_vias {x y} {
    for {set j 0} {$j < 8} {incr j} {
        set xf [expr {$x - 8.155 + 2.33 * $j}]
        foreach dx {-0.5 0 0.5} {
            rect via2 [expr {$xf + $dx - 0.1}] [expr {$y - 0.1}] [expr {$xf + $dx + 0.1}] [expr {$y + 0.1}]
        }
    }
}

set spine [expr {10 * $pitch}]
foreach {names pad} {{LEG7 LEG5 LEG3 LEG1} -1 {SER7 SER6 SER5 SER4 SER3 SER2 SER1 TERM0 TERM1} 1 {LEG6 LEG4 LEG2 LEG0} 1} {
    lassign $where([lindex $names 0]) x0 y
    set yt [expr {$y + $pad * 5.095}]
    foreach name $names {
        lassign $where($name) x
        gate_vias $x $yt
    }
    rect metal3 [expr {$x0 - 9.1}] [expr {$yt - 0.145}] [expr {$spine + 0.3}] [expr {$yt + 0.145}]
    rect via3 [expr {$spine - 0.1}] [expr {$yt - 0.1}] [expr {$spine + 0.1}] [expr {$yt + 0.1}]
}
rect metal4 [expr {$spine - 0.5}] [expr {-$row_pitch + 4.8}] [expr {$spine + 0.5}] [expr {$row_pitch - 4.8}]
port_label VG metal4 $spine 0

# switch gates: pads on the outer side, M4 stubs into the ring rows, tracks to the left edge
foreach row {2 -2} {
    set side [expr {$row > 0 ? 1 : -1}]
    set order 0
    foreach {name x y r} $units {
        if {$r != $row || ![regexp {^SW([OD])([0-7])$} $name -> bus bit]} continue
        set yp [expr {$y + $side * 5.095}]
        gate_vias $x $yp
        rect metal3 [expr {$x - 9.07}] [expr {$yp - 0.145}] [expr {$x + 9.07}] [expr {$yp + 0.145}]
        set xs [expr {$x - 8.3}]
        set yt [expr {$y + $side * (6.6 + $order)}]
        rect via3 [expr {$xs - 0.1}] [expr {$yp - 0.1}] [expr {$xs + 0.1}] [expr {$yp + 0.1}]
        rect metal4 [expr {$xs - 0.19}] [expr {$yp - $side * 0.2}] [expr {$xs + 0.19}] [expr {$yt + $side * 0.19}]
        rect metal4 [expr {-1.5 * $pitch + 0.3}] [expr {$yt - 0.19}] [expr {$xs + 0.19}] [expr {$yt + 0.19}]
        port_label G$bus$bit metal4 [expr {-1.5 * $pitch + 0.6}] $yt
        incr order
    }
}

# switch drains: M5 and TopMetal plates over the outer half and the ring row, with via fields
set reach [expr {$row_pitch - 0.1}]
foreach {name x y row} $units {
    if {![regexp {^SW([OD])} $name -> bus]} continue
    set side [expr {$row > 0 ? 1 : -1}]
    set y0 [expr {$y + $side * $bar_in}]
    set y1 [expr {$y + $side * ($bar_out + $reach - 1.6)}]
    rect metal5 [expr {$x - $bar_x}] $y0 [expr {$x + $bar_x}] $y1
    rect metal6 [expr {$x - $plate_x}] $y0 [expr {$x + $plate_x}] $y1
    rect via5 [expr {$x - $plate_x + 0.32}] [expr {$y0 + $side * 0.32}] [expr {$x + $plate_x - 0.32}] [expr {$y1 - $side * 0.32}]
    if {$bus eq "D"} {
        rect {metal7 via6} [expr {$x - $plate_x}] $y0 [expr {$x + $plate_x}] $y1
    }
}
set drain_height [expr {$bar_out + $reach - 1.6 - $bar_in}]
set drain_via(O) [expr {$cut(TopVia1) / [cut_count [expr {2 * $plate_x - 0.64}] [expr {$drain_height - 0.64}] 0.1 0.42 0.42]}]
set drain_via(D) [expr {$drain_via(O) + $cut(TopVia2) / [cut_count [expr {2 * $plate_x}] $drain_height 0.5 0.9 1.06]}]

# termination drain to TopMetal2
lassign $where(TERM1) xt yt
rect metal6 [expr {$xt - $plate_x}] [expr {-$bar_out}] [expr {$xt + $plate_x}] [expr {-$bar_in}]
rect via5 [expr {$xt - $plate_x + 0.32}] [expr {-$bar_out + 0.32}] [expr {$xt + $plate_x - 0.32}] [expr {-$bar_in - 0.32}]
rect {metal7 via6} [expr {$xt - $plate_x}] [expr {-$bar_out}] [expr {$xt + $plate_x}] [expr {-$bar_in}]
set term_height [expr {$bar_out - $bar_in}]
set term_via [expr {$cut(TopVia1) / [cut_count [expr {2 * $plate_x - 0.64}] [expr {$term_height - 0.64}] 0.1 0.42 0.42] \
    + $cut(TopVia2) / [cut_count [expr {2 * $plate_x}] $term_height 0.5 0.9 1.06]}]

# plate resistances in squares of the M4 and M5 pair: a half collected at one end, the join across a row
set half_len [expr {2 * $bar_x}]
set half_high [expr {$bar_out - $bar_in}]
set half_sq [expr {$half_len / (3 * $half_high)}]
set across_sq [expr {$zone / $half_len + $half_high / (2 * $half_len)}]
set leg_sq [expr {2 * $across_sq + $half_len / (4 * $half_high)}]
set series_ohm [expr {2 * $half_sq * $plate_sheet}]
set leg_ohm [expr {($across_sq + $leg_sq) * $plate_sheet}]
set term_plate_ohm [expr {(2 * $half_len / (3 * $half_high)) * $plate_sheet}]

# star pads over the left ring column, each the sense point of its bus
set star(O) [list [expr {-$pitch}] 0.0 8.0 20.2 metal6 TopMetal1 1.64 OUTBUS]
set star(D) [list [expr {-$pitch}] 0.0 8.0 20.2 metal7 TopMetal2 2.0 DUMPBUS]

# spokes: bit, bus, x of the drop from the switch, lane, widest width the lane allows
# the widest widths keep TopMetal1 lanes 1.64 um apart (TM1.b) and TopMetal2 lanes 2.0 um apart (TM2.b)
set spokes {
    7 O 7.5 18.4 3.36  5 O 39.32 13.1 3.36  3 O 78.64 7.8 3.36  1 O 117.96 2.5 3.36
    6 O 12.0 -18.4 3.36  4 O 58.98 -13.1 3.36  2 O 98.30 -7.8 3.36  0 O 137.62 -2.5 3.36
    7 D 12.0 18.5 3.0  5 D 58.98 14.0 2.0  3 D 98.30 10.0 2.0  1 D 137.62 6.0 2.0
    6 D 33.49 -18.5 3.0  4 D 78.64 -14.0 2.0  2 D 117.96 -10.0 2.0  0 D 157.28 -6.0 2.0
}

# drop from the switch plate, lane, into the pad; squares inside the pad up to its centre
proc spoke_path {bit bus xv lane} {
    global star row_pitch bar_in where
    lassign $star($bus) xc yc hx hy
    set side [expr {[lindex $where(SW$bus$bit) 2] > 0 ? 1 : -1}]
    set ystart [expr {$side * (2 * $row_pitch + $bar_in)}]
    return [list [list $xv $ystart $xv $lane [expr {$xc + $hx}] $lane] [expr {$hx / (2 * $hy) + abs($lane) / (2 * $hx)}]]
}

proc path_length {points} {
    set length 0.0
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        set length [expr {$length + abs($x1 - $x0) + abs($y1 - $y0)}]
    }
    return $length
}

proc draw_path {layer points width} {
    set h [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
    }
}

# spoke width for a target resistance, held to the layer minimum and the lane
proc size_spoke {bit bus xv lane widest target} {
    global star sheet drain_via
    lassign $star($bus) xc yc hx hy layer conductor narrowest
    lassign [spoke_path $bit $bus $xv $lane] points pad_sq
    set fixed [expr {$drain_via($bus) + $pad_sq * $sheet($conductor)}]
    set length [path_length $points]
    if {$target > $fixed} {
        set width [expr {$sheet($conductor) * $length / ($target - $fixed)}]
    } else {
        set width $widest
    }
    set width [snap [expr {min(max($width, $narrowest), $widest)}]]
    return [list $width [expr {$fixed + $sheet($conductor) * $length / $width}] $points]
}

# termination spoke to the DUMPBUS pad at a fixed width
set term_lane -2.0
set term_points [list $xt [expr {-($bar_in + $bar_out) / 2}] $xt $term_lane [expr {[lindex $star(D) 0] + [lindex $star(D) 2]}] $term_lane]
set term_width 2.0
set term_spoke [expr {$term_via + $sheet(TopMetal2) * ([path_length $term_points] / $term_width \
    + [lindex $star(D) 2] / (2 * [lindex $star(D) 3]) + abs($term_lane) / (2 * [lindex $star(D) 2]))}]
draw_path metal7 $term_points $term_width

# size the spokes from the termination up so that each leg matches the rest of the ladder
set rest [expr {$series_ohm / 2 + $term_plate_ohm + $term_spoke}]
set table {}
for {set k 0} {$k <= 7} {incr k} {
    if {$k > 0} {
        set legs [expr {2 * $unit_ohm + $leg_wire}]
        set lower [expr {2 * $unit_ohm + $rest}]
        set rest [expr {$series_ohm + ($legs * $lower) / ($legs + $lower) - $unit_ohm}]
    }
    set target [expr {$rest - $leg_ohm}]
    foreach {bit bus xv lane widest} $spokes {
        if {$bit != $k || $bus ne "O"} continue
        lassign [size_spoke $bit O $xv $lane $widest $target] width(O) ohm(O) points(O)
    }
    foreach {bit bus xv lane widest} $spokes {
        if {$bit != $k || $bus ne "D"} continue
        lassign [size_spoke $bit D $xv $lane $widest $ohm(O)] width(D) ohm(D) points(D)
    }
    draw_path metal6 $points(O) $width(O)
    draw_path metal7 $points(D) $width(D)
    set leg_wire [expr {$leg_ohm + ($ohm(O) + $ohm(D)) / 2}]
    lappend table $k [expr {$leg_ohm + $ohm(O)}] [expr {$leg_ohm + $ohm(D)}] $rest [expr {0.3 * pow(2, 7 - $k)}] $width(O) $width(D)
}

foreach bus {O D} {
    lassign $star($bus) xc yc hx hy layer conductor narrowest name
    rect $layer [expr {$xc - $hx}] [expr {$yc - $hy}] [expr {$xc + $hx}] [expr {$yc + $hy}]
    port_label $name $layer $xc $yc
}

# substrate
rect metal1 [expr {-$pitch - 1.0}] [expr {3 * $row_pitch + 5.385}] [expr {-$pitch + 1.0}] [expr {3 * $row_pitch + 5.545}]
port_label VSS metal1 [expr {-$pitch}] [expr {3 * $row_pitch + 5.465}]

# route table: wire from each node to the bus sense points, leg against the rest of the ladder
puts "route resistance (ohm, kit typical sheet and via values; units $unit_ohm ohm)"
puts [format "%-4s %10s %10s %10s %10s %8s %8s %8s" bit leg_out leg_dump rest mismatch budget w_out w_dump]
foreach {k leg_out leg_dump rest budget w_out w_dump} $table {
    set miss [expr {max(abs($leg_out - $rest), abs($leg_dump - $rest))}]
    puts [format "%-4d %10.3f %10.3f %10.3f %10.3f %8.2f %8.2f %8.2f" $k $leg_out $leg_dump $rest $miss $budget $w_out $w_dump]
    if {$miss > $budget} {puts "route of bit $k misses its budget"; exit 1}
}
puts [format "series %.3f  leg plates %.3f  termination plate %.3f  termination spoke %.3f" $series_ohm $leg_ohm $term_plate_ohm $term_spoke]

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
