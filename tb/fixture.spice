* bench surroundings of the DAC's current pins

* reference: 64 uA with 10 Mohm and 0.5 pF across it, from its own supply
iref vddr iref_source 64u
rref vddr iref_source 10meg
cref vddr iref_source 0.5p
vmref iref_source iref 0

* load: the laser driver's diode-connected PMOS input, from its own supply
xmload iout_load iout_load vddl vddl sg13_lv_pmos w=100u l=0.5u ng=10 m=1
vmeas iout_load iout 0
cload iout 0 1p

* dump current returns to a supply of its own
vmdump vddb ioutb 0
