# A bypassed series capacitance at RFOUT cannot set the lower setting

The plan changed the load's transformation in the lower setting with a series capacitance between
the secondary and RFOUT, bypassed by a switch in the high setting. Every switch that is off across
an RF node must be an nfet_g5v0d10v5, and that device is poor at it. A 1000 um device at L 0.5 reads
4.0 ohm on at tt and 6.1 ohm at slow_hot with the gate at VDD, and 378 fF of drain capacitance
off (scratch operating-point and AC runs of one device, tt and
slow_hot).

Cause: the bypass carries the whole load current in the high setting, so its on-resistance is a
fraction of 50 ohm. Keeping that loss to about 3% at slow_hot takes about 4000 um, and then 1.5 pF
of junction capacitance sits on each terminal to substrate. In the lower setting that capacitance
is a shunt at the secondary and at RFOUT, which lowers the resistance that the drains see instead
of raising it. The switch's terminals also rest at 0 V through the secondary and the load, so the
off switch's drain would swing about 1.4 V below VSS.

Fix: the series capacitance moved to the secondary's cold end, between the ground return (RET)
and VSS, and the return switch's own drain junction is that capacitance (cells/outsw.spice). At
the cold end the junction sits across the switch, so it adds to the series capacitance instead of
spoiling it. 1600 um gives about 0.9 pF there with its wiring, and 2.4 ohm at tt and 3.6 ohm at
slow_hot when on (`signoff run signoff/outsw.toml`, extracted). RET is held at VDD in the lower
setting through a 20 kohm resistor, and RFOUT gained a 10 pF DC block. A 2000 um switch cost the
high setting about 0.25 dB of output power and 1.3 points of PAE at tt and slow_hot (scratch pa
runs with the other switches ideal).
