# Slow-corner output power does not follow the load resistance

## What failed

At cap high the balun's tuning MIM grows by about 12%, and the first cut's load at each drain
moved from 80 + j120 ohm (tt) to 91.4 + j122.9 ohm (slow). For a switching stage the output
power goes as V^2/R, so bringing the slow corners back to about 80 ohm was expected to win about
0.6 dB there and reach 8.8 dBm on the schematic. It does not. We swept the drain load at
slow_hot with L_CM held (pa bench, schematic, first-cut drive), and the output power stays
within 0.1 dB of the first cut's 8.06 dBm over 70 to 90 ohm:

| Load at slow_hot, ohm | X 80 | X 100 | X 120 | X 140 | X 160 |
|---|---|---|---|---|---|
| R 60 | | | | 7.81 dBm | 7.29 dBm |
| R 70 | 7.62 dBm | 8.00 dBm | 8.06 dBm | | |
| R 75 | | | | 7.96 dBm | 7.59 dBm |
| R 80 | 7.66 dBm | 7.99 dBm | 8.06 dBm | | |
| R 90 | 7.65 dBm | 7.94 dBm | 8.01 dBm | | |

At slow_cold, 80 + j120 ohm gives 8.47 dBm against 8.42 dBm for the first cut. At X 120 the
supply power is 21.8 to 22.1 mW over 70 to 90 ohm, and it does not fall as R rises.

## Cause

At ss and 1.62 V the switches do not act as switches over the whole on-time. The gates swing
about 0.75 V either side of VBG and the P rail's pulse is 30 to 42% wide, so the switch current
is limited near its peak and the output stage behaves more like a current source, whose
fundamental current falls as the load resistance rises. The switch current is not recorded by
the bench, so this rests on the flat supply power and the gate swing. The reactance matters more
than the resistance, and about 120 ohm is best.

## Zero-voltage switching

The drain voltage at switch turn-on (vd_on_v, taken where the gate crosses VBG - 0.35 V) falls
with the load resistance at tt but does not approach zero anywhere that keeps the efficiency:

| Load at tt, ohm | pout, dBm | PAE, % | vd_on_v, V |
|---|---|---|---|
| 80 + j120 (first cut) | 10.61 | 36.0 | 1.72 |
| 75 + j130 | 10.44 | 36.2 | 1.59 |
| 70 + j120 | 10.56 | 35.6 | 1.43 |
| 70 + j100 | 10.65 | 33.4 | 1.54 |
| 65 + j120 | 10.52 | 35.2 | 1.27 |
| 60 + j90 | 10.44 | 30.3 | 1.43 |
| 60 + j60 | 9.87 | 24.5 | 1.83 |

At tt the gate crosses its threshold while the drain is still falling, and the drain reaches 0.5
V only about 60 ps later, so the switch starts to conduct with the drain above 1 V. Lowering the
reactance below about 110 ohm raises the turn-on voltage again. A later turn-on needs a shorter
on-time at the gate, which the load cannot give.

## What we did

The secondary and its tuning MIM were refitted for 70 + j120 ohm at tt (L_s 1.117 nH, MIM side
28.35 um), with L_h, k12 and the tap unchanged, so L_CM and the common-mode peak are unchanged.
The slow corners now see 78.9 + j123.8 ohm and fast_hot 62.7 + j116.2 ohm. A larger L_h with k12
raised to hold L_CM makes the load less sensitive to the MIM corner and lowers the balun's loss
by about 0.02 dB, but it moves the secondary's resonance toward 2f0 and made H2 about 1.3 dB
worse at the slow corners (5.0 nH and k12 0.475: -22.9 dBc at slow_hot, -17.1 dBc at slow_cold).
A smaller L_h costs insertion loss at the same reactance (0.75 dB at 4.0 nH).

## Status

The 8.8 dBm target at the slow corners was reached by the drive, not the load. With the predrv
repaired and this balun, pa at slow_hot gives 9.01 dBm on the schematic (`signoff sim
--schematic`, before the splitter pair was removed) and 8.53 dBm on the extracted core.

## Runs that showed it

pa at slow_hot, slow_cold and tt with the balun's L_s and tuning MIM (and L_h with k12) swept in
scratch copies of the bench. Each load was first set with a model of the coupled coils that
reproduces the balun bench's impedances at every corner. The scan decks were scratch files and
are not kept in the repository.
