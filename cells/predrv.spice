.subckt predrv IN OUTP OUTN OUTPS OUTNS EN ENB SEGB VDD VSS

* GATED SUPPLY
xhdr VDDG ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18  $ 31 mV of mean drop at slow_cold with the carrier on (scratch pa runs); hvt for its power-down leakage
xdecap VDDG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF local charge for the rail edges, so the header sees only the mean current
cw_vddg VDDG VSS 5f  $ wire load estimate
xgclamp VDDG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width: holds the open supply at VSS in power-down

* SWITCHED SEGMENT SUPPLY
xhdrs VDDS SEGB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=80 l=0.15 nf=16 ad=11.6 as=12.18 pd=84.64 ps=88.87  $ the switched stage 4 takes about 40% of the gated supply's mean current
xdecaps VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF
cw_vdds VDDS VSS 5f  $ wire load estimate
xsclamp VDDS SEGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width: holds the open supply at VSS in the lower setting and in power-down

* SPLITTER
* The inverter gives rail a, the transmission gate rail b. The gate was sized against H2 at the
* pa bench (1.0/3.0 um -32.5 dBc, 1.4/4.2 um -41.1 dBc, 2.0/6.0 um about -34 dBc at slow_cold),
* not against the inverter's delay alone: the rails' edges then cancel best at the switch gates.
xspln a1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ 5.4 um of gate on the inbuf output; P/N 3.5 as in the rail stages
xsplp a1 IN VDDG VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xtgn b1 EN IN VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ on while EN is high
xtgp b1 ENB IN VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* RAIL STAGES
* Plain inverters on the gated supply: no EN footers. In power-down the supply is open and every
* rail node is clamped to VSS, so a footer holds nothing. P/N is 3.5, which gives the nearest
* equal rise and fall at slow_cold (ss, 1.62 V, -20 C); the taper from the splitter to the
* 145 um last driver is about 2.1 a stage. Rail a and rail b are identical.
xs2an a2 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ 8.1 um, fan-out 1.5 from the splitter
xs2ap a2 a1 VDDG VDD sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 nf=2 ad=0.9135 as=1.827 pd=6.88 ps=13.76
xs2bn b2 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xs2bp b2 b1 VDDG VDD sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 nf=2 ad=0.9135 as=1.827 pd=6.88 ps=13.76
xs3an a3 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 18 um, fan-out 2.2
xs3ap a3 a2 VDDG VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=3 ad=2.7067 as=2.7067 pd=19.8267 ps=19.8267
xs3bn b3 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3bp b3 b2 VDDG VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=3 ad=2.7067 as=2.7067 pd=19.8267 ps=19.8267
xs4an a4 a3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98  $ 40.5 um in all, fan-out 2.25, into the 72 um output inverter; 0.3 of it active
xs4ap a4 a3 VDDG VDD sky130_fd_pr__pfet_01v8 w=9.45 l=0.15 nf=2 ad=1.370 as=2.740 pd=10.03 ps=20.06
xs4bn b4 b3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xs4bp b4 b3 VDDG VDD sky130_fd_pr__pfet_01v8 w=9.45 l=0.15 nf=2 ad=1.370 as=2.740 pd=10.03 ps=20.06
xs4asn a4s a3 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 nf=2 ad=0.9135 as=1.827 pd=6.88 ps=13.76  $ switched part, on its own gated supply
xs4asp a4s a3 VDDS VDD sky130_fd_pr__pfet_01v8 w=22.05 l=0.15 nf=5 ad=3.836 as=3.836 pd=28.64 ps=28.64
xs4bsn b4s b3 VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 nf=2 ad=0.9135 as=1.827 pd=6.88 ps=13.76
xs4bsp b4s b3 VDDS VDD sky130_fd_pr__pfet_01v8 w=22.05 l=0.15 nf=5 ad=3.836 as=3.836 pd=28.64 ps=28.64

* CROSS-COUPLED PAIRS
* Weak inverters between the rails pull the complementary edges together without fighting the
* drive. No footers: in power-down their supply is open and both of their nodes sit at VSS, so
* no current can flow. The splitter has no pair. With the carrier removed its nodes rest near the
* inbuf's trip point, and a pair there either latches onto the inbuf output through the
* transmission gate or closes an odd loop with stage 2, and the rails oscillate (idle bench).
xxb2n b2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
xxb2p b2 a2 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxa2n a2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxa2p a2 b2 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxb3n b3 a3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxb3p b3 a3 VDDG VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xxa3n a3 b3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxa3p a3 b3 VDDG VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xxb4n b4 a4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ 0.6/1.8 um against the 40.5 um stage
xxb4p b4 a4 VDDG VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xxa4n a4 b4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xxa4p a4 b4 VDDG VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18

* OUTPUT INVERTERS
* On the permanent VDD. In power-down a4 and b4 are clamped to VSS, so each PMOS holds its output
* HIGH from VDD and the last drivers sit low (coupling MIMs near 0 V), without feeding the gated
* supply; the NMOS is off with VGS = 0 (tens of pA at fast_hot). No EN input is needed, so the
* NAND and its footer are gone. Each drives the last driver of swcore, 145 um of gate (30 um
* nfet, 115 um hvt pfet): 10-90% edges of 57/47 ps at slow_cold.
xoutnn OUTN a4 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=2 ad=0.783 as=1.566 pd=6.38 ps=12.76  $ 72 um in all, fan-out 2 into the last driver; 0.3 of it active
xoutnp OUTN a4 VDD VDD sky130_fd_pr__pfet_01v8 w=16.2 l=0.15 nf=4 ad=2.349 as=3.524 pd=18.98 ps=28.47  $ P/N 3
xoutpn OUTP b4 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=2 ad=0.783 as=1.566 pd=6.38 ps=12.76
xoutpp OUTP b4 VDD VDD sky130_fd_pr__pfet_01v8 w=16.2 l=0.15 nf=4 ad=2.349 as=3.524 pd=18.98 ps=28.47
xoutnns OUTNS a4s VSS VSS sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 nf=3 ad=2.436 as=2.436 pd=18.02 ps=18.02  $ switched part: a4s and b4s are clamped low, so these rest high
xoutnps OUTNS a4s VDD VDD sky130_fd_pr__pfet_01v8 w=37.8 l=0.15 nf=8 ad=5.481 as=6.851 pd=42.45 ps=53.06
xoutpns OUTPS b4s VSS VSS sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 nf=3 ad=2.436 as=2.436 pd=18.02 ps=18.02
xoutpps OUTPS b4s VDD VDD sky130_fd_pr__pfet_01v8 w=37.8 l=0.15 nf=8 ad=5.481 as=6.851 pd=42.45 ps=53.06

* POWER-DOWN CLAMPS
* Minimum width: every rail node is held at VSS while its supply is open.
xcla1 a1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_a1 a1 VSS 1f  $ wire load estimate
xclb1 b1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_b1 b1 VSS 1f  $ wire load estimate
xcla2 a2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_a2 a2 VSS 1f  $ wire load estimate
xclb2 b2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_b2 b2 VSS 1f  $ wire load estimate
xcla3 a3 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_a3 a3 VSS 1f  $ wire load estimate
xclb3 b3 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_b3 b3 VSS 1f  $ wire load estimate
xcla4 a4 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_a4 a4 VSS 1f  $ wire load estimate
xclb4 b4 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_b4 b4 VSS 1f  $ wire load estimate
xcla4s a4s SEGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ also in the lower setting
cw_a4s a4s VSS 1f  $ wire load estimate
xclb4s b4s SEGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_b4s b4s VSS 1f  $ wire load estimate
.ends predrv
