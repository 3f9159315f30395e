pa bench: hunt_switch at the carrier, EN high
.include ../cells/hunt_switch.spice

.param f0=2.44e9 tp={1/f0} tedge=50p
* 0.5087 V trapezoid with 50 ps edges: fundamental 0.632 V peak, 0 dBm available into 50 ohm
.param vrf=0.5087
* 32 ns of settling from the carrier's mean, then two 10-cycle windows. Against a 70 ns run from
* the same start, slow_cold reads 0.08 dB of output power and 0.25 points of PAE lower (the gate
* bias still drifts there), the other corners and settings within 0.01 dB and 0.1 point, H2
* within 0.45 dB everywhere (doc/transient-step.md).
.param tstop=40n
.csparam tstop={tstop}

vdd vdd 0 {vdd}
* CARRIER
* The trapezoid's own source rests at its low level at the operating point, so a second source
* lifts the EMF by vrf there and falls to zero over the first edge: the carrier starts from its
* mean, 0 V, as after a long run, and the input coupling capacitor starts at its settled charge.
* Started from -vrf instead, the input buffer held still for 8 ns and the switch gate bias took
* tens of ns to recover (doc/transient-step.md).
vcar car 0 pulse({-vrf} {vrf} 0 {tedge} {tedge} {tp/2-tedge} {tp})
vstart emf car pulse({vrf} 0 0 {tedge} {tedge} 1 2)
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
tran 1p $&tstop 0 5p
wrdata pa.dat v(rfout) v(emf) v(rfin) v(vdd) i(vdd) v(xdut.dp) v(xdut.dn) v(xdut.xsw.shp) v(xdut.xsw.shn) v(xdut.xsw.gp) v(xdut.xsw.gn) v(xdut.vbp) v(xdut.vbn) v(xdut.inp) v(xdut.inn) v(xdut.xsw.gps) v(xdut.xsw.gns) v(xdut.vbps) v(xdut.vbns) v(xdut.out)
.endc
.end
