model bare balun bench: open-circuit impedance matrix of the balun alone at the carrier's harmonics
.include ../cells/balun.spice

* The secondary's cold end is on VSS and port 3 is its hot end, with no output switch or DC
* block. Ports 1 and 2 are the drains, each port is driven by a 1 A source with the other two
* open, so column j of the matrix is the three port voltages of run j. The center tap sits on
* the supply, which is an AC short.
* The model sets harmonics and f0.
.csparam harmonics={harmonics}
.csparam f0={f0}
vdd vdd 0 {vdd}
xbal dp dn vdd out 0 0 balun
i1 0 dp dc 0 ac 0
i2 0 dn dc 0 ac 0
i3 0 out dc 0 ac 0

.control
set num_threads=1
option rshunt=1e12
let fstop = harmonics*f0
let points = harmonics + 1

* PORT COLUMNS
* DC is the first point: every inductor is then a short and every capacitor open.
alter i1 ac = 1
ac lin $&points 0 $&fstop
wrdata balun_1.dat v(dp) v(dn) v(out)
alter i1 ac = 0
alter i2 ac = 1
ac lin $&points 0 $&fstop
wrdata balun_2.dat v(dp) v(dn) v(out)
alter i2 ac = 0
alter i3 ac = 1
ac lin $&points 0 $&fstop
wrdata balun_3.dat v(dp) v(dn) v(out)
.endc
.end
