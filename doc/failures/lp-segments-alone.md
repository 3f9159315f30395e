# The segmented stage alone does not make the lower setting

With the switched segment off and the load unchanged, the active third of the switch works into
the same 230 ohm (in parallel) as the whole switch. It saturates against the class-E/F2 current
and turns on with 1.6 V on its drain. A scratch pa run at tt (schematic, the segments' controls
ideal, only the last drivers split) gave 5.2 dBm at 24% drain efficiency and 16% PAE, with
20 mW of supply, against the lower setting's 16 mW and 25%. Disconnecting the shunt MIMs as
well, through a 25 ohm series switch with 75 fF off, lowered the drain efficiency to 18%.

Cause: class-E/F2 output power is set by the load and the supply. Turning off part of the
switch does not lower it; it only makes the remaining switch dissipate.

Fix: the load's transformation changes with the setting (doc/failures/lp-series-bypass.md), and
each drain sees about 470 ohm in parallel in the lower setting. The shunt MIMs stay connected:
with the load change, disconnecting them lowered the drain efficiency from 44.8 to 43.6%
(scratch pa runs at tt), and their series switch would have cost the high setting as well.
