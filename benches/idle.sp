idle bench: carrier removed, EN high
.include ../cells/hunt_switch.spice

.param f0=2.44e9 tp={1/f0}
* EN rises at 2 ns, so the wake-up transient excites any oscillation. 100 ns of settling, then
* 100 cycles for the tone search, which asks for steps of at most 12.8 ps (four points in each
* period of 8 f0): the largest step is 12 ps. Against 5 ps, the tone and the supply current read
* the same to four digits at tt, slow_hot and fast_hot (doc/transient-step.md).

vdd vdd 0 {vdd}
vemf emf 0 0
rsrc emf rfin 50

* EN through a kit inverter on its own supply
vden vden 0 {vdd}
venin enin 0 pulse({vdd} 0 2n 200p 200p 1 2)
xenp en enin vden vden sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn en enin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LP, static: 0 for the high setting, 1 for the lower
.param lp=0
vlp lp 0 {lp*vdd}

xdut rfin en lp rfout vdd 0 hunt_switch
rload rfout 0 50

.control
set num_threads=1
option rshunt=1e12
tran 2p 141n 0 12p
wrdata idle.dat v(rfout) v(vdd) i(vdd)
.endc
.end
