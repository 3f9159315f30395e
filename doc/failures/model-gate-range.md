# The model stopped at fast_hot: gate outside the switch run

`make model CORNER=fast_hot` (and the datasheet's model records) failed with "gate from 0.644 to
2.611 V lies outside the switch run (0 to 2.6 V)". The switch run sweeps the gate over a fixed
range, and since the gate bias was raised to 0.7 V over threshold for the high setting, the
driver run at fast_hot (1.98 V) lifts the gate's top to 2.61 V. signoff judges the model rows at
tt alone, where the top is lower, so the sign-off runs did not show it.

Fix: the switch run's gate sweep goes to 3.0 V (benches/model_switch.sp); the points up to 2.6 V
are the same as before, so the figures at the other corners do not move.
