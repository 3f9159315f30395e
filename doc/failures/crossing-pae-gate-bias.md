# PAE under 25% at the slow, hot crossing with low passives

`make crossings` gave 24.4% PAE at ss, 1.62 V, 85 C with resistors and capacitors low (extracted
swcore), against the specification's 25%. The locked slow_hot corner takes the passives high and
gave 26.2%. Low capacitance shrinks both the shunt MIMs and the balun's tuning MIM, and at 1.62 V
the drive chain already takes about 40% of the supply power, so the loss of output power came
straight off PAE.

The model, run at that crossing, ranked the knobs: 0.1 V more gate bias gave 3.4 points of PAE,
30 fF more shunt capacitance 2.7 points, and a 10% larger tuning MIM 1.4 points. The gate bias
costs no area and lowers R_on at every corner, so it was chosen.

Fix: the enbias replica was narrowed from 10 to 5 um, so VBG sits 0.5 V above the switch
threshold instead of 0.35 V. The pa bench at the crossing then gives 27.1% (26.6% with a 6 um
replica), and 35.0% at tt. The supply current with RF removed rises from 6 to 14 mA to about 10 to
21 mA (idle bench, slow_cold to fast_hot), a figure that the specification reports without a
limit.
