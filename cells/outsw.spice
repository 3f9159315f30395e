* Output switch: the secondary's ground return switch and RFOUT's DC block.
.subckt outsw OUT RET RFOUT SEGA BIAS VSS

* RETURN SWITCH
* On in the high setting, where it grounds the secondary's cold end. Off in the lower setting,
* where its drain junction and the wiring on RET, about 0.9 pF at tt, sit in series with the
* secondary and raise the load that each drain sees. 1600 um is 2.4 ohm at tt and 3.6 ohm at
* slow_hot in series with the 50 ohm load in the high setting (extracted); 2000 um put 1.12 pF on
* RET, which lowers the lower setting's load again. Fingers of 40 um: the gate is static, and each
* extracted finger is a device that every bench simulates.
xret RET SEGA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1600 l=0.5 nf=40 ad=232 as=244 pd=12 ps=32

* RETURN BIAS
* The off switch's drain would swing about 1.4 V below VSS, so in the lower setting RET is held
* at VDD through BIAS. BIAS is low in the high setting and in power-down, so the DC block is not
* charged when EN falls; charging it drew 55 to 68 uA 100 ns after EN fell.
xrbias RET BIAS VSS sky130_fd_pr__res_high_po w=1 l=55  $ 20 kohm: 0.05 mW of RF loss in the lower setting

* DC BLOCK
* The secondary rests at VDD in the lower setting, so RFOUT is AC-coupled. Four 35 um MIMs,
* 10 pF and 6.5 ohm at f0.
xblk1 OUT RFOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xblk2 OUT RFOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xblk3 OUT RFOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xblk4 OUT RFOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends outsw
