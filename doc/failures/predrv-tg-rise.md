# Rail b lost its pulse through the transmission gate behind a weak inbuf pull-up

## What failed

With the footers removed and the rails resized, H2 at slow_cold was still about -26 dBc.
Rail b (the transmission-gate side of the splitter) rose in 120 to 150 ps 10-90% at slow_cold
and its pulse was 42 to 44% wide where rail a's was 50 to 52%. Widening the gate alone did not
help: it loaded the inbuf output, whose own rise was 124 to 148 ps at slow_cold.

## Cause

The splitter's inverter drives rail a from its own devices, but rail b's rising edge is charged
by the inbuf pull-up through the gate. The first-cut inbuf (12 um pfet_01v8 behind a 12 um hvt
header, 3.5 um nfet) was weak in the pull-up at ss and -20 C, so rail b's rise came late and its
pulse shrank. The inbuf's static trip point also moves with temperature (47% of VDD at
slow_cold, 53% at slow_hot for a 36/5 um inverter), which the self-bias turns into a spread of
about 3 points of duty; a header is not the cause (with or without it the trip point moves the
same).

## Fix

inbuf 36/8 um with a 72 um hvt header, and a 1.4/4.2 um transmission gate against a 1.2/4.2 um
splitter inverter, chosen by H2 at the pa bench. At slow_cold with the inbuf at 36/8 um, the
gate gave -25.8 dBc at 0.7/2.1 um, -32.5 at 1.0/3.0 um and -41.1 at 1.4/4.2 um; at 2.0/6.0 um
H2 was -32 to -36 dBc. Final pa figures: -41.0 (slow_cold), -38.4 (slow_hot), -46.9 (tt),
-37.2 dBc (fast_hot); crossing runs at sf and fs (-20 C, 1.62 V) gave -37.1 and -43.7 dBc on the
scratch bench.

Two things misled the search and are worth knowing:

- The drive duty that the pa bench prints (inp and inn above VDD/2) does not predict H2. An ideal
  50% drive gives -80 dBc, so the balun is symmetric, yet a design with equal duty (49.2/49.2%
  at tt) gave -33 dBc and the final one gives -41 dBc at slow_cold with 45.1/51.0%. The switch
  turns on where its gate crosses threshold, not where the driver crosses VDD/2, and the pulse
  timing between the halves matters as much as the width.
- A 30 ns transient is not settled: the gate coupling MIMs charge through 4 kohm with a time
  constant over 10 ns after the inbuf self-bias settles, and the two switch gates still sat
  0.25 V apart at 30 ns. Scratch runs of 70 ns agreed with the pa bench within 1 dB.

## Run that showed it

A scratch bench of the whole top at 70 ns (scratch files, not kept) printing each rail node's
duty, edges and H2 at RFOUT, and the pa bench through `signoff sim` at the four corners.
