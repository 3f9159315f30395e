model driver bench: energy per cycle and switch gate waveform of the drive chain
.include ../cells/enbias.spice
.include ../cells/inbuf.spice
.include ../cells/predrv.spice
.include ../cells/swcore.spice
.include ../cells/hunt_switch.spice

* The chain of the pa bench from the carrier source to the switch gates, with the drains held
* at ground as while the switches conduct, so that the gates see their triode charge. The
* model runs it once at each supply; vdd's current is the drive's alone.
* The gate bias settles with the bias network in about 60 ns, as in the pa bench.
.param f0=2.44e9 tp={1/f0} tedge=50p vrf=0.5087
.param tstop=60n
.csparam tstop={tstop}
.csparam tp={tp}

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

xen en lp ena enb sega segb lpa vbp vbn vbps vbns vdd 0 enbias
xin rfin buf ena enb vdd 0 inbuf
xpd buf_in inp_out inn_out inps_out inns_out ena enb segb vdd 0 predrv
xwire buf buf_in inp_out inp inn_out inn inps_out inps inns_out inns 0 routes
xsw inp inn inps inns vbp vbn vbps vbns dp dn vdd 0 swcore
vdp dp 0 0
vdn dn 0 0

.ic v(xsw.gp)={vdd/2} v(xsw.gn)={vdd/2} v(xsw.gps)={(1-lp)*vdd/2} v(xsw.gns)={(1-lp)*vdd/2}

.control
set num_threads=1
option rshunt=1e12
tran 1p $&tstop 0 5p
wrdata driver.dat v(emf) v(rfin) v(vdd) i(vdd) v(vbp) v(vbn) v(xsw.gp) v(xsw.gn)
.endc
.end
