* Output balun, generated from the drawn geometry by `python3 -m hunt_switch.balun_netlist --out cells/balun.spice`.
* Do not edit: change hunt_switch/balun_geometry.py and rerun the command.
* Each winding is split into sections, one inductor each, coupled by K elements from the
* partial-inductance matrix. Winding resistance uses the kit's metal resistors, so the corner
* and temperature come from the kit. Each l is the drawn length times the skin and crowding
* factor at 2.44 GHz. Segment capacitances use the Magic tech file's nominal coefficients
* and, for the RDL, the kit's typical ones.
.subckt balun DP DN CT OUT RET VSS

* RDL
* The combined library defines no RDL value at most corners, so the sheet and glass-cut
* resistances are the quadratics in the kit's met5 sheet resistance that pass through
* the kit's RDL values at res low, nominal and high.
.param rdl_sheet={0.00953-0.529727*sw_sky130_fd_pr__res_generic_m5_rs+13.2727*sw_sky130_fd_pr__res_generic_m5_rs*sw_sky130_fd_pr__res_generic_m5_rs}
.param rdl_cut={0.0102411-0.554273*sw_sky130_fd_pr__res_generic_m5_rs+14.2828*sw_sky130_fd_pr__res_generic_m5_rs*sw_sky130_fd_pr__res_generic_m5_rs}

* PRIMARY, DP HALF
lpa1 DP pa1__l 1.36318n
rpa1_1met5 pa1__l pa1__1 sky130_fd_pr__res_generic_m5 w=14 l=66.3333
rpa1_2rdl pa1__1 pa1__2 {rdl_sheet*3.95543} tc1=0.00393 tc2=0
rpa1_3rdl pa1__2 pa1__3 {rdl_sheet*135.608} tc1=0.00393 tc2=0
rvpa1_4 pa1__3 pa1__4 {rdl_cut/1} tc1=0.00393 tc2=0    $ via a2_met5_rdl, 1 cut
rvpa1_5 pa1__4 pa1__5 {rcvia4/30} tc1=0.00177 tc2=-1.6e-07    $ via dp_met4_met5, 30 cuts
rvpa1_6 pa1__5 pa1__6 {rcvia3/68} tc1=0.002366 tc2=-1.025e-05    $ via dp_met3_met4, 68 cuts
rvpa1_7 pa1__6 a6 {rcvia2/68} tc1=0.002366 tc2=-1.025e-05    $ via dp_met2_met3, 68 cuts
lpa2 a6 pa2__l 0.98693n
rpa2_1rdl pa2__l a10 {rdl_sheet*79.0769} tc1=0.00393 tc2=0
lpa3 a10 pa3__l 0.870351n
rpa3_1met4 pa3__l pa3__1 sky130_fd_pr__res_generic_m4 w=24 l=106.354
rpa3_1met5 pa3__l pa3__1 sky130_fd_pr__res_generic_m5 w=24 l=113.117
rpa3_2rdl pa3__1 pa3__2 {rdl_sheet*93.2306} tc1=0.00393 tc2=0
rvpa3_3 pa3__2 pa3__3 {rdl_cut/1} tc1=0.00393 tc2=0    $ via a10_met5_rdl, 1 cut
rvpa3_4 pa3__3 tap {rdl_cut/1} tc1=0.00393 tc2=0    $ via a13_met5_rdl, 1 cut

* PRIMARY, DN HALF
lpb1 tap pb1__l 1.11894n
rpb1_1rdl pb1__l b5 {rdl_sheet*116.703} tc1=0.00393 tc2=0
lpb2 b5 pb2__l 1.19737n
rpb2_1rdl pb2__l pb2__1 {rdl_sheet*55.6049} tc1=0.00393 tc2=0
rpb2_2met4 pb2__1 pb2__2 sky130_fd_pr__res_generic_m4 w=24 l=155.126
rpb2_2met5 pb2__1 pb2__2 sky130_fd_pr__res_generic_m5 w=24 l=165.158
rpb2_3rdl pb2__2 pb2__3 {rdl_sheet*31.0769} tc1=0.00393 tc2=0
rvpb2_4 pb2__3 pb2__4 {rdl_cut/1} tc1=0.00393 tc2=0    $ via b7_met5_rdl, 1 cut
rvpb2_5 pb2__4 b11 {rdl_cut/1} tc1=0.00393 tc2=0    $ via b10_met5_rdl, 1 cut
lpb3 b11 pb3__l 1.09836n
rpb3_1rdl pb3__l pb3__1 {rdl_sheet*100.692} tc1=0.00393 tc2=0
rpb3_2rdl pb3__1 pb3__2 {rdl_sheet*3.95543} tc1=0.00393 tc2=0
rpb3_3met5 pb3__2 pb3__3 sky130_fd_pr__res_generic_m5 w=14 l=66.3329
rvpb3_4 pb3__3 pb3__4 {rdl_cut/1} tc1=0.00393 tc2=0    $ via b14_met5_rdl, 1 cut
rvpb3_5 pb3__4 pb3__5 {rcvia4/30} tc1=0.00177 tc2=-1.6e-07    $ via dn_met4_met5, 30 cuts
rvpb3_6 pb3__5 pb3__6 {rcvia3/68} tc1=0.002366 tc2=-1.025e-05    $ via dn_met3_met4, 68 cuts
rvpb3_7 pb3__6 DN {rcvia2/68} tc1=0.002366 tc2=-1.025e-05    $ via dn_met2_met3, 68 cuts

* CENTER TAP
ltap tap tap__l 0.0726513n
rtap_1met3 tap__l tap__1 sky130_fd_pr__res_generic_m3 w=24 l=126.022
rvtap_2 tap__1 tap__2 {rdl_cut/1} tc1=0.00393 tc2=0    $ via tap_met5_rdl, 1 cut
rvtap_3 tap__2 tap__3 {rcvia4/9} tc1=0.00177 tc2=-1.6e-07    $ via tap_met4_met5, 9 cuts
rvtap_4 tap__3 tap_edge {rcvia3/144} tc1=0.002366 tc2=-1.025e-05    $ via tap_met3_met4, 144 cuts

* SECONDARY
lsec1 OUT sec1__l 0.930371n
rsec1_1rdl sec1__l sec1__1 {rdl_sheet*8.55915} tc1=0.00393 tc2=0
rsec1_2met4 sec1__1 sec1__2 sky130_fd_pr__res_generic_m4 w=36 l=90.0747
rsec1_2met5 sec1__1 sec1__2 sky130_fd_pr__res_generic_m5 w=36 l=103.067
rsec1_3rdl sec1__2 sec1__3 {rdl_sheet*42.6372} tc1=0.00393 tc2=0
rvsec1_4 sec1__3 sec1__4 {rdl_cut/1} tc1=0.00393 tc2=0    $ via s2_met5_rdl, 1 cut
rvsec1_5 sec1__4 sec1__5 {rdl_cut/1} tc1=0.00393 tc2=0    $ via s3_met5_rdl, 1 cut
rvsec1_6 sec1__5 sec1__6 {rdl_cut/1} tc1=0.00393 tc2=0    $ via out_met5_rdl, 1 cut
rvsec1_7 sec1__6 s5 {rcvia4/9} tc1=0.00177 tc2=-1.6e-07    $ via out_met4_met5, 9 cuts
lsec2 s5 sec2__l 1.1398n
rsec2_1rdl sec2__l s7 {rdl_sheet*61.1236} tc1=0.00393 tc2=0
lsec3 s7 sec3__l 0.253842n
rsec3_1rdl sec3__l sec3__1 {rdl_sheet*12.0754} tc1=0.00393 tc2=0
rsec3_2met4 sec3__1 sec3__2 sky130_fd_pr__res_generic_m4 w=36 l=90.0747
rsec3_2met5 sec3__1 sec3__2 sky130_fd_pr__res_generic_m5 w=36 l=103.067
rsec3_3rdl sec3__2 sec3__3 {rdl_sheet*4.408} tc1=0.00393 tc2=0
rvsec3_4 sec3__3 sec3__4 {rdl_cut/1} tc1=0.00393 tc2=0    $ via s8_met5_rdl, 1 cut
rvsec3_5 sec3__4 sec3__5 {rdl_cut/1} tc1=0.00393 tc2=0    $ via s9_met5_rdl, 1 cut
rvsec3_6 sec3__5 sec3__6 {rdl_cut/1} tc1=0.00393 tc2=0    $ via cold_met5_rdl, 1 cut
rvsec3_7 sec3__6 sec3__7 {rcvia4/9} tc1=0.00177 tc2=-1.6e-07    $ via cold_met4_met5, 9 cuts
rvsec3_8 sec3__7 cold {rcvia3/144} tc1=0.002366 tc2=-1.025e-05    $ via cold_met3_met4, 144 cuts

* SUPPLY FEED
lsup tap_edge sup__l 0.0150152n
rsup_1met3 sup__l CT sky130_fd_pr__res_generic_m3 w=24 l=40.007

* GROUND RETURN
lgnd cold gnd__l 0.0123516n
rgnd_1rdl gnd__l gnd__1 {rdl_sheet*1.3022} tc1=0.00393 tc2=0
rvgnd_2 gnd__1 gnd__2 {rdl_cut/1} tc1=0.00393 tc2=0    $ via ret_met5_rdl, 1 cut
rvgnd_3 gnd__2 gnd__3 {rcvia4/9} tc1=0.00177 tc2=-1.6e-07    $ via ret_met4_met5, 9 cuts
rvgnd_4 gnd__3 RET {rcvia3/144} tc1=0.002366 tc2=-1.025e-05    $ via ret_met3_met4, 144 cuts

* COUPLING
kpa1_pa2 lpa1 lpa2 -0.040780
kpa1_pa3 lpa1 lpa3 0.302653
kpa1_pb1 lpa1 lpb1 0.026054
kpa1_pb2 lpa1 lpb2 0.320209
kpa1_pb3 lpa1 lpb3 -0.084940
kpa1_tap lpa1 ltap 0.066410
kpa1_sec1 lpa1 lsec1 -0.508919
kpa1_sec2 lpa1 lsec2 -0.056694
kpa1_sec3 lpa1 lsec3 0.003638
kpa1_sup lpa1 lsup 0.042748
kpa1_gnd lpa1 lgnd 0.039140
kpa2_pa3 lpa2 lpa3 -0.021738
kpa2_pb1 lpa2 lpb1 0.502536
kpa2_pb2 lpa2 lpb2 0.013056
kpa2_pb3 lpa2 lpb3 0.345987
kpa2_tap lpa2 ltap -0.214835
kpa2_sec1 lpa2 lsec1 0.077711
kpa2_sec2 lpa2 lsec2 -0.440762
kpa2_sec3 lpa2 lsec3 -0.244994
kpa2_sup lpa2 lsup -0.083157
kpa2_gnd lpa2 lgnd -0.058513
kpa3_pb1 lpa3 lpb1 0.114670
kpa3_pb2 lpa3 lpb2 0.425520
kpa3_pb3 lpa3 lpb3 -0.055146
kpa3_tap lpa3 ltap 0.068601
kpa3_sec1 lpa3 lsec1 -0.356289
kpa3_sec2 lpa3 lsec2 -0.045915
kpa3_sec3 lpa3 lsec3 0.008868
kpa3_sup lpa3 lsup 0.041889
kpa3_gnd lpa3 lgnd 0.036753
kpb1_pb2 lpb1 lpb2 -0.021610
kpb1_pb3 lpb1 lpb3 0.280413
kpb1_tap lpb1 ltap -0.060505
kpb1_sec1 lpb1 lsec1 0.072703
kpb1_sec2 lpb1 lsec2 -0.441666
kpb1_sec3 lpb1 lsec3 -0.114675
kpb1_sup lpb1 lsup -0.036946
kpb1_gnd lpb1 lgnd -0.037493
kpb2_pb3 lpb2 lpb3 -0.107467
kpb2_tap lpb2 ltap 0.132828
kpb2_sec1 lpb2 lsec1 -0.526183
kpb2_sec2 lpb2 lsec2 0.117611
kpb2_sec3 lpb2 lsec3 -0.216741
kpb2_sup lpb2 lsup 0.069713
kpb2_gnd lpb2 lgnd 0.047476
kpb3_tap lpb3 ltap -0.073984
kpb3_sec1 lpb3 lsec1 0.119510
kpb3_sec2 lpb3 lsec2 -0.534371
kpb3_sec3 lpb3 lsec3 -0.021713
kpb3_sup lpb3 lsup -0.047623
kpb3_gnd lpb3 lgnd -0.051481
ktap_sec1 ltap lsec1 -0.142727
ktap_sec2 ltap lsec2 0.063941
ktap_sec3 ltap lsec3 0.127612
ktap_sup ltap lsup 0.261351
ktap_gnd ltap lgnd 0.089975
ksec1_sec2 lsec1 lsec2 -0.114369
ksec1_sec3 lsec1 lsec3 -0.018852
ksec1_sup lsec1 lsup -0.132301
ksec1_gnd lsec1 lgnd -0.092667
ksec2_sec3 lsec2 lsec3 -0.006422
ksec2_sup lsec2 lsup 0.040588
ksec2_gnd lsec2 lgnd 0.043323
ksec3_sup lsec3 lsup 0.116110
ksec3_gnd lsec3 lgnd 0.159046
ksup_gnd lsup lgnd 0.098649

* WINDING CAPACITANCE
c1 CT OUT 1.297f
c2 CT VSS 7.577f
c3 CT s5 1.137f
c4 DN VSS 78.87f
c5 DP OUT 1.061f
c6 DP VSS 129.5f
c7 DP s5 1.061f
c8 DP tap 0.3399f
c9 DP tap_edge 0.3399f
c10 OUT VSS 99.2f
c11 OUT a6 3.184f
c12 OUT tap_edge 1.297f
c13 RET VSS 4.15f
c14 VSS a10 216.8f
c15 VSS a6 257.1f
c16 VSS b11 256.5f
c17 VSS b5 264.9f
c18 VSS cold 44.06f
c19 VSS s5 309f
c20 VSS s7 205.8f
c21 VSS tap 266.4f
c22 VSS tap_edge 31.45f
c23 a10 b11 0.7076f
c24 a10 b5 4.051f
c25 a10 tap 4.092f
c26 a10 tap_edge 1.52f
c27 a6 b11 2.123f
c28 a6 b5 2.123f
c29 a6 s5 3.184f
c30 a6 tap 4.219f
c31 a6 tap_edge 4.219f
c32 b11 cold 3.184f
c33 b11 s7 3.184f
c34 b11 tap 13.4f
c35 b11 tap_edge 13.4f
c36 b5 cold 1.061f
c37 b5 s7 1.061f
c38 b5 tap 16.74f
c39 b5 tap_edge 13.4f
c40 s5 tap_edge 1.137f

* MIM
xtune OUT cold sky130_fd_pr__cap_mim_m3_1 w=18 l=18
.ends balun
