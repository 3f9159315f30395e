Design review
=============

The plan was reviewed before any circuit was designed, by reading and arithmetic alone. Each
finding below names the case that failed, what the design does about it and the run that covers
it. Figures of the first two tables are from the first cut's schematic, as they stood when each
finding was closed. The next two tables give the corner repairs, with figures from
``signoff run signoff/hunt_switch.toml`` in CI before the gate-bias change (M10), where swcore
is extracted from its layout and the other blocks are schematics, unless a line names another
run (``signoff sim`` of one bench at one corner, or a ``make`` target). The tables on the model
and the datasheet come last. Their figures are from the netlists in this repository, and the
datasheet gives every current figure.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its figure
   * - R1
     - Output power budgeted from the lossless class-E formula. Equation (8) of the class-E/F2
       reference (Section II) squares the loss, so 150 ohm a drain with Ron of 80 to 100 ohm
       gives 7.7 to 8.0 dBm at tt and about 5.5 dBm at slow_hot.
     - high
     - Sized from equations (7) and (8): 180 um switch at L 0.5, about 310 fF of shunt
       capacitance a drain, a load near 80 + j120 ohm.
     - ``make budget``: 12.8 dBm at tt and 11.5 dBm at slow_hot (class E/F2 column, from the
       tables). pa: 10.61 dBm at tt and 8.06 dBm at slow_hot, PAE 36.0% and 29.2%
       (rows pout_tt, pout, pae).
   * - R2
     - Coupled coils alone cannot give the zero-voltage-switching load, the budgeted loss and
       L_CM together. A low-loss choice puts the common-mode peak at 5.87 GHz, and k12 near 0
       is not a passive inductance matrix.
     - high
     - The balun holds passive coupled coils (k12 = 0.417, above 2 k^2 - 1 = 0.28), a 0.3 nH
       center tap and a 1.7 pF kit MIM across the secondary, every inductor at Q = 12.
     - cm: 4.96, 4.73, 4.72 and 5.22 GHz at tt, slow_cold, slow_hot and fast_hot (row
       cm_peak, 4.39 to 5.37 GHz). Balun run at tt: 80.0 + j120.0 ohm at each drain and
       0.67 dB of insertion loss at f0.
   * - R3
     - PAE at slow_hot had no margin (22 to 25%), and the drivers were under-budgeted.
     - high
     - The gates sit at VBG from a threshold replica, so the switch sees about 1.1 V of
       overdrive at the top of its swing. Driver power is budgeted from gate charge.
     - pa at slow_hot: PAE 29.2% (row pae, at least 25%). ``make budget``: 4.1 mW of last
       driver and 2.8 mW of predrv at slow_hot.
   * - R4
     - A duty error d gives H2 of about pi d (1% is -30 dBc), and the buffer's self-bias turns
       a trip point away from VDD/2 into a duty error.
     - medium
     - inbuf is sized for its measured output duty rather than its static trip point (see the
       note on the inbuf trip point). pa prints each rail's duty and the skew. The
       duty-correction loop stays the fallback.
     - pa: H2 of -31.2, -18.7, -24.4 and -39.6 dBc at tt, slow_cold, slow_hot and fast_hot,
       with P and N duty of 30.1% and 59.6% at slow_cold. Rows h2 (missed at both slow
       corners, listed in pending) and h2_mismatch (-27.7 dBc, worst of 20 seeds, met).
   * - R5
     - The pa bench measured while the gate bias was still settling, giving up to 0.8 dB of
       false power and a false H2 near -21 dBc at slow_hot.
     - medium
     - The coupling capacitors start at their settled charge by ``.ic``, the carrier starts
       from its mean, the run settles for 32 ns (40 ns in all; 70 ns before the carrier start
       was changed, doc/transient-step.md), and the bench refuses a run whose last two 10-cycle
       windows differ by more than 0.05 dB or 1 dB in H2.
     - pa at slow_hot, ``--at tstop=33.2n`` (windows from 25 ns): the bench refuses the run,
       since its windows differ by 0.67 dB in output power and 3.5 dB in H2. With
       ``--at tstop=200n``: 8.15 dBm and -24.3 dBc, against 8.06 dBm and -24.4 dBc at the
       90 ns that the bench uses, so the bench reads output power about 0.1 dB low there.
   * - R6
     - Switch gates swing beyond the rails at mode changes: down to about -1.78 V at wake with
       the predrv outputs clamped low, and up to about 2.3 V when the carrier returns.
     - medium
     - The predrv outputs rest high in power-down, so each coupling capacitor rests near 0 V.
       Every device on a gate node is a g5v0d10v5.
     - wake at fast_hot: gates from -0.23 to 2.26 V (-0.16 to 2.12 V at tt). RF-gap run at
       fast_hot: gates from -0.57 to 2.89 V, output back within 1 dB 2.9 ns after the
       carrier returns (row rfgap_recovery). At slow_cold the P rail stays high for about
       15 to 20 ns after the return, and recovery takes 38.5 ns.
   * - R7
     - No locked corner covers skewed process, where the splitter's inverter and transmission
       gate part.
     - low
     - pa runs once at sf and fs among the crossing runs outside CI.
     - ``make crossings`` (``doc/crossings.md``, extracted core): pa at sf and fs, 1.62 V, at
       -20 C and 85 C gives H2 of -33.7 to -44.2 dBc and 8.88 to 9.79 dBm.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its figure
   * - C1
     - A switch biased at threshold saturates near Vov/(2 Ron), about 9.7 mA at tt against the
       23 mA peak that the waveform needs, so output power would stop near 9.2 dBm at tt and
       6 dBm at slow_hot.
     - high
     - Already handled. The gates are biased about 0.35 V above threshold by the replica in
       enbias, and the budget takes the saturation current from the switch's I-V table.
     - benches/enbias_settle.sp at tt (plain ngspice): VBG is 1.165 V, 0.33 V above the
       switch's threshold, with 4.5 mA in each idle switch. pa: 10.61 dBm at tt and 8.06 dBm
       at slow_hot. ``make budget`` still gives a saturation
       margin I_sat/(F_PI I_DC) of 0.91 at tt and 0.73 at slow_hot, so the switch reaches its
       current limit near the peak. The slow-corner power margin is open (S2).
   * - C2
     - Each shunt MIM sees the whole drain swing, up to 7.5 V by the first budget, above the
       kit's 5 V rating for cap_mim_m3_1.
     - high
     - Already handled. Each shunt capacitor is two equal MIMs in series. Own rows hold every
       MIM to 5 V in pa and wake, and in the RF-gap run.
     - pa: 3.29 V at fast_hot (row mim_stress_pa). wake: 3.31 V at fast_hot (row
       mim_stress_wake). RF-gap run: 3.34 V at fast_hot (row mim_stress_rfgap).
   * - C3
     - With both predrv outputs clamped high, the weak cross-coupled pairs would conduct from
       the clamp to VSS in power-down and feed the gated supply through the last stage.
     - high
     - Handled in the first cut by EN footers on every pair and EN-gated output NANDs. Since
       the corner repairs (D1) the pairs have no footers and the outputs are inverters on VDD:
       in power-down every rail node is clamped to VSS with the gated supply open, so both
       nodes of a pair and its supply sit at VSS, and each output rests high through its PMOS
       from an input held at VSS.
     - pd: 0.112 uA at fast_hot, 0.092 uA at tt (row pd_current).

Review of the corner repairs
----------------------------

These findings were made after the first cut was measured.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its figure
   * - S1
     - A duty-correction loop winds up whenever the carrier is absent, because the rails rest
       at opposite levels.
     - high
     - No loop is built, so nothing can wind up. The resized rails meet H2 at every corner and
       under mismatch without one (D1).
     - pa: H2 -37.6, -37.1, -34.0 and -33.1 dBc at tt, slow_cold, slow_hot and fast_hot (row h2). 20 seeds at tt: -35.5 dBc worst (row h2_mismatch). 20 seeds at slow_cold
       (``make seeds``): worst H2 -33.9 dBc (seed 5), and every seed switched (P duty 45.3 to 47.5%). RF-gap run: back within 1 dB after 3.7 ns at worst (fast_hot, row rfgap_recovery).
   * - S2
     - The slow corners lose output power in the load: at cap high each drain sees about
       91 + j123 ohm instead of 80 + j120.
     - high
     - The balun is set to 70 + j120 ohm at tt, 78.9 + j123.8 ohm at the slow corners. That
       alone moved output power by 0.05 dB, since the slow corners were short of drive, not of
       load (note on the slow-corner power). The drive repair (D1, D2) brought the margin.
     - pa: 10.98 dBm at tt, 9.09 at slow_cold, 8.53 at slow_hot, 11.59 at fast_hot (rows pout_tt, pout). Schematic at slow_hot (``signoff sim --schematic``,
       before the splitter pair was removed): 9.01 dBm, above the 8.8 dBm design target.
       Balun run (``make balun``): 69.95 + j120.0 ohm at tt, 62.7 + j116.2 at fast_hot.
   * - S3
     - The zero-voltage-switching retune and the output power share the balun's knobs.
     - medium
     - pa prints vd_on_v, the drain voltage where the gate crosses VBG - 0.35 V. The balun scan
       with L_CM held reached 1.27 V at tt at 65 ohm and no lower without losing PAE, so the
       retune stopped at 70 ohm. A later gate turn-on from the drive is the way left, listed
       in ``signoff/pending`` (switching-point).
     - pa: vd_on_v 1.93 V at tt, 2.49 V at both slow corners, 1.36 V at fast_hot. cm: 4.74, 4.54, 4.54 and 4.95 GHz at tt, slow_cold, slow_hot and fast_hot (row cm_peak).
   * - S4
     - The cures for the last drivers' power-down leakage cost drive at the slow corners.
     - medium
     - The last drivers' pull-ups are 115 um pfet_01v8_hvt (20 fingers), and the predrv output
       stage is an inverter of 18/54 um on VDD, two to one into the last driver.
     - pd: 0.112 uA at fast_hot, 0.092 uA at tt (row pd_current). Gate edges at slow_cold 86 to 93 ps rising and 60 ps
       falling, 10-90% (scratch probe of the pa bench). wake: 25.8 ns at slow_cold, 11.1 ns at fast_hot (row wake).

Closing the corners
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its figure
   * - D1
     - Drive symmetry at the slow corners. At slow_cold the P rail's pulse was 30% wide, H2
       -18.7 dBc, and 5 of 20 seeds left a rail that did not switch.
     - high
     - EN footers removed from every rail stage and pair, output NANDs made inverters on VDD,
       rails resized at slow_cold with P/N 3.5 and a taper of about 2.1, inbuf 36/8 um with a
       72 um header. The splitter's own pair is gone, since it made the rails oscillate with
       the carrier removed (note on the splitter latch).
     - pa: H2 -37.6, -37.1, -34.0 and -33.1 dBc at tt, slow_cold, slow_hot and fast_hot (row h2), P/N duty 48.8/49.6% at tt and 46.5/50.6% at slow_cold. 20 seeds at slow_cold: worst H2 -33.9 dBc (seed 5), and every seed switched (P duty 45.3 to 47.5%).
   * - D2
     - Power-down current at fast_hot was 5.08 uA, from the last drivers' standard-threshold
       pull-ups at VGS = 0.
     - high
     - As S4.
     - pd: 0.112 uA at fast_hot, 0.092 uA at tt.
   * - D3
     - Output power margin at the slow corners: 8.06 dBm at slow_hot before the core was drawn.
     - high
     - As S2. The drawn core takes about 0.5 dB at the slow corners, mostly on the gate path
       (note on the extracted core's output power).
     - pa: 10.98 dBm at tt, 9.09 at slow_cold, 8.53 at slow_hot, 11.59 at fast_hot; PAE 26.2% at slow_hot, 33.0% at tt (row pae).
   * - D4
     - The switch turned on with 1.72 V on its drain at tt.
     - medium
     - As S3. Not reached, listed in ``signoff/pending``.
     - pa: vd_on_v 1.93 V at tt, 2.49 V at both slow corners, 1.36 V at fast_hot.
   * - D5
     - The budget read sizes that the cells did not hold and stopped with a KeyError.
     - medium
     - Already mended with the first cut: every size is read from ``cells/swcore.spice``, and
       the drain wiring now comes from the extracted core. Tests in ``tests/test_budget.py``.
     - ``make budget``: 14.4 dBm and 36.3% PAE at tt, 12.1 dBm and 28.3% at slow_hot (class E/F2
       column, ideal switch waveform from the tables).
   * - D6
     - idle_tone printed the measurement's clip of -200 dBm, not a figure.
     - low
     - The idle measurement reports the solver's floor, a tone of vntol (1 uV) amplitude at
       -110 dBm, and a tone under it as the floor with tone_resolved = 0.
     - idle: -102.5 dBm at tt, -91.7 dBm at slow_hot, under the -110 dBm floor at slow_cold and fast_hot (row idle_tone).
   * - D7
     - No corner covered crossings of the specification's ranges.
     - low
     - ``make crossings`` runs pa, loop, startup, cm, balun, idle and pd at nine crossings.
     - ``doc/crossings.md``: every run completed. The first run missed one row, PAE 24.4% at
       ss, 1.62 V, 85 C with passives low, mended as M10. After M10 no row is missed, and the
       worst PAE is 27.1% at that crossing.

The model
---------

These findings were made while the model was fitted against the pa run. Figures are from
``make model`` at each corner (``signoff sim`` of the model bench, extracted swcore, other blocks
schematic) unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its figure
   * - M1
     - With each switch as 1/R_on of its gate voltage, the model gave 12.07 dBm at tt against
       10.90 dBm from the transistors, and a 5.0 V drain peak against 4.3 V. The switch turns
       on with about 1.9 V on its drain and is then in saturation, and near the current peak
       the waveform asks for more than its saturation current.
     - high
     - The channel current is read from the switch run's I-V table. R_on stays as the table's
       slope at the origin, for equation (7) (note on the linear-switch model).
     - Model bench, row model_pout, with the gate bias of M10: +0.22 dB at tt (``signoff run``),
       +0.29 dB at slow_cold, +0.21 dB at slow_hot, +0.32 dB at fast_hot. Before M10: +0.27,
       +0.26, +0.19 and +0.30 dB.
   * - M2
     - After 30 ns the driver run's gate mean sat at 1.12 V, 50 mV under the pa run's settled
       1.17 V, because the gate bias network settles in about 60 ns.
     - medium
     - The driver run lasts 60 ns, and the model stops with an error when the gate mean of the
       last five cycles differs from the five before by more than 5 mV.
     - tests/test_model.py (unsettled gate refused). Driver runs at every corner pass the check.
   * - M3
     - VBN is not VBP half a cycle later. The rails differ by up to 10% of the swing at tt, so
       a half-circuit solve with one gate for both sides misstates the pair.
     - medium
     - The drains are solved together against the balun's two-port admittance, each with its
       own gate waveform. The model's H2 then comes from that asymmetry alone.
     - tests/test_model.py (linear drain pair against a hand solution).
   * - M4
     - Between driver runs the gate waveforms were blended, which turned two delayed edges into
       a step: the model's output power was flat from 1.62 to 1.68 V and then jumped 0.6 dB.
     - medium
     - The delay of the gate's fundamental is interpolated apart from the waveform's shape.
     - tests/test_model.py (edge moved, not blended, in either order of the runs). Supply
       sweep at tt: 9.67 to 12.33 dBm, monotonic.
   * - M5
     - Equation (7) gives 86 to 90% while the solve gives a drain efficiency (output power over
       drain supply power) of 54 to 63%.
     - low
     - No fix. Equation (7) assumes zero-voltage switching and counts no balun loss. The balun
       takes 0.68 dB at f0, and the switch discharges C_S from 1.9 to 2.5 V at turn-on
       (switching-point in ``signoff/pending``). Both figures are printed side by side.
     - Model bench: equation (7) 87.9% and drain efficiency 62.5% at tt, 85.9% and 54.3% at
       slow_hot.
   * - M6
     - The model's output phase leads the transistors' by 12.7 to 13.7 degrees at every corner.
     - low
     - No fix in the model. The switch follows its gate at once, and the driver run holds the
       drains at ground, so the drain swing never reaches the gate through C_gd. AM-PM is a
       slope, so a fixed lead does not bias it.
     - Model bench, phase_error_deg: 12.7 at tt, 12.9 at slow_cold, 13.7 at slow_hot and
       fast_hot. AM-PM at tt: model 211 deg/V, pa bench at 1.62, 1.80 and 1.98 V
       (``signoff sim ... pa --corner tt --at vdd=1.62,1.98``) 219 deg/V.
   * - M7
     - The first model code doubled the Nyquist phasor, divided by zero with a single driver
       run, and named driver runs to 10 mV, so a supply off that grid would overwrite the
       1.80 V run.
     - low
     - Each mended, with a test.
     - tests/test_model.py.
   * - M8
     - A switch netlisted at the wrong length is drawn at that length too, since the layout
       reads its sizes from the cell, so LVS cannot see it.
     - medium
     - The own row switch_ron holds the model's R_on at tt to 25 ohm. The planted fault
       switch_length sets both switches to 1 um and fails it.
     - Model bench at tt with the fault applied (``signoff sim``): R_on 42.1 ohm against 18.5
       ohm, pa 7.17 dBm (row pout_tt, at least 10 dBm), model 6.20 dBm.
   * - M9
     - The switch turns on with 1.9 V on its drain at tt and 2.5 V at the slow corners, so
       the stage does not reach zero-voltage switching (S3, D4). With the gate bias of M10 the
       pa bench reads 2.09 V at tt and 2.75 to 2.78 V at the slow corners.
     - medium
     - Out of reach with the knobs at hand, after three attempts. The balun scan of the
       corner repairs reached 1.27 V at tt at a cost in PAE. In the model at tt, the shunt
       capacitance 30 or 60 fF lower gives 1.09 or 0.96 V with PAE down 1.2 or 4.6 points,
       the balun's secondary and tuning MIM at plus or minus 10% give 1.07 V at best with PAE
       down 0.3 points, and the gate bias 0.1 V higher or lower gives 1.57 or 1.41 V. The
       model puts the turn-on loss near 0.9 mW a side at tt, so zero-voltage switching would
       return about two points of PAE. Kept in ``signoff/pending`` with its best figure.
     - Scans of the model outside the repository, on the runs of ``make model`` at tt before
       M10 (model vd_on 1.45 V as built, against 1.93 V in the pa run). Now repeatable as
       ``make zvs-scan CORNER=tt`` (RR6); with the drawn balun the pa bench reads 1.10 V at tt.
   * - M10
     - PAE was 24.4% at ss, 1.62 V, 85 C with passives low (``make crossings``), under the
       specification's 25%.
     - high
     - The model at that crossing put the gate bias first among the knobs at hand: 0.1 V more
       gave 3.4 points of PAE, against 2.7 points for 30 fF more shunt capacitance and 1.4 for
       the tuning MIM 10% larger. The enbias replica was narrowed from 10 to 6 um, then to
       5 um, which sets VBG 0.5 V above the switch threshold instead of 0.35 V. The supply
       current with RF removed rises with it, and that row has no limit.
     - pa at the crossing (``signoff sim benches/crossings.toml``): 24.4% as built, 26.6% with
       6 um, 27.1% with 5 um. pa at tt with 5 um: 11.46 dBm and 35.0% PAE. idle with 5 um:
       -101.5 dBm at tt, under the floor at fast_hot, 15.4 and 21.0 mA.

The datasheet and the commands
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its figure
   * - DS1
     - signoff's table and values file word every row "on the schematic", also where the bench
       holds the extracted swcore, so they cannot tag a figure.
     - medium
     - The datasheet tags each bench from its deck: a bench that holds swcore is "extracted
       swcore, other blocks schematic", one that holds no drawn block is "schematic", and the
       model's figures are "model".
     - tests/test_datasheet.py; ``make datasheet``.
   * - DS2
     - The cm bench printed only its peak, so no run held the common-mode impedance against
       frequency for the datasheet.
     - low
     - The cm bench also writes the impedance magnitude to cm.dat in its run folder.
     - ``make datasheet``: one curve a corner, 3 to 7 GHz.
   * - DS3
     - A report and a values file left by two different runs would mix their figures.
     - low
     - The datasheet stops when the two disagree on any row's worst figure.
     - tests/test_datasheet.py.
   * - DS4
     - With BLAS on all cores, the model's solves and the tests slowed to a crawl while CI ran
       simulations beside them (pytest ran past 4 minutes, against 10 s with one thread).
     - medium
     - One BLAS thread a process, set by the model package, the tests and the Makefile.
     - pytest: 191 tests in 10 s beside a running ``signoff run``.
   * - DS5
     - The budget's test of the project's own cell needs the extracted swcore, which a fresh
       clone does not hold.
     - low
     - No change: ``make check`` extracts the core before pytest runs. Running pytest alone on
       a fresh clone fails that test, which names the missing file.
     - ``.ci/run`` on a fresh clone.
   * - DS6
     - VDD, the balun's centre tap, had only a range.
     - medium
     - README and datasheet require a low-impedance source at the pin.
     - pa at fast_hot, extracted swcore and outsw, 1 nH to an undecoupled pin, run outside the
       repository: PAE 24.9%.

Review of release 1
-------------------

These findings were made on release 1 as signed off, by reading its code, benches and records.
Figures are from ``signoff sim signoff/hunt_switch.toml BENCH --corner C`` on the current
netlists (swcore extracted, the other blocks schematic, the balun the netlist generated from its
drawn geometry) unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its figure
   * - RR1
     - hunt_switch/measure.py printed passing figures for garbled records: a supply-current
       column of zeros (PAE inf, pdc 0), a record cut to a third of its length (9.99 dBm and
       25.0% measured on the wrong window), an idle record with one point every two cycles
       (-105.9 dBm where the record holds a -30 dBm tone), and time columns of two runs.
     - medium
     - Each is a MeasureError: supply power or current not positive, time columns that differ,
       a record that does not run to the deck's own stop time, and an idle record whose largest
       step exceeds four points a period of 8 f0.
     - tests/test_measure.py, one garbled record of each kind; the real pa, idle, wake and
       rfgap runs at tt still pass.
   * - RR2
     - No bench covered the end of a burst, where EN falls with RF applied. A run of the
       release-1 netlists gave 5.23 V on a drain and 3.52 V across a MIM at fast_hot.
     - medium
     - The sleep bench, with own rows mim_stress_sleep (at most 5 V) and sleep_current (the
       supply current averaged over ten cycles from 100 ns after EN falls, at most 2 uA). It
       also prints the drain and gate extremes.
     - sleep at fast_hot: 3.64 V across a MIM, 0.29 uA (flowing back into the supply), drains
       0.35 to 5.29 V, gates -1 uV to 2.32 V.
   * - RR3
     - The nets between blocks (buf, inp, inn) had no wire load, and the drain route was not
       drawn.
     - medium
     - A pi of the kit's met2 resistor and the tech file's met2 capacitance on each of the three
       nets (``routes`` in cells/hunt_switch.spice, also in the model's driver run), and the
       drain feeds drawn as part of the balun.
     - pa at tt: 11.44 dBm and 34.8% with the wires against 11.45 dBm and 35.0% without, on the
       lumped balun. pa at slow_cold and at the fast_hot_low crossing on the current netlists:
       ``make crossings`` and doc/crossings.md.
   * - RR4
     - loop and startup loaded inbuf with an ideal inverter and ENA and ENB with 150 fF ideal
       capacitors.
     - medium
     - Both benches hold the real enbias, inbuf and predrv, with predrv loaded by exactly
       swcore's devices.
     - tests/test_benches.py checks the copied devices. loop_pm 79.99 deg at slow_cold (was
       84.95), startup 15.14 ns at slow_hot.
   * - RR5
     - Stale figures: swcore's comments (R_on about 20 ohm and 310 fF), the model and datasheet
       tables, two failure notes left open with no pending row, and a mismatch record whose
       "worst" column gave the nominal run.
     - low
     - swcore's comments restated from ``make budget`` at tt; the open notes closed with current
       figures; the seeds record takes the worst over its seeds and labels the nominal run; the
       datasheet made again from the runs.
     - tests/test_sweeps.py; ``make seeds``; ``make datasheet``.
   * - RR6
     - The switching-point claim rested on model scans run outside the repository.
     - medium
     - ``make zvs-scan CORNER=tt`` (model/scan.py) scans the shunt capacitance, gate bias and the
       balun's tuning MIM on the runs of ``make model`` and writes doc/switching-point.md,
       failures too.
     - tests/test_scan.py; the scan at tt: 0.70 V as built in the model, 0.57 V at best with
       30 fF less shunt capacitance, at 3.0 points of PAE.
   * - RR7
     - Four benches and hunt_switch/tables.py named the kit's folder directly.
     - low
     - ``$PDK_ROOT`` in every deck's .lib line (ngspice expands it), and the tables stop with
       "PDK_ROOT is not set" without it.
     - tests/test_benches.py and tests/test_tables.py, with $PDK_ROOT unset.
   * - RR8
     - Tests that could not fail: the tables test held the switch's name but not its length; the
       model took R_on at the stronger gate's top (5.61 against 6.76 ohm in a test with tops of
       2.1 and 1.9 V); model/runs.py's failure branches were untested; sweeps.py exited 0 on a
       sample without figures.
     - medium
     - Each mended: the length is held, R_on is taken at the weaker gate's top, and sweeps.py
       exits non-zero on a sample without figures or an unread row line.
     - tests/test_tables.py, tests/test_model.py (both gate orders, every ngspice failure of a
       model run), tests/test_sweeps.py. switch_ron at tt 17.46 ohm at the weaker gate's top.
   * - RR9
     - The generated PNGs did not name their generator, and a fresh clone's pytest alone fails
       the test that needs the extracted core.
     - low
     - A 'Software' text field in every PNG that layout/plot.py and the datasheet write; the
       README says that a fresh clone runs the tests through ``make check``.
     - tests/test_plots.py reads the field back.
   * - RR10
     - The drawn swcore's wiring resistance was not known, since its extraction holds
       capacitance only.
     - medium
     - ``make budget`` estimates it from sheet resistance and squares of the drawn layout and
       prints it beside R_on; the datasheet states it.
     - ``make budget``: 1.80 ohm at tt (drain 0.40, source 1.40, 10.1% of R_on), 2.84 ohm at
       slow_hot (11.7%). The met1 band that carries the source current to the VSS spine holds
       most of it.

Review of release 2
-------------------

The findings B1 to B5 of the plan's review of release 2, as the drawn balun closed them. Figures
are from ``signoff sim`` on the current netlists and from the balun's own commands.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its figure
   * - B1
     - met5 and met4 windings lose 0.74 to 1.53 dB, and PAE at slow_hot would fall under 25%.
     - high
     - RDL windings, chosen by the loss bound of each winding choice at every corner. The
       crowding term was saturated first (doc/failures/balun-current-crowding.md).
     - ``python3 -m hunt_switch.balun_budget``: bound 0.35 to 0.57 dB on RDL, 0.63 to 0.96 dB
       with met4 strapped to met5. Balun bench 0.39 to 0.59 dB (row balun_il); pa at slow_hot
       27.0% (row pae).
   * - B2
     - Stacked windings add pF to the drains and carry 2 f0 into RFOUT.
     - high
     - Side by side on the RDL, 17 fF from primary to secondary. The windings add about 226 fF
       a drain in common mode, and the shunt MIMs went from 15 to 12 um to give it room.
     - cm at tt 4.77 GHz (row cm_centre, within 5% of 2 f0), 4.68 to 4.86 GHz at the corners
       (row cm_peak); H2 -27.5 dBc at fast_hot, the worst corner (row h2).
   * - B3
     - The segmented stage of the lower setting does not keep the class-E/F2 waveform as first
       planned.
     - high
     - Active segment of 11 of 36 fingers (0.31 of the switch), its last driver and coupling MIM
       split the same way. The transformation changes at the secondary's cold end: a 1600 um
       nfet_g5v0d10v5 return switch (outsw) grounds RET in the high setting, and its own drain
       capacitance (0.88 pF extracted) sits in series with the secondary in the lower setting.
       A bypassed series capacitance at RFOUT was dropped, since its switch's junction undoes the
       change (doc/failures/lp-series-bypass.md). The shunt MIMs stay connected, so the shunt
       capacitance and the common-mode termination do not move with the setting, and L_CM need not
       switch. Every switch off across an RF node is a g5v0d10v5, and RET is biased to VDD
       through 20 kohm while the lower setting runs.
     - pa with LP high at every corner (lp_pout, lp_h2, lp_h2_mismatch), change at every corner
       (lp_change, lp_change_mim, lp_change_gate_max and _min), ``signoff run
       signoff/outsw.toml`` (ron, coff). Figures in the datasheet.
   * - B4
     - Only the segmented stage can meet the lower setting's targets, and only with the predrv
       scaled.
     - medium
     - Back-off was not built. predrv's stage 4 and output inverters split with the segment;
       splitting stage 3 as well cost the high setting 0.5 points of PAE at slow_hot
       (doc/failures/lp-stage3-split.md). The drivers still take about 6 mW at tt, and the
       lower setting misses its supply power at tt and its PAE at slow_hot
       (doc/failures/lp-supply-power.md). The model's candidate table is doc/lower-setting.md.
     - pa with LP high at tt and slow_hot (lp_pdc and lp_pae, both in signoff/pending as out of
       reach; lp_pae_tt met), and the model bench (model_pout_lp).
   * - B5
     - signoff cannot sign off a drawn coil on sky130.
     - high
     - Confirmed on a one-turn coil: LVS refuses the ideal L and K, pex shorts a met4 coil's
       ports, and an RDL coil extracts with no winding. signoff/balun.toml holds the DRC; its lvs
       and spec stand in signoff/pending with 'tool:' reasons; the balun has no layout key in
       signoff/hunt_switch.toml, and its generated netlist is what the benches simulate.
     - ``signoff run signoff/balun.toml``: DRC clean, OPEN on lvs and spec. The own check
       (check_geometry and check_matrix) runs in tests/test_balun_geometry.py and
       tests/test_inductance.py.
