change bench: LP toggled with EN high and the carrier on, both directions
.include ../cells/hunt_switch.spice

.param f0=2.44e9 tp={1/f0} tedge=50p
* 0.5087 V trapezoid with 50 ps edges: fundamental 0.632 V peak, 0 dBm available into 50 ohm
.param vrf=0.5087

* SETTING TIMING
* 30 ns in the high setting, 70 ns in the lower one, then 100 ns back in the high one. Each
* direction's final power is that of its last 10 cycles, which must agree with the 10 before.
* The return to the high setting keeps 100 ns: at slow_cold its output still creeps up by
* 0.24 dB between 70 and 100 ns, and a final power read early would shorten the change time
* (31.6 ns against 36.9 ns, doc/transient-step.md).
.param tlow=30n thigh=100n tstop=200n
.csparam tstop={tstop}

vdd vdd 0 {vdd}
* CARRIER, starting from its mean, 0 V, as in the pa bench (doc/transient-step.md)
vcar car 0 pulse({-vrf} {vrf} 0 {tedge} {tedge} {tp/2-tedge} {tp})
vstart emf car pulse({vrf} 0 0 {tedge} {tedge} 1 2)
rsrc emf rfin 50

* EN through a kit inverter on its own supply, held high
vden vden 0 {vdd}
venin enin 0 0
xenp en enin vden vden sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn en enin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LP through a kit inverter on its own supply, high from tlow to thigh
vlpin lpin 0 pulse({vdd} 0 {tlow} 200p 200p {thigh-tlow} 1)
xlpp lp lpin vden vden sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn lp lpin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut rfin en lp rfout vdd 0 hunt_switch
rload rfout 0 50

* Driver outputs held at mid-rail while the operating point is found, so each coupling MIM
* starts at its settled charge, VBG - VDD/2.
.ic v(xdut.xsw.gp)={vdd/2} v(xdut.xsw.gn)={vdd/2} v(xdut.xsw.gps)={vdd/2} v(xdut.xsw.gns)={vdd/2}

.control
set num_threads=1
option rshunt=1e12
save v(rfout) v(lp) v(vdd) v(xdut.vbp) v(xdut.vbn) v(xdut.vbps) v(xdut.vbns) v(xdut.dp) v(xdut.dn) v(xdut.xsw.shp) v(xdut.xsw.shn) v(xdut.xsw.gp) v(xdut.xsw.gn) v(xdut.xsw.gps) v(xdut.xsw.gns) v(xdut.out) v(xdut.ret)
tran 1p $&tstop 0 5p
wrdata change.dat v(rfout) v(lp) v(vdd) v(xdut.vbp) v(xdut.vbn) v(xdut.vbps) v(xdut.vbns) v(xdut.dp) v(xdut.dn) v(xdut.xsw.shp) v(xdut.xsw.shn) v(xdut.xsw.gp) v(xdut.xsw.gn) v(xdut.xsw.gps) v(xdut.xsw.gns) v(xdut.out) v(xdut.ret)
.endc
.end
