* haald open_dump: codes 1, 128 and 255 with IOUTB left open, beside a DAC whose IOUTB is tied

.include ../spice/haald_core.spice

.include supplies.spice
.include optran.spice

vcode code 0 1
.include code_bits.spice

* DAC with IOUTB tied to its own supply
iref vddr iref_source 64u
rref vddr iref_source 10meg
cref vddr iref_source 0.5p
vmref iref_source iref 0
xmload iout_load iout_load vddl vddl sg13_lv_pmos w=100u l=0.5u ng=10 m=1
vmeas iout_load iout 0
cload iout 0 1p
vmdump vddb ioutb 0
xtied vdd 0 iref iout ioutb b0 b1 b2 b3 b4 b5 b6 b7 haald_core

* the same DAC with IOUTB open
iref2 vddr iref2_source 64u
rref2 vddr iref2_source 10meg
cref2 vddr iref2_source 0.5p
vmref2 iref2_source iref2 0
xmload2 iout2_load iout2_load vddl vddl sg13_lv_pmos w=100u l=0.5u ng=10 m=1
vmeas2 iout2_load iout2 0
cload2 iout2 0 1p
cioutb2 ioutb2 0 1p
xopen vdd 0 iref2 iout2 ioutb2 b0 b1 b2 b3 b4 b5 b6 b7 haald_core

.control
set num_threads=1
dc vcode 1 255 127
let error_lsb = abs(i(vmeas2) - i(vmeas)) / 2e-6
let open_error_lsb = maximum(error_lsb)
let iout_open_code1_ua = 1e6 * i(vmeas2)[0]
let iout_open_code128_ua = 1e6 * i(vmeas2)[1]
let iout_open_code255_ua = 1e6 * i(vmeas2)[2]
let ioutb_open_code255_v = v(ioutb2)[2]
print open_error_lsb iout_open_code1_ua iout_open_code128_ua iout_open_code255_ua ioutb_open_code255_v
.endc
.end
