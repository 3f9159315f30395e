pa bench: hunt_switch at the carrier, EN high
.include ../cells/hunt_switch.spice

.param f0=2.44e9 tp={1/f0} tedge=50p
* 0.5087 V trapezoid with 50 ps edges: fundamental 0.632 V peak, 0 dBm available into 50 ohm
.param vrf=0.5087
* 50 ns of settling, then two 10-cycle windows. Against 70 ns of settling, the high setting at
* slow_hot reads 0.015 dB of output power and 0.05 points of PAE lower and H2 0.5 dB higher, the
* lower setting there reads H2 1.0 dB lower (at -40 dBc), and fast_hot does not move.
.param tstop=70n
.csparam tstop={tstop}

vdd vdd 0 {vdd}
vemf emf 0 pulse({-vrf} {vrf} 0 {tedge} {tedge} {tp/2-tedge} {tp})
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
