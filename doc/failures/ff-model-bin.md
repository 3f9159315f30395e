# A 3.5 um nfet_01v8 finger stops the fast_hot run

## What failed

An inbuf variant with a 7 um nfet_01v8 in two fingers (3.5 um each) aborted at fast_hot before
the transient: "Fatal: Pclm = -0.113798 is not positive", BSIM4 parameter check of
nshort_model.16. The same device runs at every other corner.

## Cause

The kit's ff parameters for the bin that holds a 3.5 um wide, 0.15 um long nfet_01v8 finger give
a negative Pclm. The run produces no waveform, so a sweep that skips failed runs silently loses
that corner.

## Fix

Avoid a 3.5 um finger of nfet_01v8 at L 0.15 (the final inbuf NMOS is 8 um in two 4 um fingers),
and run every new size at fast_hot before trusting it.

## Run that showed it

Scratch inbuf sweep at fast_hot (scratch files, not kept); ngspice's log of that run.
