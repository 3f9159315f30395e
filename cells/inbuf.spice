.subckt inbuf IN OUT EN ENB VDD VSS
* EN is not used inside: the header and the output clamp both take ENB.

* INPUT COUPLING
xcin GATE IN sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5  $ 0.49 pF; with the 36/8 um inverter the gate sees about 95% of the carrier's 1 V p-p (0.95 to 0.96 V at slow_cold and tt)
xrfb GATE OUT VSS sky130_fd_pr__res_high_po w=0.35 l=29  $ 30 kohm; with C_in the input corner sits far below the carrier and the self-bias settles in 16 ns at worst

* INVERTER
xmp OUT GATE VP VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9  $ 4.5 times the NMOS. This pull-up also charges predrv rail b through the transmission gate; the first cut's 12 um (behind a 12 um header) rose in 124 ps at slow_cold and cut rail b's pulse. Ratio set by H2 at the pa bench over the four corners
xmn OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ edges of 64/37 ps 10-90% into the predrv at slow_cold

* GATED SUPPLY
xhdr VP ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=72 l=0.15 nf=15 ad=11.136 as=11.136 pd=81.44 ps=81.44  $ twice the PMOS, so the header is no longer the weak link at slow_cold; hvt leaks pA in power-down
xcvp VP VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.4 pF local charge for the pull-up edges, so the header carries only the mean current
cw_vp VP VSS 2f  $ wire load estimate
cw_gate GATE VSS 2f  $ wire load estimate

* POWER-DOWN CLAMP
xclamp OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum width: it only holds OUT and, through the feedback resistor, GATE at VSS
.ends inbuf
