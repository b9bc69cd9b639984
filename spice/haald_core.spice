* haald_core: the analog DAC between the code bits and the current pins

.subckt haald_core VDD VSS IREF IOUT IOUTB D0 D1 D2 D3 D4 D5 D6 D7
xopen VDD VSS IREF IOUT IOUTB D0 D1 D2 D3 D4 D5 D6 D7
+ OUTBUS OUTBUS DUMPBUS DUMPBUS IREF VG VG VGBUF VGBUF OFOLD OFOLD DFOLD DFOLD haald_core_open
.ends

* every feedback loop of the core has its sense input on a pin of its own, so that the
* loop bench can open it there; haald_core above joins each pair (the regulated cascodes'
* compensation capacitors to their folding nodes as well)
.subckt haald_core_open VDD VSS IREF IOUT IOUTB D0 D1 D2 D3 D4 D5 D6 D7
+ OUTBUS OSENSE DUMPBUS DSENSE IREFSENSE VG VGSENSE NXG OGATE OCOMP OFOLD DCOMP DFOLD
xmirror VDD VSS IREF IREFSENSE N1 IBM haald_mirror
xladder VG VSS N1 OUTBUS DUMPBUS GO0 GO1 GO2 GO3 GO4 GO5 GO6 GO7 GD0 GD1 GD2 GD3 GD4 GD5 GD6 GD7 haald_ladder

xdrv0 VG VSS D0 GO0 GD0 haald_swdrv
xdrv1 VG VSS D1 GO1 GD1 haald_swdrv
xdrv2 VG VSS D2 GO2 GD2 haald_swdrv
xdrv3 VG VSS D3 GO3 GD3 haald_swdrv
xdrv4 VG VSS D4 GO4 GD4 haald_swdrv
xdrv5 VG VSS D5 GO5 GD5 haald_swdrv
xdrv6 VG VSS D6 GO6 GD6 haald_swdrv
xdrv7 VG VSS D7 GO7 GD7 haald_swdrv

xregout VDD VSS VBUSREF OSENSE OUTBUS IOUT IBO OCOMP OFOLD haald_regcas
xregdump VDD VSS VBUSREF DSENSE DUMPBUS IOUTB IBD DCOMP DFOLD haald_regcas
xbias VDD VSS VG VBUSREF OUTBUS DUMPBUS IBO IBD IBM VGSENSE NXG OGATE haald_bias
xioutb VDD VSS IOUTB haald_ioutb
.ends
