# Idle tone from a latch at the splitter

## What failed

After the predrv and inbuf were resized for drive symmetry, the idle bench (carrier removed, EN
high) gave a largest output tone of -17.7 dBm at tt against the specification's -30 dBm, with
23.6 mA of supply current instead of about 10 mA. The other three corners stayed quiet (-93 dBm
at slow_hot, under the solver's -110 dBm floor at slow_cold and fast_hot). A probe of the tt
run showed the inbuf output swinging between 0.80 and 1.20 V while the inbuf gate moved by only
40 mV, and both predrv outputs toggling rail to rail at about 84 MHz.

## Cause

The splitter's inverter makes a1 from the inbuf output, and the first cross-coupled pair drove
b1 from a1 again. b1 is joined to the inbuf output by the transmission gate, so the two
inversions closed a positive loop around the inbuf output, a latch. With the carrier removed the
inbuf rests at its trip point, and above the feedback corner (30 kohm on about 0.5 pF) its
output is a high impedance, so the latch wins, the feedback resistor pulls the gate back, and the
pair relaxes with a period of a few RC. The larger splitter and transmission gate of the resize
strengthened the loop.

## Fix

A first try removed only the inverter from a1 onto b1. The idle bench then gave -101.7 dBm at tt
but +2.1 dBm at fast_hot, where the rails oscillated at about 1.07 GHz with the inbuf output
still: b2 fed back into b1 through its gate capacitance, and the pair's other half (b1 onto a1)
with stage 2 and the stage-2 pair made an odd loop. The splitter's pair is now removed
altogether, so a1 and b1 are driven only from the inbuf output, and the pairs start at stage 2,
where both nodes are driven by stage inverters.

| Run (signoff sim, extracted core) | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| idle tone, dBm | -102.5 | below -110 | -91.7 | below -110 |
| idle current, mA | 10.1 | 6.1 | 6.5 | 14.4 |
| pa H2, dBc | -37.6 | -37.1 | -34.0 | -33.1 |

H2 is 3 to 9 dB worse than with the pair (-46.9 dBc at tt and -41.0 dBc at slow_cold on the
schematic), still 8 dB or more inside the specification's -25 dBc. The idle bench is also run
at the crossing corners (`make crossings`).
