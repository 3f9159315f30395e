* Switch core: last driver stage, gate coupling, g5v0d10v5 switch pair and shunt capacitance.
* Each half is split into an active segment (xswp, 11 of 36 fingers) that runs in both
* settings and a switched segment (xswps, 25 fingers) that runs in the high setting only.
.subckt swcore INP INN INPS INNS VBP VBN VBPS VBNS DP DN VDD VSS

* LAST DRIVERS
* Each drives about 0.38 pF (2.5 pF coupling in series with the switch gate), split with the
* switch. The pull-up is pfet_01v8_hvt: in power-down and in the lower setting the predrv
* outputs rest high and this PMOS sits off with VGS = 0, where a 68 um pfet_01v8 leaked 2.5 uA at
* fast_hot and the hvt device leaks under 1 nA. Its threshold is about 0.24 V higher, so 115 um
* (against 68 um of pfet_01v8) keeps the gate edges at slow_cold at 86/60 ps 10-90% (rise/fall).
* The pull-up is fingers of 5.75 um and the pull-down fingers of 3 um, 6 and 3 of them active.
xdpn gp INP VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
xdpp gp INP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=34.5 l=0.15 nf=6 ad=5.0025 as=6.67 pd=36.24 ps=48.32
xdnn gn INN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
xdnp gn INN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=34.5 l=0.15 nf=6 ad=5.0025 as=6.67 pd=36.24 ps=48.32
xdpns gps INPS VSS VSS sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=3.48 as=3.48 pd=26.32 ps=26.32
xdpps gps INPS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=80.5 l=0.15 nf=14 ad=11.6725 as=13.34 pd=84.56 ps=96.64
xdnns gns INNS VSS VSS sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=3.48 as=3.48 pd=26.32 ps=26.32
xdnps gns INNS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=80.5 l=0.15 nf=14 ad=11.6725 as=13.34 pd=84.56 ps=96.64

* GATE COUPLING
* 2.5 pF in all is 6.5 times the switch gate, so about 87% of the driver swing reaches the gate;
* each segment takes its share of the area.
xccp gp VBP sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
xccn gn VBN sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
xccps gps VBPS sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xccns gns VBNS sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3

* SWITCHES
* 180 um at L 0.5 in all: Ron 17.9 ohm at the top of the gate swing and 71 fF of Cout (switch
* table at tt, make budget). Its saturation current there, 27 mA, sits above the 23.5 mA peak of
* the class-E/F2 waveform at this shunt capacitance. The active segment is 55 um, 0.31 of the
* switch, which carries the lower setting's peak drain current. The switched segment's gate is
* clamped to VSS in the lower setting, and its Cout stays on the drain, so the shunt
* capacitance is the same in both settings. Fingers of 5 um with shared drains.
xswp DP VBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=55 l=0.5 nf=11 ad=15 as=15 pd=11 ps=11
xswn DN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=55 l=0.5 nf=11 ad=15 as=15 pd=11 ps=11
xswps DP VBPS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=32.5 as=32.5 pd=18 ps=18
xswns DN VBNS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=32.5 as=32.5 pd=18 ps=18

* SHUNT CAPACITANCE
* Two 12 um MIMs in series, 148 fF on each drain (MIM table at tt), 273 fF with the switch and
* extracted wiring. The drawn balun's windings add their own capacitance in common mode, and
* 12 um puts the common-mode peak at 4.77 GHz at tt, 2% under 2 f0; the 15 um of the lumped
* balun put it at 4.43 GHz.
* The drain swings to about 5 V, and each MIM then sees half of it, inside the kit's 5 V rating.
xshp1 DP shp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xshp2 shp VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xshn1 DN shn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xshn2 shn VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends swcore
