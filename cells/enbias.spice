.subckt enbias EN LP ENA ENB SEGA SEGB LPA VBP VBN VBPS VBNS VDD VSS

* ENABLE BUFFERS
xinv1p ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16  $ ENB edges under 1 ns into 150 fF plus the clamps at slow_cold
xinv1n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ off in power-down: 0.1 nA at fast_hot
xinv2p ENA ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ hvt because it is off in power-down, where a plain pfet_01v8 leaks 50 nA/um at fast_hot
xinv2n ENA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ENA edges under 1 ns into 150 fF at slow_cold
cw_enb ENB VSS 10f  $ wire load estimate
cw_ena ENA VSS 10f  $ wire load estimate

* SETTING
* SEGA is high while the switched segment runs: EN high and LP low. A NOR of ENB and LP, so
* LP is ignored in power-down and needs no sequencing; both gates are static.
xnorp1 segm LP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ hvt: off in the lower setting, where a plain pfet_01v8 leaks at fast_hot
xnorp2 segn ENB segm VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorn1 segn LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width: it only drives the buffers
xnorn2 segn ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsegbp SEGB segn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ SEGB drives the header and clamps of the switched segment, about 0.4 pF
xsegbn SEGB segn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsegap SEGA SEGB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45  $ the return switch gate is about 3.4 pF: edges of a few ns, far inside the 200 ns of a setting change
xsegan SEGA SEGB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cw_segb SEGB VSS 10f  $ wire load estimate
cw_sega SEGA VSS 20f  $ wire load estimate

* LOWER SETTING ENABLED
* LPA is high with EN and LP both high: a NOR of ENB and LP inverted.
xlpinvp lpn LP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ hvt: off while LP is high, also in power-down
xlpinvn lpn LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpap1 lpam lpn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpap2 LPA ENB lpam VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ LPA drives only the 20 kohm return bias
xlpan1 LPA lpn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpan2 LPA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_lpa LPA VSS 10f  $ wire load estimate

* GATE BIAS DIVIDER
xswitch TOP ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 0.13 V drop at tt; hvt keeps its power-down leakage under 1 nA
xrdiv TOP VBG VSS sky130_fd_pr__res_high_po w=1 l=5.3  $ 2.1 kohm: about 175 uA at tt, and a VBG source resistance of about 0.6 kohm
xreplica VBG VBG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ same L as the switch; at 175 uA its VGS is the switch threshold plus about 0.7 V at tt. With the return switch in series with the load, 0.5 V (5 um) left PAE at slow_hot at 25.0%, and 0.7 V gives 27.1%
xreplicas VBG VBG rsw VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ joins in the lower setting (about 0.55 V there), where the higher bias took output power at tt past 7 dBm
xrsw rsw SEGB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vbg VBG VSS 5f  $ wire load estimate

* SWITCHED SEGMENT BIAS
* VBGS follows VBG while the switched segment runs and is clamped to VSS otherwise.
xvbgs VBGS SEGB VBG VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ no DC current, but its source sits at VBG with the well at VDD: an hvt 2 um device took VBGS 150 ns to settle at slow_cold
xclvbgs VBGS SEGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
cw_vbgs VBGS VSS 5f  $ wire load estimate

* GATE RESISTORS
* 4 kohm a switch half in all, split inversely to the segments, so both segments keep the
* 11 ns of 4 kohm with the 2.5 pF coupling capacitor and the switch gate.
xrgp VBG VBP VSS sky130_fd_pr__res_high_po w=1 l=35.5  $ 13 kohm for the active segment
xrgn VBG VBN VSS sky130_fd_pr__res_high_po w=1 l=35.5
xrgps VBGS VBPS VSS sky130_fd_pr__res_high_po w=1 l=15.8  $ 5.8 kohm for the switched segment
xrgns VBGS VBNS VSS sky130_fd_pr__res_high_po w=1 l=15.8
cw_vbp VBP VSS 5f  $ wire load estimate
cw_vbn VBN VSS 5f  $ wire load estimate
cw_vbps VBPS VSS 5f  $ wire load estimate
cw_vbns VBNS VSS 5f  $ wire load estimate

* POWER-DOWN CLAMPS
* Thick-oxide devices, because the switch gates swing from below VSS to 2.3 V at mode changes.
xclampp VBP ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ takes a gate from 90% to 10% in 20 ns at slow_cold
xclampn VBN ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclampg VBG ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclampps VBPS SEGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ also in the lower setting
xclampns VBNS SEGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends enbias
