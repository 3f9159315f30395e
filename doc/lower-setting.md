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
| Model, both settings | `python3 -m model.bench` with the signoff environment of the `model` bench at tt (1.80 V, 27 C) and slow_hot (ss, 1.62 V, 85 C, passives high), run folders `build/lp-model/tt` and `build/lp-model/slow_hot` | Cells of the pa bench below |
| Candidates | `python3 -m model.candidates --corner tt --runs build/lp-model/tt`, and the same at slow_hot | As above, plus the corner tables of `make tables` |
| Transistors | `signoff sim signoff/hunt_switch.toml pa --corner tt,slow_hot --samples 0 --at lp=0,1 -j 2` | swcore and outsw extracted, the other cells schematic |

The model bench was run by hand because its netlist does not hold outsw yet, so `make model`
stops at the balun and pa runs. The return switch (1600 um in one device) also has no kit bin as
a schematic, so every run here takes swcore and outsw extracted.

## Model against the transistors

The error is the one that the model bench prints, against its own pa run of the same setting
(`pout_error_signed_db` and `pout_lp_err_db`). The transistor columns are from the signoff sim
command of Runs, at the corner of the row.

| Setting | Corner | Model, dBm | Model error, dB | Model PAE, % | Transistors, dBm | Transistors PAE, % |
|---|---|---|---|---|---|---|
| high | tt | 12.65 | +0.16 | 38.0 | 12.51 | 35.5 |
| high | slow_hot | 9.94 | +0.17 | 28.7 | 9.81 | 26.8 |
| lower | tt | 6.98 | +0.29 | 29.4 | 6.87 | 28.1 |
| lower | slow_hot | 3.43 | +0.14 | 18.0 | 3.35 | 17.3 |

In the lower setting the model draws 16.88 mW at tt and 12.09 mW at slow_hot, against 17.15 mW
and 12.33 mW from signoff sim. Note that the model bench's own pa run at LP high reads 0.17 dB
less than signoff sim at tt on the same cells, with VBP settled 18 mV higher. The cause has not
been found, and against signoff sim the lower setting's error at tt is +0.11 dB.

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
  same corner (0.33 at tt, 0.31 at slow_hot). The segmented drivers without a load change (B)
  are close to this, with a switch that keeps its full gate swing.

The drain at turn-on is read where a gate rises through the switch's threshold (linear
extrapolation of the switch run's channel conductance). In E the gate never falls below it. The
largest MIM voltage takes the upper shunt MIM, the coupling MIMs of the driver run, the DC block
(VDD across it in the lower setting) and D's series capacitor. The upper shunt MIM's share of
the drain is read from the model bench's pa runs: 0.69 in the high setting and 0.75 in the lower
at tt, 0.73 and 0.81 at slow_hot.

### tt (1.80 V, 27 C)

| Lower setting | A | B | C13 | C13L | C25 | C25L | D | E |
|---|---|---|---|---|---|---|---|---|
| Output power, dBm | 6.98 | 5.24 | 4.06 | 6.35 | 3.90 | 6.08 | -4.92 | 6.98 |
| Drain efficiency, % | 48.6 | 26.4 | 20.2 | 42.3 | 19.2 | 39.2 | 2.4 | 12.3 |
| PAE, % | 29.4 | 17.2 | 13.1 | 25.5 | 12.5 | 23.7 | 1.5 | 10.8 |
| Total supply power, mW | 16.88 | 19.27 | 19.24 | 16.80 | 19.41 | 16.93 | 19.90 | 45.80 |
| Drivers' share, % | 39.1 | 34.3 | 34.3 | 39.3 | 34.0 | 39.0 | 33.2 | 11.5 |
| Saturation margin | 1.27 | 1.04 | 0.97 | 1.09 | 0.96 | 1.05 | 1.06 | 1.04 |
| Drain at turn-on, V | 2.59 | 1.55 | 2.07 | 2.02 | 1.97 | 2.00 | 2.30 | never off |
| Peak drain, V | 3.44 | 3.25 | 2.70 | 3.42 | 2.59 | 3.33 | 2.84 | 3.17 |
| Largest MIM voltage, V | 2.59 | 2.45 | 1.65 | 1.90 | 1.53 | 1.88 | 2.14 | 2.38 |
| High setting output power, dB | -0.10 | 0 | -0.10 | -0.19 | -0.18 | -0.27 | -1.76 | 0 |
| High setting PAE, points | -0.6 | 0 | -1.0 | -1.6 | -1.9 | -2.4 | -18.2 | 0 |

The high setting with no added switch gives 12.74 dBm and 38.6% PAE.

### slow_hot (ss, 1.62 V, 85 C, passives high)

| Lower setting | A | B | C13 | C13L | C25 | C25L | D | E |
|---|---|---|---|---|---|---|---|---|
| Output power, dBm | 3.43 | 2.17 | 0.94 | 3.81 | 0.73 | 3.72 | -8.97 | 3.43 |
| Drain efficiency, % | 31.6 | 21.2 | 15.9 | 35.3 | 15.0 | 34.2 | 1.6 | 9.3 |
| PAE, % | 18.0 | 12.5 | 9.4 | 19.9 | 8.9 | 19.3 | 0.7 | 7.9 |
| Total supply power, mW | 12.09 | 12.91 | 12.92 | 11.93 | 13.00 | 12.00 | 13.26 | 27.57 |
| Drivers' share, % | 42.4 | 39.7 | 39.7 | 43.0 | 39.4 | 42.7 | 38.7 | 14.2 |
| Saturation margin | 1.20 | 1.03 | 0.95 | 1.11 | 0.94 | 1.07 | 0.99 | 0.99 |
| Drain at turn-on, V | 2.41 | 1.50 | 1.92 | 2.19 | 1.85 | 2.09 | 1.74 | never off |
| Peak drain, V | 2.45 | 2.54 | 2.26 | 2.54 | 2.16 | 2.54 | 2.16 | 2.43 |
| Largest MIM voltage, V | 1.99 | 2.06 | 1.53 | 1.68 | 1.43 | 1.68 | 1.75 | 1.98 |
| High setting output power, dB | -0.27 | 0 | -0.21 | -0.47 | -0.39 | -0.63 | -3.04 | 0 |
| High setting PAE, points | -1.6 | 0 | -1.5 | -3.0 | -2.8 | -4.1 | -17.4 | 0 |

The high setting with no added switch gives 10.21 dBm and 30.3% PAE.

## Result

The model shows A, the built candidate, as the best. Its load change lets the 55 um segment work
into about 440 ohm, so the lower setting keeps 48.6% drain efficiency and 29.4% PAE at tt, where
every candidate without the load change (B, C13, C25, E) stays below 27% drain efficiency and
18% PAE. Its return switch costs the high setting the least of any load change, 0.10 dB and 0.6
points at tt and 0.27 dB and 1.6 points at slow_hot, and its saturation margin (1.27 at tt, 1.20
at slow_hot) is the largest. Taking the shunt MIM off as well (C13L, C25L) raises the lower
setting at slow_hot by 0.4 dB and 1.9 points at most, but loses 3.9 to 5.7 points of PAE at tt
and costs the high setting about twice as much as A. D's bypass switch puts 1.05 pF on each of its terminals, which detunes
both settings. Drive back-off (E) holds the whole switch in its saturation region and draws
45.8 mW at tt for the same output power as A.

Note that A's drain is at 2.59 V at turn-on in the lower setting at tt (2.84 V from signoff sim
at tt with LP high), so the shunt capacitance is partly discharged through the channel. The lower setting's
load is not the zero-voltage-switching load of the shunt capacitance that the high setting
keeps.
