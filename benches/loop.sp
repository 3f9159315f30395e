inbuf feedback loop phase margin
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/inbuf.spice
.include ../cells/predrv.spice
.include ../cells/enbias.spice

.param vdd=1.8

* SUPPLIES AND ENABLE
vdd VDD 0 {vdd}
vdrain DRAIN 0 {vdd}
ven EN 0 {vdd}

* SOURCE AND BLOCKS
vrf EMF 0 dc 0 ac 0
rsource EMF RFIN 50
xbias EN 0 ENA ENB SEGA SEGB LPA VBP VBN VBPS VBNS VDD 0 enbias
xdut RFIN OUT ENA ENB VDD 0 inbuf
cw_out OUT 0 5f  $ wire load estimate
xload OUT INP INN INPS INNS ENA ENB SEGB VDD 0 predrv

* SWCORE AS LOAD
* The devices of swcore on the predrv outputs and the switch gates, without the shunt MIMs on
* the held drains. The core is written out so that the bench stays on schematics alone.
xdpn GP INP 0 0 sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
xdpp GP INP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=34.5 l=0.15 nf=6 ad=5.0025 as=6.67 pd=36.24 ps=48.32
xdnn GN INN 0 0 sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
xdnp GN INN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=34.5 l=0.15 nf=6 ad=5.0025 as=6.67 pd=36.24 ps=48.32
xdpns GPS INPS 0 0 sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=3.48 as=3.48 pd=26.32 ps=26.32
xdpps GPS INPS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=80.5 l=0.15 nf=14 ad=11.6725 as=13.34 pd=84.56 ps=96.64
xdnns GNS INNS 0 0 sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=3.48 as=3.48 pd=26.32 ps=26.32
xdnps GNS INNS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=80.5 l=0.15 nf=14 ad=11.6725 as=13.34 pd=84.56 ps=96.64
xccp GP VBP sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
xccn GN VBN sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
xccps GPS VBPS sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xccns GNS VBNS sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xswp DRAIN VBP 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=55 l=0.5 nf=11 ad=15 as=15 pd=11 ps=11
xswn DRAIN VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=55 l=0.5 nf=11 ad=15 as=15 pd=11 ps=11
xswps DRAIN VBPS 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=32.5 as=32.5 pd=18 ps=18
xswns DRAIN VBNS 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=32.5 as=32.5 pd=18 ps=18

* LOOP PROBE
* The loop is broken inside the feedback resistor, at the node between its contact
* head (on the gate side) and its body. The control block opens the head and puts
* back a resistor of the head's own value in series with the probe, so the DC bias
* and every load stay as they are. The probe branch starts open.
vprobe PROBE xdut.xrfb.rb dc 0 ac 0
rhead PROBE xdut.gate 1e15
iprobe 0 xdut.xrfb.rb dc 0 ac 0

.control
set num_threads=1

* CLOSED LOOP, AS DRAWN
alter vrf acmag=1
ac dec 40 100k 100g
let closed = v(xdut.gate)

* PROBE IN PLACE
let head = @r.xdut.xrfb.rhead[resistance]
alter rhead resistance = head
alter r.xdut.xrfb.rhead resistance = 1e15
ac dec 40 100k 100g
let moved = vecmax(abs(v(xdut.gate)/ac1.closed - 1))
alter vrf acmag=0

* TIAN: VOLTAGE, THEN CURRENT INJECTION
alter vprobe acmag=1
ac dec 40 100k 100g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100k 100g
let voltage_gain = -ac3.v(xdut.xrfb.rb)/ac3.v(probe)
let current_gain = (1 + ac4.i(vprobe))/(-ac4.i(vprobe))
let loop = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)

let ugf = -1
meas ac ugf when loop_mag=1 fall=1
let phase_at_ugf = -1e30
if ugf > 0
  meas ac phase_at_ugf find loop_phase at=ugf
end
let dc_gain = loop_mag[0]
echo "loop_dc_gain = $&dc_gain"
echo "probe_error = $&ac2.moved"
if ugf > 0 and phase_at_ugf > -1e29 and ac2.moved < 1e-3
  let pm = 180 + phase_at_ugf
  let ugf_ghz = ugf/1e9
  echo "pm_deg = $&pm"
  echo "ugf_ghz = $&ugf_ghz"
else
  echo "pm_deg = failed"
  echo "ugf_ghz = failed"
end
.endc
.end
