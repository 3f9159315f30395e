model balun bench: open-circuit impedance matrix of the balun and output switch at the carrier's harmonics
.include ../cells/balun.spice
.include ../cells/outsw.spice

* Ports 1 and 2 are the drains and port 3 is RFOUT, each driven by a 1 A source with the other
* two open, so column j of the matrix is the three port voltages of run j. The center tap
* sits on the supply, which is an AC short.
* The model sets harmonics and f0.
.csparam harmonics={harmonics}
.csparam f0={f0}
vdd vdd 0 {vdd}

* LP, static: 0 for the high setting, where the return switch grounds the secondary's cold
* end, 1 for the lower setting, where it is off and RET rests at VDD through its bias resistor
.param lp=0
vsega sega 0 {(1-lp)*vdd}
vbias bias 0 {lp*vdd}
xbal dp dn vdd out ret 0 balun
xout out ret rfout sega bias 0 outsw
i1 0 dp dc 0 ac 0
i2 0 dn dc 0 ac 0
i3 0 rfout dc 0 ac 0

.control
set num_threads=1
option rshunt=1e12
let fstop = harmonics*f0
let points = harmonics + 1

* PORT COLUMNS
* DC is the first point: every inductor is then a short and every capacitor open.
alter i1 ac = 1
ac lin $&points 0 $&fstop
wrdata balun_1.dat v(dp) v(dn) v(rfout)
alter i1 ac = 0
alter i2 ac = 1
ac lin $&points 0 $&fstop
wrdata balun_2.dat v(dp) v(dn) v(rfout)
alter i2 ac = 0
alter i3 ac = 1
ac lin $&points 0 $&fstop
wrdata balun_3.dat v(dp) v(dn) v(rfout)
.endc
.end
