# pa windows disagreed at the slow corners

The pa bench starts each gate coupling MIM at VBG - VDD/2, its settled charge for a 50% drive.
The predrv outputs run at 48% and 53% duty (pa at tt, schematic), so the gate averages move by
tens of millivolts after the start and settle with the 4 kohm and 2.9 pF time constant. With
30 ns of settling the two 10-cycle windows differed by 0.2 dB at slow_cold and 0.14 dB at
slow_hot, and the bench refused the run, as intended.

Fix: 70 ns of settling before the two windows. The cause, the rails' duty error, stays open.

A run of pa at slow_hot that stops at 200 ns instead of 90 ns gives 8.15 dBm against 8.06 dBm,
with windows that agreed within 0.02 dB at 90 ns. A slow tail therefore remains after 70 ns of
settling, and the bench reads output power about 0.1 dB low at slow_hot, the safe side for the
pout row. Stopped with its windows at 25 ns, the bench refuses the run (0.67 dB and 3.5 dB
apart), as intended.

## Closed

The two windows now agree at every corner with the 70 ns of settling (`signoff run
signoff/hunt_switch.toml`, pa, extracted swcore, drawn balun): output power within 0.0003 dB at
tt, 0.005 dB at slow_cold, 0.002 dB at slow_hot and 0.0002 dB at fast_hot, and H2 within 0.01,
0.06, 0.06 and 0.004 dB, against the bench's 0.05 dB and 1 dB. The rails' duty error stays as
inbuf-trip-point.md gives it; no pending row is kept, since every row it bears on is met.

## Start from the carrier's mean

A further cause of the slow start was the bench itself: the trapezoid source rests at -vrf at
the operating point, so the input buffer held still for the first 8 ns (at slow_cold) and the
drivers rested high, kicking the gates. The carrier benches now start from the carrier's mean,
and pa runs 40 ns; the figures against the 70 ns runs and the slow_cold tail that remains are in
doc/transient-step.md ("Carrier start and run lengths").
