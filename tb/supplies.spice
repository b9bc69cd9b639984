* the DAC's, reference's, load's and dump's supplies at the corner's vdd
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}
