enbias gate bias settling after EN
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/enbias.spice

.param vdd=1.8
.param ten=20n

* SUPPLIES
* Only vdd feeds enbias, so its current is the block's own. The switch drains and
* the EN driver have supplies of their own.
vdd VDD 0 {vdd}
vdrain DRAIN 0 {vdd}
vdriver VDRV 0 {vdd}

* EN DRIVER
vstep STEP 0 pulse({vdd} 0 {ten} 200p 200p 1 2)
xdrvp EN STEP VDRV VDRV sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdrvn EN STEP 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut EN 0 ENA ENB SEGA SEGB LPA VBP VBN VBPS VBNS VDD 0 enbias

* LOADS
* Header and footer gates of inbuf and predrv, and the switched segment's controls
cena ENA 0 150f
cenb ENB 0 150f
cseg SEGB 0 400f
csega SEGA 0 3.4p
* Each switch gate: the switch segment, and its coupling capacitor with the far side at a rail
xswp DRAIN VBP 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=55 l=0.5 nf=11 ad=15 as=15 pd=11 ps=11
xcp VBP 0 sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
xswn DRAIN VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=55 l=0.5 nf=11 ad=15 as=15 pd=11 ps=11
xcn VBN 0 sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
xswps DRAIN VBPS 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=32.5 as=32.5 pd=18 ps=18
xcps VBPS 0 sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xswns DRAIN VBNS 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=32.5 as=32.5 pd=18 ps=18
xcns VBNS 0 sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3

.control
set num_threads=1
tran 50p 400n 0 50p
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* POWER-DOWN AND ENABLED CURRENT
let idd_pd = -1e30
let idd_on = -1e30
meas tran idd_pd avg i(vdd) from=10n to=19n
meas tran idd_on avg i(vdd) from=350n to=400n
if idd_pd > -1e29 and idd_on > -1e29
  let pd_ua = -1e6*idd_pd
  let on_ua = -1e6*idd_on
  echo "idd_pd_ua = $&pd_ua"
  echo "idd_on_ua = $&on_ua"
else
  echo "idd_pd_ua = failed"
  echo "idd_on_ua = failed"
end

* ENABLE EDGES
let ena_start = -1
let ena_end = -1
let enb_start = -1
let enb_end = -1
meas tran ena_start when v(ena)=low rise=1
meas tran ena_end when v(ena)=high rise=1
meas tran enb_start when v(enb)=high fall=1
meas tran enb_end when v(enb)=low fall=1
if ena_start > 0 and ena_end > 0 and enb_start > 0 and enb_end > 0
  let ena_rise = 1e12*(ena_end - ena_start)
  let enb_fall = 1e12*(enb_end - enb_start)
  echo "ena_rise_ps = $&ena_rise"
  echo "enb_fall_ps = $&enb_fall"
else
  echo "ena_rise_ps = failed"
  echo "enb_fall_ps = failed"
end

* FINAL BIAS AND SETTLING OF VBP TO 10 MV
let vbg = -1e30
let vbp_final = -1e30
let edge = -1
meas tran vbg avg v(xdut.vbg) from=380n to=400n
meas tran vbp_final avg v(vbp) from=380n to=400n
meas tran edge when v(en)=half rise=1
let distance = abs(v(vbp) - vbp_final)
let last = -1
meas tran last when distance=0.01 cross=last
if vbg > -1e29 and vbp_final > -1e29 and edge > 0 and last > edge
  let settle = 1e9*(last - edge)
  echo "vbg_v = $&vbg"
  echo "vbp_v = $&vbp_final"
  echo "settle_ns = $&settle"
else
  echo "vbg_v = failed"
  echo "settle_ns = failed"
end

* SWITCH THRESHOLD AT THE FINAL BIAS
alter vstep dc=0
op
let above = v(vbp) - @m.xswp.msky130_fd_pr__nfet_g5v0d10v5[vth]
let switch_ma = 1000*@m.xswp.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "vbg_above_vth_v = $&above"
echo "switch_idle_ma = $&switch_ma"
.endc
.end
