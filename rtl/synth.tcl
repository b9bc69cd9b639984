# Map haald_ctrl to the IHP SG13G2 standard cells with the typical Liberty.
# Run from the repository root:
#   mkdir -p build/ctrl && TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c rtl/synth.tcl
# Writes build/ctrl/haald_ctrl.v (mapped netlist) and build/ctrl/haald_ctrl.stat.
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/ctrl
file mkdir $out

# cell port directions for check; the cells stay black boxes
read_liberty -lib $lib
read_slang rtl/haald_ctrl.sv --top haald_ctrl
hierarchy -check -top haald_ctrl
synth -top haald_ctrl -flatten
# flops first (the reset flop maps to sg13g2_dfrbpq_1, the kit's Q-only
# sg13g2_dfrbp_1), then any logic
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
# constant drivers and pass-throughs to cells, so the netlist has no assign
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
tee -o $out/haald_ctrl.stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/haald_ctrl.v
