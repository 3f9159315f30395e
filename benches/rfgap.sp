rfgap bench: carrier off for 100 ns and back, EN high
.include ../cells/hunt_switch.spice

.param f0=2.44e9 tp={1/f0} tedge=50p
* 0.5087 V trapezoid with 50 ps edges: fundamental 0.632 V peak, 0 dBm available into 50 ohm
.param vrf=0.5087

* CARRIER TIMING
* 49 cycles (20 ns) on from the carrier's mean, exactly 244 cycles (100 ns) off, then on until
* 220 ns, 100 ns after the return, so that the final power is read as late as before. The
* figures do not depend on the first burst's length, because both gates relax to VBG during the
* gap and their extremes come at the return; 40 and 70 ns first bursts from the trapezoid's low
* level gave the same figures at every corner (doc/transient-step.md).
.param ncycon=49 ncycgap=244
.param tstop={ncycon*tp} tback={(ncycon+ncycgap)*tp}

vdd vdd 0 {vdd}

* GATED CARRIER
* The gate ramps in 50 ps while the trapezoid rests at its low level, 100 ps before a cycle
* starts, so the carrier stops and restarts at whole cycles with no edge faster than its own.
vcar car 0 pulse({-vrf} {vrf} 0 {tedge} {tedge} {tp/2-tedge} {tp})
* starts from its mean, 0 V, as in the pa bench (doc/transient-step.md)
vstart carrier car pulse({vrf} 0 0 {tedge} {tedge} 1 2)
vgate gate 0 pwl(0 1 {tstop-2*tedge} 1 {tstop-tedge} 0 {tback-2*tedge} 0 {tback-tedge} 1)
bemf emf 0 v=v(carrier)*v(gate)
rsrc emf rfin 50

* EN through a kit inverter on its own supply, held high
vden vden 0 {vdd}
venin enin 0 0
xenp en enin vden vden sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn en enin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LP, static: 0 for the high setting, 1 for the lower
.param lp=0
vlp lp 0 {lp*vdd}

xdut rfin en lp rfout vdd 0 hunt_switch
rload rfout 0 50

* Driver outputs held at mid-rail while the operating point is found, so each coupling MIM
* starts at its settled charge, VBG - VDD/2.
.ic v(xdut.xsw.gp)={vdd/2} v(xdut.xsw.gn)={vdd/2} v(xdut.xsw.gps)={(1-lp)*vdd/2} v(xdut.xsw.gns)={(1-lp)*vdd/2}

.control
set num_threads=1
option rshunt=1e12
save v(rfout) v(emf) v(xdut.vbp) v(xdut.vbn) v(xdut.dp) v(xdut.dn) v(xdut.xsw.shp) v(xdut.xsw.shn) v(xdut.xsw.gp) v(xdut.xsw.gn) v(xdut.xsw.gps) v(xdut.xsw.gns) v(xdut.vbps) v(xdut.vbns) v(xdut.out)
tran 1p 220n 0 5p
wrdata rfgap.dat v(rfout) v(emf) v(xdut.vbp) v(xdut.vbn) v(xdut.dp) v(xdut.dn) v(xdut.xsw.shp) v(xdut.xsw.shn) v(xdut.xsw.gp) v(xdut.xsw.gn) v(xdut.xsw.gps) v(xdut.xsw.gns) v(xdut.vbps) v(xdut.vbns) v(xdut.out)
.endc
.end
