* haald: register and analog core

.include haald_ctrl.spice
.include haald_core.spice

.subckt haald VDD VSS IREF IOUT IOUTB D0 D1 D2 D3 D4 D5 D6 D7 CLK RST_N
xctrl VDD VSS CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 haald_ctrl
xcore VDD VSS IREF IOUT IOUTB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 haald_core
.ends
