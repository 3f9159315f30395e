inbuf self-bias settling after EN, RF removed
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/inbuf.spice
.include ../cells/predrv.spice
.include ../cells/enbias.spice

.param vdd=1.8
.param ten=20n

* SUPPLIES
vdd VDD 0 {vdd}
vdrain DRAIN 0 {vdd}

* EN DRIVER
* EN starts low, so the run begins from the power-down state and the EN edge is a real one.
vstep STEP 0 pulse({vdd} 0 {ten} 200p 200p 1 2)
xdrvp EN STEP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdrvn EN STEP 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BLOCKS
vrf EMF 0 0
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

.control
set num_threads=1
tran 50p 300n 0 50p
let half = v(vdd)[0]/2
* settled band: 1% of VDD
let band = 0.01*v(vdd)[0]

let gate_final = -1e30
let edge = -1
meas tran gate_final avg v(xdut.gate) from=280n to=300n
meas tran edge when v(en)=half rise=1
let distance = abs(v(xdut.gate) - gate_final)
let last = -1
meas tran last when distance=band cross=last
if gate_final > -1e29 and edge > 0 and last > edge
  let settle = 1e9*(last - edge)
  echo "gate_v = $&gate_final"
  echo "settle_ns = $&settle"
else
  echo "gate_v = failed"
  echo "settle_ns = failed"
end
.endc
.end
