* a quasi-static sweep: the codes step in Gray order, one switch driver at a time, and each
* is held 20 us, so every slot ends at its DC operating point. A DC sweep needs gmin
* stepping at every code here and takes about an hour. Gray bit k is a square wave that
* first rises after 2^k slots and repeats every 2^(k+2) slots.
vb0 b0s 0 pulse(0 {vdd} 20u 100p 100p 40u 80u)
vb1 b1s 0 pulse(0 {vdd} 40u 100p 100p 80u 160u)
vb2 b2s 0 pulse(0 {vdd} 80u 100p 100p 160u 320u)
vb3 b3s 0 pulse(0 {vdd} 160u 100p 100p 320u 640u)
vb4 b4s 0 pulse(0 {vdd} 320u 100p 100p 640u 1280u)
vb5 b5s 0 pulse(0 {vdd} 640u 100p 100p 1280u 2560u)
vb6 b6s 0 pulse(0 {vdd} 1280u 100p 100p 2560u 5120u)
vb7 b7s 0 pulse(0 {vdd} 2560u 100p 100p 1 2)
rb0 b0s b0 200
rb1 b1s b1 200
rb2 b2s b2 200
rb3 b3s b3 200
rb4 b4s b4 200
rb5 b5s b5 200
rb6 b6s b6 200
rb7 b7s b7 200
