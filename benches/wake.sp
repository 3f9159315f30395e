wake bench: EN steps high at 10 ns with the carrier applied
.include ../cells/hunt_switch.spice

.param f0=2.44e9 tp={1/f0} tedge=50p
* 0.5087 V trapezoid with 50 ps edges: fundamental 0.632 V peak, 0 dBm available into 50 ohm
.param vrf=0.5087


vdd vdd 0 {vdd}
* CARRIER, starting from its mean, 0 V, as in the pa bench (doc/transient-step.md)
vcar car 0 pulse({-vrf} {vrf} 0 {tedge} {tedge} {tp/2-tedge} {tp})
vstart emf car pulse({vrf} 0 0 {tedge} {tedge} 1 2)
rsrc emf rfin 50

* EN through a kit inverter on its own supply
vden vden 0 {vdd}
venin enin 0 pulse({vdd} 0 10n 200p 200p 1 2)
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
tran 1p 140n 0 5p
wrdata wake.dat v(rfout) v(en) v(xdut.vbp) v(xdut.vbn) v(vdd) v(xdut.dp) v(xdut.dn) v(xdut.xsw.shp) v(xdut.xsw.shn) v(xdut.xsw.gp) v(xdut.xsw.gn) v(xdut.xsw.gps) v(xdut.xsw.gns) v(xdut.vbps) v(xdut.vbns) v(xdut.out)
.endc
.end
