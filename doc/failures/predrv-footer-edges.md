# predrv rail collapsed at slow_cold behind EN footers and a weak output NAND

## What failed

In the first cut every predrv rail stage had an EN footer of twice its NMOS width in series
under the NMOS, the cross-coupled pairs had footers, and each output was an EN-gated NAND on
VDD whose pull-down was 8 um over a 16 um footer against a 24 um pull-up. At slow_cold (ss,
1.62 V, -20 C) the pa bench gave H2 -18.7 dBc against -25, drive duty P/N 30.1/59.6%, OUTP
peaking at 1.4 V of 1.62 V, and 5 of 20 mismatch seeds left a rail that did not switch. Every
stage had unequal rise and fall, 80 to 150 ps 10-90% at slow_cold, against a 205 ps half period.

## Cause

The footers halve the pull-down of every stage and add their drain capacitance, and the NAND's
stacked pull-down was about a third of its pull-up. The edge errors grew stage by stage at ss
and 1.62 V until the pulse of one rail no longer reached VDD.

## Fix

In power-down the gated supply VDDG is open and every rail node is clamped to VSS, so a footer
holds nothing; they are gone from the rail stages and from the cross-coupled pairs (both nodes
of a pair and its supply sit at VSS, so no current can flow). The output NANDs became inverters
on VDD: a4 and b4 are clamped low in power-down, so the outputs rest HIGH from VDD through the
PMOS, the last drivers sit low and nothing floats; the output NMOS is off with VGS = 0 and
leaks tens of pA at fast_hot (an operating-point probe of a 10 um nfet_01v8 at ff, 85 C,
1.98 V). Stages were resized at slow_cold with P/N 3.5 and a taper of about 2.1 to the 145 um
last driver. Power-down current at fast_hot is 0.11 uA (pd bench), with the hvt last-driver
pull-ups of swcore.

## Run that showed it

pa and pd benches through `signoff sim`, and a scratch bench of the whole top (scratch files,
not kept) that printed the level, duty and 10-90% edges of every rail node.
