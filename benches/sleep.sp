sleep bench: EN falls with the carrier applied, as at the end of every burst
.include ../cells/hunt_switch.spice

.param f0=2.44e9 tp={1/f0} tedge=50p
* 0.5087 V trapezoid with 50 ps edges: fundamental 0.632 V peak, 0 dBm available into 50 ohm
.param vrf=0.5087
* 20 ns of operation from preset coupling MIMs and the carrier's mean, then EN falls; 120 ns of
* power-down follow
.param toff=20n
.param tstop={toff+120n}
.csparam toff={toff}
.csparam tstop={tstop}
.csparam ven_half={vdd/2}

vdd vdd 0 {vdd}
* CARRIER, starting from its mean, 0 V, as in the pa bench (doc/transient-step.md)
vcar car 0 pulse({-vrf} {vrf} 0 {tedge} {tedge} {tp/2-tedge} {tp})
vstart emf car pulse({vrf} 0 0 {tedge} {tedge} 1 2)
rsrc emf rfin 50

* EN through a kit inverter on its own supply
vden vden 0 {vdd}
venin enin 0 pulse(0 {vdd} {toff} 200p 200p 1 2)
xenp en enin vden vden sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn en enin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LP, static: 0 for the high setting, 1 for the lower
.param lp=0
vlp lp 0 {lp*vdd}

xdut rfin en lp rfout vdd 0 hunt_switch
rload rfout 0 50

.ic v(xdut.xsw.gp)={vdd/2} v(xdut.xsw.gn)={vdd/2} v(xdut.xsw.gps)={(1-lp)*vdd/2} v(xdut.xsw.gns)={(1-lp)*vdd/2}

.control
set num_threads=1
option rshunt=1e12
save v(en) v(rfout) i(vdd) v(xdut.dp) v(xdut.dn) v(xdut.xsw.shp) v(xdut.xsw.shn) v(xdut.xsw.gp) v(xdut.xsw.gn) v(xdut.vbp) v(xdut.vbn) v(xdut.xsw.gps) v(xdut.xsw.gns) v(xdut.vbps) v(xdut.vbns) v(xdut.out)
tran 1p $&tstop 0 5p

* FIGURES FROM EN FALLING
* A failed meas keeps the value it had, so each starts out of range and is checked below.
let t_fall = -1
meas tran t_fall when v(en)=$&ven_half fall=1
if t_fall < 0
  echo "sleep: EN never falls"
  quit 1
end
let t_from = t_fall
* ten cycles from 100 ns after EN falls
let t_probe = t_fall + 100n
let t_probe_end = t_probe + 4.098n
let idd = -i(vdd)
let mim_dp = abs(v(xdut.dp) - v(xdut.xsw.shp))
let mim_dn = abs(v(xdut.dn) - v(xdut.xsw.shn))
let mim_shp = abs(v(xdut.xsw.shp))
let mim_shn = abs(v(xdut.xsw.shn))
let mim_gp = abs(v(xdut.xsw.gp) - v(xdut.vbp))
let mim_gn = abs(v(xdut.xsw.gn) - v(xdut.vbn))
let mim_out = abs(v(rfout))
let mim_gps = abs(v(xdut.xsw.gps) - v(xdut.vbps))
let mim_gns = abs(v(xdut.xsw.gns) - v(xdut.vbns))
let mim_block = abs(v(xdut.out) - v(rfout))
let idd_100n = -1e30
meas tran idd_100n avg idd from=$&t_probe to=$&t_probe_end
meas tran drain_max_p max v(xdut.dp) from=$&t_from to=$&tstop
meas tran drain_max_n max v(xdut.dn) from=$&t_from to=$&tstop
meas tran drain_min_p min v(xdut.dp) from=$&t_from to=$&tstop
meas tran drain_min_n min v(xdut.dn) from=$&t_from to=$&tstop
meas tran gate_max_p max v(xdut.vbp) from=$&t_from to=$&tstop
meas tran gate_max_n max v(xdut.vbn) from=$&t_from to=$&tstop
meas tran gate_min_p min v(xdut.vbp) from=$&t_from to=$&tstop
meas tran gate_min_n min v(xdut.vbn) from=$&t_from to=$&tstop
meas tran gate_max_ps max v(xdut.vbps) from=$&t_from to=$&tstop
meas tran gate_max_ns max v(xdut.vbns) from=$&t_from to=$&tstop
meas tran gate_min_ps min v(xdut.vbps) from=$&t_from to=$&tstop
meas tran gate_min_ns min v(xdut.vbns) from=$&t_from to=$&tstop
meas tran peak_dp max mim_dp from=$&t_from to=$&tstop
meas tran peak_dn max mim_dn from=$&t_from to=$&tstop
meas tran peak_shp max mim_shp from=$&t_from to=$&tstop
meas tran peak_shn max mim_shn from=$&t_from to=$&tstop
meas tran peak_gp max mim_gp from=$&t_from to=$&tstop
meas tran peak_gn max mim_gn from=$&t_from to=$&tstop
meas tran peak_out max mim_out from=$&t_from to=$&tstop
meas tran peak_gps max mim_gps from=$&t_from to=$&tstop
meas tran peak_gns max mim_gns from=$&t_from to=$&tstop
meas tran peak_block max mim_block from=$&t_from to=$&tstop
if idd_100n < -1e29
  echo "sleep: supply current not measured"
  quit 1
end
let highs = vector(2)
let highs[0] = drain_max_p
let highs[1] = drain_max_n
let drain_max_v = vecmax(highs)
let gates = vector(4)
let gates[0] = gate_max_p
let gates[1] = gate_max_n
let gates[2] = gate_max_ps
let gates[3] = gate_max_ns
let gate_max_v = vecmax(gates)
let lows = vector(2)
let lows[0] = drain_min_p
let lows[1] = drain_min_n
let drain_min_v = vecmin(lows)
let gates[0] = gate_min_p
let gates[1] = gate_min_n
let gates[2] = gate_min_ps
let gates[3] = gate_min_ns
let gate_min_v = vecmin(gates)
let peaks = vector(10)
let peaks[0] = peak_dp
let peaks[1] = peak_dn
let peaks[2] = peak_shp
let peaks[3] = peak_shn
let peaks[4] = peak_gp
let peaks[5] = peak_gn
let peaks[6] = peak_out
let peaks[7] = peak_gps
let peaks[8] = peak_gns
let peaks[9] = peak_block
let mim_peak_v = vecmax(peaks)
* The supply still settles 100 ns on and can run backwards, so the figure is the magnitude.
let idd_signed_ua = idd_100n*1e6
let idd_ua = abs(idd_signed_ua)
echo "idd_ua = $&idd_ua"
echo "idd_signed_ua = $&idd_signed_ua"
echo "mim_peak_v = $&mim_peak_v"
echo "drain_max_v = $&drain_max_v"
echo "drain_min_v = $&drain_min_v"
echo "gate_max_v = $&gate_max_v"
echo "gate_min_v = $&gate_min_v"
.endc
.end
