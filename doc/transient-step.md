# Transient steps, carrier start and run lengths

Every transient bench now gives ngspice a largest step. `tran TSTEP TSTOP` alone takes TMAX =
TSTEP, so the carrier benches ran at 1 ps steps throughout. They now run `tran 1p T 0 5p`, which
is 82 points a period at f0. The start-up and settling benches (startup, enbias_settle) already
ran at TMAX = TSTEP = 50 ps and now state it, and idle keeps its 5 ps.

| Bench | Step before | Step now |
|---|---|---|
| pa, wake, rfgap, sleep, pd, model (driver and pa runs) | 1 ps | 5 ps |
| idle | 5 ps | 5 ps |
| startup, enbias_settle | 50 ps | 50 ps |

idle has since moved to 12 ps, and the carrier benches start from the carrier's mean and run
shorter ("Carrier start and run lengths" below).

## Comparison at tt and slow_hot

Both columns are `signoff sim signoff/hunt_switch.toml BENCH --corner C --samples 0` on the same
netlists, swcore extracted and the other blocks schematic: "before" on release 1 (87b2e4e),
"now" on the commit that set the step (f66e263). The bounds are 0.02 dB of output power, 0.1
point of PAE, 0.5 dB of H2 and 0.5 ns of any time. Every figure is within them. Run times are
wall clock with seven runs sharing eight cores, so they are longer than in a quiet run.

| Bench | Corner | Figure | Before | Now | Change |
|---|---|---|---|---|---|
| pa | tt | output power, dBm | 11.456 | 11.452 | -0.004 |
| pa | tt | PAE, % | 35.04 | 35.01 | -0.025 |
| pa | tt | H2, dBc | -37.59 | -37.58 | +0.012 |
| pa | tt | total supply power, mW | 39.82 | 39.81 | -0.011 |
| pa | tt | drain at turn-on, V | 2.085 | 2.098 | +0.012 |
| pa | tt | largest MIM voltage, V | 3.199 | 3.199 | -0.0004 |
| pa | tt | run time, s | 267 | 74 | |
| pa | slow_hot | output power, dBm | 9.226 | 9.220 | -0.006 |
| pa | slow_hot | PAE, % | 28.65 | 28.60 | -0.045 |
| pa | slow_hot | H2, dBc | -34.52 | -34.54 | -0.027 |
| pa | slow_hot | total supply power, mW | 29.10 | 29.10 | +0.004 |
| pa | slow_hot | drain at turn-on, V | 2.748 | 2.754 | +0.006 |
| pa | slow_hot | largest MIM voltage, V | 2.585 | 2.584 | -0.0008 |
| pa | slow_hot | run time, s | 280 | 82 | |
| wake | tt | wake-up, ns | 15.57 | 15.57 | 0 |
| wake | tt | largest MIM voltage, V | 3.223 | 3.223 | -0.0002 |
| wake | tt | run time, s | 615 | 160 | |
| wake | slow_hot | wake-up, ns | 29.10 | 29.10 | 0 |
| wake | slow_hot | largest MIM voltage, V | 2.601 | 2.601 | -0.0008 |
| wake | slow_hot | run time, s | 522 | 171 | |
| rfgap | tt | recovery, ns | 4.098 | 4.098 | 0 |
| rfgap | tt | largest MIM voltage, V | 3.212 | 3.212 | -0.0002 |
| rfgap | tt | run time, s | 674 | 166 | |
| rfgap | slow_hot | recovery, ns | 2.459 | 2.459 | 0 |
| rfgap | slow_hot | largest MIM voltage, V | 2.586 | 2.585 | -0.0008 |
| rfgap | slow_hot | run time, s | 626 | 177 | |
| pd | tt | power-down current, uA | 0.0918 | 0.0896 | -0.0022 |
| pd | slow_hot | power-down current, uA | 0.0916 | 0.0892 | -0.0024 |
| model | tt | model against transistors, dB | 0.222 | 0.224 | +0.002 |
| model | tt | R_on, ohm | 17.21 | 17.22 | +0.011 |
| model | slow_hot | model against transistors, dB | 0.213 | 0.216 | +0.003 |
| model | slow_hot | R_on, ohm | 23.57 | 23.60 | +0.03 |

Not compared: idle, startup and enbias_settle, whose step did not change; cm and loop, which are
AC analyses; and the 20 mismatch seeds of h2_mismatch, which were not rerun at the old step (the
release-1 sign-off gave -35.4 dBc at its worst seed).

A largest step of 10 ps was tried on pa, wake, rfgap and sleep at tt. It gave no shorter runs,
since ngspice's own step control at reltol 1e-4 already takes steps under 10 ps, and it moved
the sleep bench's residual supply current from 0.30 to 0.94 uA. The step stays at 5 ps.

## Carrier start and run lengths

The trapezoid source `pulse(-vrf vrf ...)` rests at -vrf at the operating point, so every carrier
bench began with the input coupling capacitor charged as if RFIN sat at -0.51 V. Once the carrier
ran, the input buffer's gate swung wholly above its trip point, and the buffer held still for
8 ns at slow_cold until its 30 kohm self-bias had moved the gate back; the drivers rested high
meanwhile, which pushed the switch gates 0.8 V up through the coupling MIMs, and the gate bias then
took tens of ns to recover. The pa bench's 50 ns of settling went mostly to this start.

Each carrier bench (pa, wake, rfgap, sleep, change) now has a second source in series that
lifts the EMF by vrf at the operating point and falls to zero over the first 50 ps edge, so the
carrier starts from its mean, 0 V, as after a long run. With that start the pa figures at tt,
slow_hot and fast_hot settle within 0.01 dB of output power and 0.1 point of PAE by 40 ns, in
both settings. slow_cold still drifts slowly: VBG itself rises by 25 mV under the carrier and is
still rising at 65 ns (a 70 ns run that recorded VBG), so output power there creeps up by 0.08 dB
between 40 and 70 ns. From this start (ngspice on the decks that `signoff sim` composed,
carrier start changed, 70 ns, each record cut at 40 ns and measured again), 40 ns against 70 ns:

| Corner | Pout at 40 / 70 ns, dBm | PAE at 40 / 70 ns, % | H2 at 40 / 70 ns, dBc |
|---|---|---|---|
| tt | 12.50 / 12.51 | 35.57 / 35.55 | -28.86 / -28.90 |
| tt lp=1 | 6.864 / 6.866 | 28.14 / 28.15 | -34.08 / -34.08 |
| slow_cold | 10.86 / 10.94 | 33.99 / 34.24 | -36.74 / -36.31 |
| slow_cold lp=1 | 4.530 / 4.572 | 22.31 / 22.44 | -31.98 / -32.37 |
| slow_hot | 9.813 / 9.827 | 26.84 / 26.87 | -31.39 / -31.40 |
| slow_hot lp=1 | 3.352 / 3.350 | 17.28 / 17.28 | -37.60 / -37.58 |
| fast_hot | 12.93 / 12.93 | 30.01 / 29.91 | -27.30 / -27.30 |
| fast_hot lp=1 | 7.563 / 7.566 | 26.61 / 26.62 | -26.95 / -26.95 |

At slow_cold, the early read is 0.08 dB and 0.25 point low, where pout and pae have their widest
margins (10.9 dBm against 8, 34% against 25); the corners that bound the rows move by at most
0.01 dB and 0.1 point. So:

| Bench | Before | Now |
|---|---|---|
| pa | from -vrf, 70 ns | from the mean, 40 ns: 32 ns of settling, then two 10-cycle windows |
| wake | from -vrf, EN at 20 ns, 150 ns | from the mean, EN at 10 ns, 140 ns (130 ns after EN, as before) |
| rfgap | from -vrf, 40 ns burst, 100 ns gap, 240 ns | from the mean, 20 ns burst, 100 ns gap, 220 ns (100 ns after the return, as before) |
| change | from -vrf, LP up at 40 ns and down at 140 ns, 240 ns | from the mean, LP up at 30 ns and down at 100 ns, 200 ns (100 ns after LP falls, as before) |
| sleep | from -vrf, EN falls at 30 ns, 150 ns | from the mean, EN falls at 20 ns, 140 ns (120 ns after EN falls, as before) |
| idle | 5 ps largest step | 12 ps largest step (its tone search asks for at most 12.8 ps) |

The time after each event that a band of 1 dB is judged against stays as it was: the final power
is read from the last 20 cycles, and read earlier at slow_cold it comes out low, which shortens
the measured time. A change bench with 70 ns after LP falls gave 31.6 ns at slow_cold against
36.9 ns with 100 ns, and an rfgap bench with 45 ns after the return gave 6.1 ns against 7.4 ns;
both were dropped for that reason.

### Before and now, every corner the rows use

"Before" is `signoff run signoff/hunt_switch.toml` on 89ae31d; "now" is `signoff sim
signoff/hunt_switch.toml BENCH --samples 0` (with `--at lp=0,1` for pa, wake, sleep and idle) on
the changed decks. Both on the extracted swcore and outsw, the other blocks schematic.

| pa | Pout, dBm before | now | PAE, % before | now | H2, dBc before | now | largest MIM, V before | now |
|---|---|---|---|---|---|---|---|---|
| tt | 12.51 | 12.5 | 35.54 | 35.57 | -28.82 | -28.86 | 3.303 | 3.304 |
| tt lp=1 | 6.866 | 6.864 | 28.14 | 28.14 | -34.08 | -34.08 | 2.766 | 2.766 |
| slow_cold | 10.9 | 10.86 | 34.09 | 33.99 | -35.12 | -36.75 | 2.754 | 2.747 |
| slow_cold lp=1 | 4.561 | 4.53 | 22.41 | 22.31 | -32.89 | -31.98 | 2.18 | 2.178 |
| slow_hot | 9.81 | 9.813 | 26.8 | 26.84 | -30.69 | -31.39 | 2.619 | 2.619 |
| slow_hot lp=1 | 3.348 | 3.352 | 17.27 | 17.28 | -38.34 | -37.6 | 2.14 | 2.141 |
| fast_hot | 12.93 | 12.93 | 29.93 | 30.02 | -27.31 | -27.3 | 3.61 | 3.611 |
| fast_hot lp=1 | 7.567 | 7.564 | 26.62 | 26.62 | -26.94 | -26.95 | 3.202 | 3.201 |

| wake | wake-up, ns before | now | largest MIM, V before | now |
|---|---|---|---|---|
| tt | 21.72 | 21.72 | 3.319 | 3.319 |
| slow_cold | 47.95 | 47.54 | 2.767 | 2.767 |
| slow_cold lp=1 | 27.46 | 27.46 | 2.148 | 2.148 |
| slow_hot | 40.16 | 40.16 | 2.63 | 2.63 |
| fast_hot | 13.52 | 13.93 | 3.645 | 3.645 |
| fast_hot lp=1 | 13.93 | 14.34 | 3.178 | 3.178 |

| rfgap | recovery, ns before | now | largest MIM, V before | now |
|---|---|---|---|---|
| tt | 6.557 | 6.557 | 3.304 | 3.304 |
| slow_cold | 7.377 | 7.377 | 2.763 | 2.763 |
| slow_hot | 7.377 | 7.377 | 2.621 | 2.621 |
| fast_hot | 5.328 | 5.328 | 3.61 | 3.613 |

| sleep | current, uA before | now | largest MIM, V before | now |
|---|---|---|---|---|
| tt | 0.3012 | 0.009144 | 3.301 | 3.448 |
| tt lp=1 | 0.1831 | 0.12 | 2.761 | 2.822 |
| slow_cold | 0.004372 | 0.02061 | 2.749 | 2.988 |
| slow_hot | 0.04816 | 0.03697 | 2.598 | 2.685 |
| fast_hot | 0.2986 | 0.02464 | 3.614 | 3.696 |
| fast_hot lp=1 | 0.1634 | 0.1596 | 3.2 | 3.219 |

| idle | tone, dBm before | now | current, mA before | now |
|---|---|---|---|---|
| tt | -110 | -110 | 23.36 | 23.36 |
| slow_cold | -110 | -110 | 15.36 | 15.36 |
| slow_hot | -110 | -110 | 14.58 | 14.58 |
| slow_hot lp=1 | -74.24 | -74.24 | 3.843 | 3.843 |
| fast_hot | -110 | -110 | 30.58 | 30.58 |
| fast_hot lp=1 | -66.88 | -66.88 | 8.462 | 8.462 |

| change | change, ns before | now | final Pout high, dBm before | now | largest MIM, V before | now | gate max, V before | now | gate min, V before | now |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14.75 | 14.75 | 12.5 | 12.5 | 3.303 | 3.305 | 2.383 | 2.355 | -0.1151 | -0.09432 |
| slow_cold | 36.89 | 36.89 | 10.86 | 10.86 | 2.747 | 2.747 | 2.283 | 2.228 | -0.05324 | -0.09881 |
| slow_hot | 30.74 | 30.74 | 9.737 | 9.737 | 2.609 | 2.617 | 2.272 | 2.2 | -0.07177 | -0.04362 |
| fast_hot | 6.967 | 6.967 | 12.93 | 12.93 | 3.625 | 3.625 | 2.524 | 2.534 | -0.06827 | -0.07055 |

wake moves by one carrier cycle (0.41 ns) at slow_cold and fast_hot. H2 at the slow corners moves
by up to 1.6 dB because the old 70 ns run was still settling there (its two windows differed by
0.28 dB in H2 at slow_cold). sleep's largest MIM voltage rises by up to 0.24 V (slow_cold): EN
now falls at another phase of the carrier (48.8 cycles after the start against 73.2), and at the
slow corners the old run's output was still rising when EN fell. How the peak depends on the
phase at which EN falls was not scanned. The residual current 100 ns after EN falls stays under
0.2 uA.

### Tolerances tried and not taken

A looser step control would have shortened every run further: reltol 1e-3 with a 10 ps largest
step took the pa run at tt from 18008 to 9452 time points and from 93 to 60 s. In the lower
setting, against a reference at reltol 1e-5 (ngspice on the composed tt deck, 70 ns), it read
PAE 0.37 point low and H2 0.8 dB low (optimistic), where reltol 1e-4 reads 0.06 point and 0.12 dB
off; reltol 3e-4 with 10 ps read the same as 1e-3. The hard-switched drain of the lower setting
needs the tighter control, so every bench keeps reltol 1e-4 and its 5 ps step (12 ps for idle).

## CI time

### With the carrier start and shorter runs

`.ci/run` on a fresh clone of 4419e96 with a copy of the lock beside it, an empty HOME and
CI=true, 8 cores, exit 0: 26 min 30 s (1590 s). hunt_switch spec 1332 s, faults 247 s; pytest
(406 passed, 1 xfailed, 62 s) and the balun, outsw and swcore runs ran beside hunt_switch
(`make check`). The same on a fresh clone of 17ecb5e, before these changes: 28 min 50 s, spec
1498 s, faults 188 s, with the tests and the other configurations after hunt_switch.

Time of each bench's runs in that run (from each run folder's first to its last write, with eight
runs sharing the eight cores), seconds:

| pa (48 runs) | change (4) | wake (6) | rfgap (4) | sleep (6) | idle (6) | model (1) | pd (5) | startup, cm, loop, balun (16) | Sum | Spec phase |
|---|---|---|---|---|---|---|---|---|---|---|
| 3803 | 1571 | 1539 | 1337 | 1202 | 364 | 311 | 213 | 39 | 10380 | 1332 |

The cores stay busy through the spec phase (the sum over eight is 1298 s against 1332 s), so the
order of the rows no longer leaves a tail; what is left is work. A pa run takes 55 to 65 s alone
and 75 to 110 s with eight sharing the cores; the 40 mismatch seeds of h2_mismatch and
lp_h2_mismatch alone take about 3100 core-seconds. The faults phase is bounded by switch_length,
whose model bench makes eight runs two at a time (about 235 s), and return_bias_enable's two
sleep runs (about 200 s).

The 12 minutes asked for are missed by more than twice. Reaching them would take the cost of the
run set down to about a third. What is left to do so is the looser step control (rejected above,
for the lower setting's PAE and H2), fewer corners or seeds (fixed by the rows), or a smaller
extracted netlist: swcore extracts as 144 devices and outsw as 45, one per finger, against 20
and 6 instances in their schematics, and the extracted core alone roughly doubles a pa run (55 s
with the swcore schematic against 101 s extracted, ngspice on the 70 ns tt deck, three runs side
by side).

### Release 1


`.ci/run` on a fresh clone of 72e3d7b with a copy of the lock beside it, an empty HOME and
CI=true, exit 0:

| Cores | Time | hunt_switch spec | hunt_switch faults |
|---|---|---|---|
| 8 | 12 min 56 s | 651 s | 70 s |
| 2 (`taskset -c 0,1`) | 30 min 34 s | 1650 s | 133 s |

The time on 8 cores misses the 10 minutes aimed at. The 24 pa runs (20 mismatch seeds and four
corners, about 80 s each) and the wake, rfgap and sleep runs at four corners (about 90 to 180 s
each) take most of it; none of them can be shortened by the step alone.
