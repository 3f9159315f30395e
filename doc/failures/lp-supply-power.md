# The lower setting misses its supply power at tt and its PAE at slow_hot

The lower setting must draw at most 16 mW at tt (row lp_pdc) and keep PAE at 18% or more at every
corner (row lp_pae). In every variant tried here the two pull against each other: what lowers the
supply power at tt lowers PAE at slow_hot further, and neither was met together with the rows of
the high setting. All runs are `signoff sim signoff/hunt_switch.toml pa --corner C --samples 0
--at lp=1` on the netlists of the time; "schematic" means every block as a schematic, "extracted"
means swcore (and, where named, outsw) as their C-only extractions.

| Attempt | Supply power at tt | PAE at tt | PAE at slow_hot | Netlist |
|---|---|---|---|---|
| 1. Active segment 0.31 (11 of 36 fingers), predrv stage 4 and output inverters split, 2000 um return switch | 16.68 mW | 26.1% | 18.2% | schematic |
| 2. As 1, with predrv stage 3 split too | 16.08 mW | 26.9% | 19.0% | schematic |
| 2a. The same, extracted swcore | 16.31 mW | 25.4% | 15.9% | extracted swcore |
| 3. Active segment 0.28 (10 fingers), stage 3 split | 15.34 mW | 25.4% | 17.9% | schematic |
| 4. Tuning MIM of 14, 16, 20 or 22 um instead of 18 (attempt 2) | 16.6, 16.2, 16.4, 17.2 mW | 21.9, 24.9, 26.4, 22.7% | | schematic |
| 5. Return switch 3000 um (attempt 2a) | 17.05 mW | 23.5% | 14.8% | extracted swcore |
| 6. Gate bias 0.5, 0.6 and 0.7 V over threshold in both settings (replica 5, 3 and 2 um), stage 3 not split | 16.9, 17.9, 18.7 mW | 24.6, 26.3, 27.2% | 15.2, 16.5, 17.2% | extracted swcore |
| 7. As built: 0.7 V in the high setting and 0.6 V in the lower, 1600 um return switch | see the datasheet | | | extracted swcore and outsw |

Cause: in the lower setting the drain still carries the whole shunt capacitance, about 273 fF and
the windings' share, against a load of about 470 ohm, so the switch turns on with 2.4 to 2.6 V on
its drain (pa, vd_on_v) and dumps that charge every cycle. The drivers take about 6 mW of the
16 mW at tt, because stages 1 to 3 of predrv and inbuf run at full size in both settings. Raising
the drive or the bias buys PAE at slow_hot with supply power at tt, and lowering the active
segment does the reverse.

Status: both rows stand in signoff/pending as out of reach after these attempts, with the figures
of the built design. Splitting predrv's stage 3 lowers the supply power by about 0.6 mW but cost
the high setting 0.5 points of PAE at slow_hot (doc/failures/lp-stage3-split.md). Disconnecting
the shunt MIM to reach zero-voltage switching costs the high setting more than its margin
(doc/failures/lp-segments-alone.md).
