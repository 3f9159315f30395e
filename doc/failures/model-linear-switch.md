# Model output power 1.2 dB high with the switch as a resistance

The first model took each switch as a conductance 1/R_on(v_G(t)) read at 50 mV of drain voltage,
with the gate waveform of the driver run. At tt it gave 12.07 dBm against 10.90 dBm from the pa
run (extracted swcore), and a drain peak of 5.0 V against 4.3 V. Feeding it the pa run's own
gate waveform changed the result by 0.05 dB, so the drive was not the cause. The switch turns on
with about 1.9 V on its drain and its gate still rising, where the channel is in saturation and
carries far less than V/R_on, and near the current peak the ideal waveform asks for more than
the switch's saturation current.

Fix: the channel current is now read from the switch run's I-V table (drain 0 to 5.5 V, gate 0
to 2.6 V), bilinear between points, and R_on is kept as the table's slope at the origin for the
budget. The same tt runs then give 11.18 dBm, 0.27 dB above the pa run.
