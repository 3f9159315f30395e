# Splitting predrv's stage 3 cost the high setting

To bring the lower setting's supply power at tt under 16 mW, predrv's stage 3 was split with the
segment as well as stage 4 and the output inverters. The lower setting then drew 16.08 mW
instead of 16.68 mW at tt (pa, schematic). In the high setting the two halves of stage 3 drive
the two segments with a few picoseconds between them, and PAE at slow_hot fell from 24.98% to
24.44% (pa, extracted swcore, return switch 2000 um).

Fix: only stage 4 and the output inverters split, as planned. The lower setting's supply power is
held by its own row, lp_pdc.
