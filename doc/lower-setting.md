# Lower setting

hunt-switch has a second, lower output power setting, selected by the top-cell port LP. Each
half of the switch is split into an active segment (55 um, 11 of 36 fingers) and a switched
segment (125 um). The last drivers, the coupling MIMs, predrv's last rail stage and its output
inverters are split the same way. With LP high the switched segment's gate is clamped to VSS and
its drivers stop, while its Cout stays on the drain. The shunt MIMs stay connected in both
settings, so the drain's shunt capacitance and the common-mode 2f0 termination do not change.

The load is changed as well. outsw holds a 1600 um return switch from the balun secondary's cold
end to VSS. It is on in the high setting. In the lower setting it is off, its drain capacitance
sits in series with the secondary, and RET is held at VDD through 20 kohm. RFOUT has a 10 pF DC
block.

| LP | Switch | Return switch | Drain impedance at f0 (series) | Parallel resistance |
|---|---|---|---|---|
| low | both segments, 180 um | on | 76 + 102j ohm | 213 ohm |
| high | active segment, 55 um | off | 123 + 197j ohm | 439 ohm |

The drain impedances are the model's balun runs at tt (`balun` and `balun_lp`, see Runs). With
no output switch at all the drain sees 65 + 103j ohm (229 ohm in parallel).

## How the model covers the lower setting

The model bench runs every block of the lower setting on its own, beside those of the high
setting, and solves the drain against them:

- `switch_lp`: the switch run with the active segment's gate swept and the switched segment's
  gate held at VSS, so the channel is the active segment's and the drain capacitance keeps the
  switched segment's Cout.
- `driver_lp_VDD`: the drive chain at LP high, at the corner's supply. The gate waveform and the
  drive energy are those of the active segment's drivers.
- `balun_lp`: the balun with outsw, the return switch off and RET biased at VDD, so that its
  drain capacitance is in series with the secondary. The high setting's `balun` run has the
  return switch on, so both settings include its on-resistance and the DC block.
- `pa_lp`: the transistor pa deck at LP high, against which `pout_lp_err_db` (model less
  transistors, dB) is printed.

The saturation margin is the active segment's channel current at the top of its gate swing with
the drain at VDD, from `switch_lp`, over the peak switch current of the solved cycle.

## Runs

| Figures | Command | Netlist |
|---|---|---|
| Model, both settings | `make model CORNER=tt` and `make model CORNER=slow_hot`, which run `signoff sim signoff/hunt_switch.toml model --corner CORNER --samples 0 --out build/model/CORNER` | swcore and outsw extracted, the other cells schematic |
| Candidates | `python3 -m model.candidates --corner tt` and `--corner slow_hot`, on the runs of `make model` and the corner tables of `make tables` | As above |
| Transistors | `signoff sim signoff/hunt_switch.toml pa --corner tt,slow_hot --samples 0 --at lp=0,1 -j 2` | As above |

The return switch is one 1600 um device in its schematic, for which the kit has no bin, so
every run here takes swcore and outsw extracted and none runs with `--schematic`.

These runs were made before 4419e96, while the pa bench ran 70 ns from the trapezoid's low level. The
bench now starts from the carrier's mean and runs 40 ns (4419e96); at tt and slow_hot its
figures moved by at most 0.005 dB of output power and 0.05 point of PAE in either setting
(doc/transient-step.md, "Carrier start and run lengths"). The model and candidate runs were not
repeated on the new bench.

## Model against the transistors

The model error is the one that the model bench prints against its own pa runs
(`pout_error_signed_db` and `pout_lp_err_db`), which read the same as the signoff sim pa runs
below at both corners.

| Setting | Corner | Model, dBm | Model error, dB | Model PAE, % | Transistors, dBm | Transistors PAE, % |
|---|---|---|---|---|---|---|
| high | tt | 12.76 | +0.25 | 38.5 | 12.51 | 35.5 |
| high | slow_hot | 10.12 | +0.31 | 29.3 | 9.81 | 26.8 |
| lower | tt | 7.19 | +0.33 | 30.0 | 6.87 | 28.1 |
| lower | slow_hot | 3.51 | +0.17 | 17.9 | 3.35 | 17.3 |

In the lower setting the model draws 17.37 mW at tt and 12.35 mW at slow_hot, against 17.15 mW
and 12.33 mW from signoff sim.

## Candidates

Every candidate below is from the model (the candidates command of Runs), each at the corner
named over its table. The lower setting's figures are at the corner's supply. The high setting's
cost of every added switch is taken against the model's high setting with no output switch and
the shunt MIMs fixed.

- A, as built: segmented stage with the switched return.
- B: segmented stage with no load change. Both settings use the bare balun run (the secondary's
  cold end on VSS, no DC block).
- C13 and C25: segmented stage with the shunt MIM stack disconnected in the lower setting by a
  g5v0d10v5 switch from the stack's bottom to VSS, its gate at VDD when on. It is sized at tt for
  13 ohm (308 um) or 25 ohm (160 um), which gives 20 and 38 ohm at slow_hot. Its drain
  capacitance with the gate at VSS (121 fF and 63 fF at tt) is from the kit's switch table. The
  stack and switch are a linear branch on each drain. C13L and C25L add A's load change.
- D: no return switch, and a series capacitor between the secondary and RFOUT, bypassed by a
  g5v0d10v5 switch in the high setting. The capacitor equals the return switch's drain
  capacitance (630 fF at tt), so the lower setting's transformation is A's. The switch is sized
  at tt for 1.5 ohm with its gate at VDD (2672 um) and is modelled with its gate biased through a
  large resistor, so each terminal carries only its drain capacitance (1.05 pF at tt).
- E: drive back-off on the whole 180 um switch with no load change. The high setting's gate
  waveform is scaled about its mean, as a smaller coupling MIM would give, and the drive energy
  is scaled by the same factor. The factor is chosen so that the output power equals A's at the
  same corner (0.34 at tt, 0.31 at slow_hot). The segmented drivers without a load change (B)
  are close to this, with a switch that keeps its full gate swing.

The drain at turn-on is read where a gate rises through the switch's threshold (linear
extrapolation of the switch run's channel conductance). In E the gate never falls below it. The
largest MIM voltage takes the upper shunt MIM, the coupling MIMs of the driver run, the DC block
(VDD across it in the lower setting) and D's series capacitor. The upper shunt MIM's share of
the drain is read from the model bench's pa runs: 0.69 in the high setting and 0.74 in the lower
at tt, 0.73 and 0.81 at slow_hot.

### tt (1.80 V, 27 C)

| Lower setting | A | B | C13 | C13L | C25 | C25L | D | E |
|---|---|---|---|---|---|---|---|---|
| Output power, dBm | 7.19 | 5.27 | 4.07 | 6.51 | 3.84 | 6.21 | -4.98 | 7.19 |
| Drain efficiency, % | 48.6 | 25.8 | 19.6 | 41.8 | 18.4 | 38.5 | 2.3 | 12.9 |
| PAE, % | 30.0 | 17.0 | 12.8 | 25.7 | 12.1 | 23.8 | 1.4 | 11.3 |
| Total supply power, mW | 17.37 | 19.64 | 19.64 | 17.30 | 19.73 | 17.43 | 20.19 | 45.88 |
| Drivers' share, % | 38.0 | 33.6 | 33.6 | 38.1 | 33.4 | 37.8 | 32.6 | 11.6 |
| Saturation margin | 1.23 | 1.02 | 0.96 | 1.07 | 0.96 | 1.03 | 1.02 | 1.03 |
| Drain at turn-on, V | 2.64 | 1.48 | 1.93 | 1.94 | 1.88 | 1.93 | 2.16 | never off |
| Peak drain, V | 3.58 | 3.13 | 2.65 | 3.52 | 2.57 | 3.41 | 2.59 | 3.23 |
| Largest MIM voltage, V | 2.66 | 2.33 | 1.62 | 1.91 | 1.50 | 1.89 | 1.93 | 2.40 |
| High setting output power, dB | -0.07 | 0 | -0.08 | -0.15 | -0.16 | -0.22 | -1.54 | 0 |
| High setting PAE, points | -0.5 | 0 | -1.0 | -1.5 | -1.9 | -2.4 | -18.0 | 0 |

The high setting with no added switch gives 12.83 dBm and 39.0% PAE.

### slow_hot (ss, 1.62 V, 85 C, passives high)

| Lower setting | A | B | C13 | C13L | C25 | C25L | D | E |
|---|---|---|---|---|---|---|---|---|
| Output power, dBm | 3.51 | 2.11 | 0.88 | 3.86 | 0.62 | 3.74 | -9.09 | 3.51 |
| Drain efficiency, % | 31.2 | 20.5 | 15.4 | 34.6 | 14.4 | 33.3 | 1.5 | 9.4 |
| PAE, % | 17.9 | 12.2 | 9.1 | 19.7 | 8.5 | 19.1 | 0.7 | 8.0 |
| Total supply power, mW | 12.35 | 13.07 | 13.10 | 12.18 | 13.15 | 12.24 | 13.40 | 27.69 |
| Drivers' share, % | 41.6 | 39.3 | 39.2 | 42.2 | 39.1 | 42.0 | 38.4 | 14.1 |
| Saturation margin | 1.18 | 1.00 | 0.94 | 1.08 | 0.93 | 1.04 | 0.97 | 0.97 |
| Drain at turn-on, V | 2.43 | 1.51 | 1.83 | 2.16 | 1.79 | 2.07 | 1.70 | never off |
| Peak drain, V | 2.52 | 2.49 | 2.21 | 2.60 | 2.14 | 2.60 | 2.05 | 2.46 |
| Largest MIM voltage, V | 2.03 | 2.01 | 1.51 | 1.68 | 1.42 | 1.68 | 1.65 | 1.98 |
| High setting output power, dB | -0.25 | 0 | -0.21 | -0.45 | -0.38 | -0.62 | -2.99 | 0 |
| High setting PAE, points | -1.6 | 0 | -1.6 | -3.0 | -2.9 | -4.2 | -17.7 | 0 |

The high setting with no added switch gives 10.37 dBm and 30.8% PAE.

## Result

The model shows A, the built candidate, as the best. Its load change lets the 55 um segment work
into about 440 ohm, so the lower setting keeps 48.6% drain efficiency and 30.0% PAE at tt, where
every candidate without the load change (B, C13, C25, E) reaches at most 25.8% drain efficiency
and 17.0% PAE. Its return switch costs the high setting the least of any load change, 0.07 dB and 0.5
points at tt and 0.25 dB and 1.6 points at slow_hot, and its saturation margin (1.23 at tt, 1.18
at slow_hot) is the largest. Taking the shunt MIM off as well (C13L, C25L) raises the lower
setting at slow_hot by 0.35 dB and 1.8 points at most, but loses 4.3 to 6.2 points of PAE at tt
and costs the high setting two to three times as much as A. D's bypass switch puts 1.05 pF on
each of its terminals, which detunes both settings. Drive back-off (E) holds the whole switch in
its saturation region and draws 45.9 mW at tt for the same output power as A.

Note that A's drain is at 2.64 V at turn-on in the lower setting at tt (2.84 V from signoff sim
at tt with LP high), so the shunt capacitance is partly discharged through the channel. The
lower setting's load is not the zero-voltage-switching load of the shunt capacitance that the
high setting keeps.
