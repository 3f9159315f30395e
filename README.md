# hunt-switch

hunt-switch is a 2.44 GHz class-E/F2 switched-mode power amplifier IP on SKY130 for the
transmitter of a wearable health-patch radio. It delivers +10 dBm into 50 ohm from one 1.62 to
1.98 V supply and wakes within 200 ns of EN between duty-cycled bursts. A second, lower power
setting, selected by LP, delivers 4 to 7 dBm at typical for short links. Every block is a
hand-written SPICE subcircuit of kit devices, sized from gm/ID, switch and delay tables that the
project generates from the kit's models.

```
RFIN ─► inbuf ─► predrv ═► swcore ═► balun ═► outsw ─► RFOUT (50 ohm)
          ▲        ▲         ▲                  ▲
          └────────┴─────────┴────── enbias ────┘
                                        ▲
                                      EN, LP
```

| Port | Function |
|---|---|
| RFIN | carrier input |
| EN | enable, high for operation |
| LP | power setting, 1.8 V CMOS: low for the high setting, high for the lower setting; static within a burst and ignored in power-down |
| RFOUT | output into 50 ohm, AC-coupled |
| VDD | supply, 1.62 to 1.98 V, from a low-impedance source at the pin, which is the balun's centre tap |
| VSS | ground |

The self-biased inverter `inbuf` squares the carrier, `predrv` splits it into two complementary
rails and tapers them up, and `swcore` drives a pseudo-differential nfet_g5v0d10v5 switch pair
through MIM coupling capacitors (P/N into swcore, DP/DN out of it). Each drain carries a shunt
MIM stack. The balun is drawn on the kit's copper RDL with its center tap on VDD: its common-mode
inductance resonates with the drain capacitance near 2 f0, so the second harmonic sees an open
circuit (the class-E/F2 termination), and its differential load sets the switching waveform at
f0. `outsw` returns the secondary's cold end (RET) to VSS through a 1600 um nfet_g5v0d10v5 and
AC-couples RFOUT through a 10 pF DC block. `enbias` gates the supplies, forms the setting signals
SEGA, SEGB and LPA from EN and LP, and biases the switch gates (VBG) from a threshold replica.

In the lower setting each half of swcore runs only its active segment (11 of its 36 fingers),
the switched segment's gates are clamped to VSS, and predrv stops its share of the last rail
stage and the output inverters. The return switch in outsw opens, so its drain capacitance sits
in series with the secondary and raises the load that each drain sees, which lowers the output
power where turning off switch fingers alone would not. A second bias replica joins in enbias and
lowers the switch gate bias. LP may change while EN is high and the carrier is applied, and the
`change` bench checks both directions.

The IP has no clocked logic. EN acts through transistor-level inverters in `enbias`, so there is
no RTL, no logic bench and no digital flow.

## Results

`signoff run signoff/hunt_switch.toml` runs every bench with the blocks as transistors: swcore and
outsw are their drawn layouts' C-only extractions, inbuf, predrv and enbias are schematics, and
the balun is the netlist that `hunt_switch/balun_netlist.py` generates from its drawn geometry.
signoff's own table words each row "on the schematic", and the Source column below gives the
netlists that each row's bench holds. The rows named lp_ and model_pout_lp are judged in the
lower setting, their benches taking `lp=1` (LP high), and the lp_change rows toggle LP both ways.
The tables below are written by `python3 -m hunt_switch.datasheet --readme` from the reports in
`build/signoff/`, and are rewritten by the same command after every `signoff run`. The tables
here come from the reports of `.ci/run` on a fresh clone of 4419e96 (exit 0, 26 min 30 s on 8
cores; doc/transient-step.md, "CI time").

<!-- results: written by python3 -m hunt_switch.datasheet --readme -->

From `signoff run signoff/hunt_switch.toml`, which ended SIGNOFF OPEN. The worst figure over the row's corners is given with its corner, and a row without a limit by its range. Rows of the lower setting were run with LP high.

| Row | Parameter | Setting | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|---|---|
| pout_tt | Output power into 50 ohm at 1.80 V, typical | high | at least 10 dBm | 12.50 dBm | tt | extracted swcore and outsw, other blocks schematic | met |
| pout | Output power into 50 ohm, every corner | high | at least 8 dBm | 9.813 dBm | slow_hot | extracted swcore and outsw, other blocks schematic | met |
| pae | PAE over all supply power, worst corner | high | at least 25 % | 26.84 % | slow_hot | extracted swcore and outsw, other blocks schematic | met |
| pae_tt_stretch | PAE at typical (stretch) | high | at least 35 % | 35.57 % | tt | extracted swcore and outsw, other blocks schematic | met (stretch) |
| h2 | Second harmonic at the 50 ohm port, every corner | high | at most -25 dBc | -27.30 dBc | fast_hot | extracted swcore and outsw, other blocks schematic | met |
| h2_mismatch | Second harmonic under fixed-seed mismatch, typical | high | at most -25 dBc | -27.23 dBc | tt sample 7 | extracted swcore and outsw, other blocks schematic | met |
| h2_stretch | Second harmonic, every corner (stretch) | high | at most -35 dBc | -27.30 dBc | fast_hot | extracted swcore and outsw, other blocks schematic | missed (stretch) |
| wake | EN to within 1 dB of final output power, RF applied | high | at most 200 ns | 47.54 ns | slow_cold | extracted swcore and outsw, other blocks schematic | met |
| pd_current | Supply current in power-down (the specification's corner is fast at 85 C) | high | at most 2 uA | 0.1126 uA | fast_hot | extracted swcore and outsw, other blocks schematic | met |
| pdc | Total supply power, RF applied, typical | high | at most 60 mW | 49.95 mW | tt | extracted swcore and outsw, other blocks schematic | met |
| idle_tone | Largest output tone with RF removed and EN high | high | at most -30 dBm | -110.0 dBm | tt | extracted swcore and outsw, other blocks schematic | met |
| idle_current | Supply current with RF removed and EN high (reported) | high | none | 14.58 to 30.58 mA | least at slow_hot, greatest at fast_hot | extracted swcore and outsw, other blocks schematic | measured, no limit (stretch) |
| cm_peak | Common-mode impedance peak at the drains, within 10% of 2f0 = 4.88 GHz | high | 4.39 to 5.37 GHz | 4.692 GHz | slow_hot | extracted swcore, other blocks schematic | met |
| loop_pm | Phase margin of the input buffer's resistive-feedback loop | high | at least 45 deg | 79.99 deg | slow_cold | schematic | met |
| startup | Input buffer self-bias settled after EN, RF removed, within the wake-up time | high | at most 200 ns | 15.15 ns | slow_hot | schematic | met |
| model_pout | Model output power against the extracted transistors, magnitude, typical | high | at most 0.5 dB | 0.2554 dB | tt | model | met |
| lp_change | LP changed with EN high and RF on, to within 1 dB of the new setting's final output power, the slower direction | LP toggled | at most 200 ns | 36.89 ns | slow_cold | extracted swcore and outsw, other blocks schematic | met |
| lp_change_mim | Largest voltage across any MIM capacitor while LP changes both ways | LP toggled | at most 5 V | 3.625 V | fast_hot | extracted swcore and outsw, other blocks schematic | met |
| lp_change_gate_max | Highest switch gate voltage while LP changes both ways | LP toggled | at most 5.5 V | 2.534 V | fast_hot | extracted swcore and outsw, other blocks schematic | met |
| lp_change_gate_min | Lowest switch gate voltage while LP changes both ways | LP toggled | at least -5.5 V | -0.09881 V | slow_cold | extracted swcore and outsw, other blocks schematic | met |
| mim_stress_rfgap | Largest voltage across any MIM capacitor when the carrier returns after a 100 ns gap with EN high | high | at most 5 V | 3.613 V | fast_hot | extracted swcore and outsw, other blocks schematic | met |
| rfgap_recovery | Carrier back after a 100 ns gap with EN high, to within 1 dB of final output power | high | at most 200 ns | 7.377 ns | slow_cold | extracted swcore and outsw, other blocks schematic | met |
| mim_stress_sleep | Largest voltage across any MIM capacitor from EN falling with the carrier applied to 120 ns later | high | at most 5 V | 3.696 V | fast_hot | extracted swcore and outsw, other blocks schematic | met |
| sleep_current | Supply current 100 ns after EN falls with the carrier applied, averaged over ten cycles | high | at most 2 uA | 0.03697 uA | slow_hot | extracted swcore and outsw, other blocks schematic | met |
| lp_wake | EN to within 1 dB of final output power with LP high, RF applied | lower, LP high | at most 200 ns | 27.46 ns | slow_cold | extracted swcore and outsw, other blocks schematic | met |
| lp_mim_stress_wake | Largest voltage across any MIM capacitor from EN to settled operation with LP high | lower, LP high | at most 5 V | 3.178 V | fast_hot | extracted swcore and outsw, other blocks schematic | met |
| lp_sleep_current | Supply current 100 ns after EN falls with LP high and the carrier applied | lower, LP high | at most 2 uA | 0.1596 uA | fast_hot | extracted swcore and outsw, other blocks schematic | met |
| lp_mim_stress_sleep | Largest voltage across any MIM capacitor from EN falling with LP high to 120 ns later | lower, LP high | at most 5 V | 3.219 V | fast_hot | extracted swcore and outsw, other blocks schematic | met |
| lp_idle_tone | Largest output tone with RF removed, EN high and LP high | lower, LP high | at most -30 dBm | -66.88 dBm | fast_hot | extracted swcore and outsw, other blocks schematic | met |
| lp_idle_current | Supply current with RF removed, EN high and LP high (reported) | lower, LP high | none | 3.843 to 8.462 mA | least at slow_hot, greatest at fast_hot | extracted swcore and outsw, other blocks schematic | measured, no limit (stretch) |
| lp_pd | Supply current in power-down with LP high | lower, LP high | at most 2 uA | 0.1127 uA | fast_hot | extracted swcore and outsw, other blocks schematic | met |
| mim_stress_pa | Largest voltage across any MIM capacitor, carrier applied | high | at most 5 V | 3.611 V | fast_hot | extracted swcore and outsw, other blocks schematic | met |
| mim_stress_wake | Largest voltage across any MIM capacitor from EN to settled operation | high | at most 5 V | 3.645 V | fast_hot | extracted swcore and outsw, other blocks schematic | met |
| switch_ron | Switch on-resistance at the top of the gate swing, from the model's switch and driver runs | high | at most 25 ohm | 16.24 ohm | tt | model | met |
| balun_il | Insertion loss of the drawn balun at f0, differential drive into 50 ohm, on the netlist generated from its geometry | high | at most 0.7 dB | 0.5911 dB | slow_hot | schematic: the generated netlist | met |
| cm_centre | Common-mode impedance peak at the drains with the drawn balun, within 5% of 2 f0 = 4.88 GHz | high | 4.636 to 5.124 GHz | 4.782 GHz | tt | extracted swcore, other blocks schematic | met |
| h3_stretch | Third harmonic at the 50 ohm port against the fundamental | high | at most -30 dBc | -34.35 dBc | fast_hot | extracted swcore and outsw, other blocks schematic | met (stretch) |
| lp_pout_tt | Output power into 50 ohm in the lower setting at 1.80 V, typical | lower, LP high | 4 to 7 dBm | 6.864 dBm | tt | extracted swcore and outsw, other blocks schematic | met |
| lp_pout | Output power into 50 ohm in the lower setting, every corner | lower, LP high | 2.5 to 8.5 dBm | 3.352 dBm | slow_hot | extracted swcore and outsw, other blocks schematic | met |
| lp_pdc | Total supply power in the lower setting, RF applied, typical | lower, LP high | at most 16 mW | 17.15 mW | tt | extracted swcore and outsw, other blocks schematic | unmet, pending (missed) |
| lp_pae_tt | PAE over all supply power in the lower setting, typical | lower, LP high | at least 25 % | 28.14 % | tt | extracted swcore and outsw, other blocks schematic | met |
| lp_pae | PAE over all supply power in the lower setting, every corner | lower, LP high | at least 18 % | 17.28 % | slow_hot | extracted swcore and outsw, other blocks schematic | unmet, pending (missed) |
| lp_h2 | Second harmonic at the 50 ohm port in the lower setting, every corner | lower, LP high | at most -25 dBc | -26.95 dBc | fast_hot | extracted swcore and outsw, other blocks schematic | met |
| lp_mim_stress_pa | Largest voltage across any MIM capacitor in the lower setting, carrier applied | lower, LP high | at most 5 V | 3.201 V | fast_hot | extracted swcore and outsw, other blocks schematic | met |
| lp_h2_mismatch | Second harmonic in the lower setting under fixed-seed mismatch, typical | lower, LP high | at most -25 dBc | -32.76 dBc | tt sample 2 | extracted swcore and outsw, other blocks schematic | met |
| model_pout_lp | Model output power in the lower setting against the transistors, typical | lower, LP high | -0.5 to 0.5 dB | 0.3300 dB | tt | model | met |

Rows that stand in `signoff/pending`, with the reason given there:

- lp_pdc: out of reach after three attempts: the lower setting draws 17.1 mW at tt against 16 mW (pa with LP high, extracted swcore and outsw, signoff sim at tt); the best attempt drew 15.34 mW on the schematic with a 0.28 active segment and predrv stage 3 split, where PAE at slow_hot fell to 17.9% and the split cost the high setting 0.5 points at slow_hot; the attempts and their figures are in doc/failures/lp-supply-power.md
- lp_pae: out of reach after three attempts: PAE in the lower setting is 17.3% at slow_hot against 18% (pa with LP high, extracted swcore and outsw, signoff sim at slow_hot; 28.1% at tt); the best attempt reached 19.0% at slow_hot on the schematic with predrv stage 3 split, 15.9% once swcore was extracted; every step that raises it raises the supply power at tt (row lp_pdc); doc/failures/lp-supply-power.md

From `signoff run signoff/swcore.toml`, which ended SIGNOFF PASS. The worst figure over the row's corners is given with its corner, and a row without a limit by its range.

| Row | Parameter | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|---|
| core_cm_peak | Common-mode impedance peak at the drains of the extracted core, with the lumped balun as the load | 4.39 to 5.37 GHz | 4.692 GHz | slow_hot | extracted swcore, other blocks schematic | met |

From `signoff run signoff/outsw.toml`, which ended SIGNOFF PASS. The worst figure over the row's corners is given with its corner, and a row without a limit by its range.

| Row | Parameter | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|---|
| ron | Return switch on, RET to VSS, SEGA at VDD and SEGB low (high setting) | at most 4 ohm | 3.628 ohm | slow_hot | extracted | met |
| coff | RET to VSS at f0 with the return switch off, SEGA low and SEGB at VDD (lower setting) | 0.55 to 0.95 pF | 0.8819 pF | slow_hot | extracted | met |

<!-- end of results -->

The MIM, RF-gap, sleep, balun, H3, switch on-resistance and lower-setting rows are the project's
own, in `signoff/hunt_switch.toml`. The drawn core (`signoff run signoff/swcore.toml`) and the
drawn output switch (`signoff run signoff/outsw.toml`) are signed off on their own
configurations, with DRC, LVS and extraction, and their figures stand in the tables above. The
core's wiring resistance, which the C-only extraction leaves out, is estimated by `make budget`
from the squares of the drawn layout.

The balun is a three-turn center-tapped RDL primary with its one-turn secondary between the outer
two turns, 800 um across (`doc/balun.md`, picture `doc/balun.png`). Its secondary's cold end is
RET, returned to VSS by outsw. The impedance that it presents to each drain and its insertion loss
at every corner are in the datasheet (balun bench, generated netlist), and row balun_il holds the
loss. `signoff run signoff/balun.toml` holds its DRC, clean
in Magic and KLayout, and ends SIGNOFF OPEN: signoff's LVS refuses the ideal inductors of a coil
and its extraction cannot see the windings, so those two items stand in `signoff/pending` with
'tool:' reasons, and the project's own check of the drawn windings stands in for them. The copper
RDL is a process requirement of the IP.

`signoff/pending` also holds the rows of `signoff/hunt_switch.toml` that are listed under its
table above, and two items of the project's own. The switching point: the switch turns
on with 1.10 V on its drain at tt, and no knob at hand reaches zero-voltage switching without
costing PAE (`make zvs-scan`, `doc/switching-point.md`). The measured-spiral test of the
inductance code: no published measured spiral could be read here, so the code is checked against
exact bar formulas and the current-sheet and modified-Wheeler expressions alone.

The Python model in `model/` (`make model CORNER=...`) fits R_on and C_S of the extracted core,
the drive chain's energy per cycle and gate waveforms, and the balun with the output switch as a
scikit-rf network, all from its own runs at the corner, then solves both drains against the balun
at every harmonic. It does so for each setting, with the lower setting's runs at LP high, and is
held to the transistors by rows model_pout and model_pout_lp at tt. It takes the drawn balun's
two drain ports as they are, since they are not mirror images.

Output power and PAE against supply in both settings at tt are recorded in `doc/supply.md` with
its plot `doc/plots/supply.png`, from pa runs on extracted swcore and outsw with the other blocks
as schematics.

The datasheet, `doc/datasheet.md`, collects every figure with its source and run, the lower
setting's change bench and the model's curves in both settings.

![swcore layout](doc/swcore.png)

![balun layout](doc/balun.png)

## Set-up and use

Two commands do all the set-up on a fresh machine, each installing the Python packages it needs:

```
make bench            # pa bench at CORNER=tt: output power, PAE, H2 and supply current
make bench LP=1       # the same in the lower setting
make check            # the tests and signoff run on every configuration in signoff/, side by side
```

On a fresh clone the tests are run through `make check`, because one of them reads the extracted
core (`build/extracted/swcore.spice`), which `make check` builds first.

Other targets take `CORNER=tt|slow_cold|slow_hot|fast_hot`: `make wake`, `make rfgap` (carrier
off for 100 ns with EN high, then back), `make idle`, `make pd`, `make cm`, `make loop`,
`make startup` and `make balun` run one bench at one corner (in the high setting, since the
benches take `lp=0` unless `signoff sim ... --at lp=1` is given), `make tables` writes the
device and delay tables to `build/tables`, and `make budget` prints the efficiency and power budget
at tt and slow_hot from the tables and the extracted core, or at CORNER when it is given. An
unknown corner stops with an error before anything is built.
`make layout` draws swcore into `build/gds/swcore.gds` (`layout/swcore.py`, gdstk, sizes read
from `cells/swcore.spice`), outsw into `build/gds/outsw.gds` (`layout/outsw.py`, from
`cells/outsw.spice`) and the balun into `build/gds/balun.gds` (`layout/balun.py`, from
`hunt_switch/balun_geometry.py`), `make plot` renders swcore and the balun to `doc/swcore.png` and
`doc/balun.png`, `make balun-netlist` writes `cells/balun.spice` from the balun's geometry
(`python3 -m hunt_switch.inductance` prints its inductance matrix, resistance and capacitance,
and `python3 -m hunt_switch.balun_budget` its loss and capacitance budgets), and `make pex` runs
`signoff run signoff/swcore.toml` (Magic DRC and extraction, netgen LVS, the core's cm bench)
and then pa, wake and cm on the extracted core at CORNER. `make model` runs the model bench at
CORNER (its own switch, driver, balun and pa runs in both settings) and prints the model's table
for both settings: fitted parameters with their runs, output power, drain efficiency, PAE and
output phase against supply and against gate drive in the high setting, and the lower setting's
parameters and figures against its own pa run at LP high. `make datasheet` writes
`doc/datasheet.md` and its plots in `doc/plots/` from the reports of `signoff run` on
`signoff/hunt_switch.toml`, `signoff/swcore.toml` and `signoff/outsw.toml` and the model records
of the four corners, and makes whichever of those is missing first.
`python3 -m hunt_switch.datasheet --readme` rewrites the results tables of this file from the
same reports.

Three runs are kept outside CI and record their results in `doc/`: `make crossings` runs the
shortest bench of each block at the crossing corners of `benches/crossings.toml`
(`doc/crossings.md`), `make seeds` runs pa with its 20 mismatch seeds at slow_cold
(`doc/mismatch-slow-cold.md`), and `python3 -m hunt_switch.sweeps supply --jobs 3` runs pa at tt
at five supplies from 1.62 to 1.98 V in both settings (`doc/supply.md`, `doc/plots/supply.png`).
The first two take `JOBS=N` for the number of runs at once.
`make zvs-scan CORNER=tt` scans the model's drain voltage at switch turn-on against shunt
capacitance, gate bias and the balun's tuning MIM on the runs of `make model`
(`doc/switching-point.md`).

Every Python package that the project imports (numpy, scipy, scikit-rf, matplotlib, gdstk, pytest
and pillow for the plots) is served by the package registry, so none stands in for another.

The project needs ngspice, the sky130A kit under `$PDK_ROOT` and `signoff`, the project's
sign-off command, which judges the benches against the locked limits in
`signoff/hunt_switch.limits.toml`. There are four configurations: `signoff/hunt_switch.toml`
(the IP, every bench in both settings), `signoff/swcore.toml` (the drawn core),
`signoff/outsw.toml` (the drawn output switch, on and off) and `signoff/balun.toml` (the drawn
balun's DRC). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block (inbuf, predrv, swcore, balun, outsw, enbias), and the top `hunt_switch.spice` |
| benches | ngspice decks, one a bench, each taking `lp` for the setting |
| hunt_switch | tables, budget, class-E/F2 waveform solve, bench measurements, the datasheet and README writer, the sweeps kept outside CI (crossings, seeds, supply), and the balun's geometry, inductance code, netlist writer and budgets |
| model | the model: block runs, balun network, switch and driver fits, drain solve, and its bench |
| signoff | the configurations of the IP, swcore, outsw and the balun, the locked limits and the pending list |
| layout | the gdstk scripts that draw swcore, outsw and the balun, and their plot |
| tests | tests of the Python code, and planted faults |
| doc | datasheet and its plots (generated), design review table, balun note, notes on design failures (the lower setting's under `lp-`), crossing, mismatch, supply, switching-point and transient-step records, layout pictures |
