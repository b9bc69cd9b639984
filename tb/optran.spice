* transient fallback of the operating point

* the operating point can fail at ss_cold, and ngspice then reaches it by a transient from
* zero. The transient runs 40 us, which outlasts the start-up timer and the reference filter
.control
optran 1 1 1 100n 40u 0
.endc
