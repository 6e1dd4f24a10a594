# CICAR

CICAR is an 8-bit, 25 MS/s successive-approximation ADC hard macro for a SKY130
microcontroller. It resolves two bits per step with three comparators, each
behind its own bridged capacitor network, and converts in five cycles of a
125 MHz clock. Comparator offsets are removed in the background: while the
top plates are shorted to VCM each comparator fires once, and its decision
moves one charge packet into a passive switched-capacitor integrator that
drives an auxiliary pair in the comparator's preamplifier. The top plates
are reset through NMOS switches whose gate is bootstrapped above the supply,
so no switch on a top plate conducts at any supply and temperature of the
specification. The macro powers down between bursts.

## 1. Block diagram

```
 VINP,VINN --50R-- input switches --+-- C-net 1 (presets 1/4) -- slice 1 --+
 VREFP,VREFN ---- reference switches+-- C-net 2 (presets 2/4) -- slice 2 --+-- 12 step latches
 VCM -- bootstrapped top switches --+-- C-net 3 (presets 3/4) -- slice 3 --+   |
                                                                              v
                 done gates, capacitor drivers (cicar_capdrv) <----------------+
 slice = preamplifier with aux pair + StrongARM comparator + 4 step latches + cal latch + integrator
 CLK -- clock gate (VDDD) -- LATCH, ARM_a..d, ARM_CAL, SAMPLE
 conversion control (SystemVerilog, d_cosim): selects, CUR, PAST, CLR, packet phases, BIAS_EN, DOUT, DVALID, READY
```

## 2. Results

The datasheet, doc/datasheet.rst, describes the macro in full. The figures
below come from the clean-clone run of `.ci/run` started on 2026-12-22 at
06:42 on 8 cores (commit d58b635). In it `signoff run` ended with SIGNOFF
PASS on signoff/cicar_slice.toml and signoff/cicar_cross.toml, and with
SIGNOFF OPEN on signoff/cicar.toml, whose every row passed but whose planted
fault weak_latch_driver was not caught (listed in `signoff/pending`, see
below). Transistor figures come from runs with the three slices simulated
from their extracted layout and every other block from its schematic, with
nominal devices. Model figures come from the Python model, fed by block
runs at the same corner. The offset row draws 10 fixed-seed mismatch
samples at each corner, the decision row two at ss, and the model's SNDR
row 20 mismatch draws of its own. Items not met stand in `signoff/pending`,
which `make test` prints.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| sine_tt, SNDR at fin = 7/64 fs (transistors) | at least 45 dB | 49.14 dB | | | sine |
| sndr_model, SNDR near fs/10, worst of 20 draws (model) | at least 45 dB, 47 stretch | 48.70 dB | 48.16 dB | 48.72 dB | model |
| power_active | at most 3 mW | 1.935 mW | | | sine |
| dc_levels, worst code error | at most 1 code | 0 | 0 | 0 | dc_levels |
| model_agreement, model against transistors | at most 1 code | 0 | 0 | 0 | dc_levels |
| settling, first step-latch output to 0.5 LSB (comparator decision not included) | at most 6 ns | 2.071 ns | 3.239 ns | 2.022 ns | settle |
| the same steps from the LATCH edge (printed, not bound) | | 3.548 ns | 5.467 ns | 3.070 ns | settle |
| settle cases, worst code error | at most 1 code (project) | 1 | 1 | 1 | settle |
| wakeup, EN to the first DVALID after which every code is within one code | at most 2 us, 1 us stretch | 0.1826 us | 0.1827 us | 0.1825 us | burst |
| power_down, VDDA current | at most 5 uA | 0.163 uA | 0.130 uA | 1.066 uA | burst |
| power-down current of the core by block | at most 2.5 uA (project) | 0.0046 uA | 0.0011 uA | 0.885 uA | leak |
| bias_startup | at most 500 ns | 58.9 ns | 86.9 ns | 48.1 ns | startup |
| offset_cal, at the step-a decision, worst of 10 samples (model on block runs) | at most 2 mV | 0.75 mV | 0.67 mV | 0.79 mV | calibration |
| decision_offset, step-a offset after 128 decisions, worst of three comparators and two samples (whole core) | at most 2 mV (project) | | 0.294 mV | | decision |
| droop, 100 us at 85 C | at most 3 mV | 0.0017 mV | 0.0060 mV | 0.0047 mV | droop |
| cal_range, smaller direction | at least 20 mV | 36.9 mV | 28.5 mV | 46.0 mV | range (slice configuration) |
| calreach, decisions to correct 20 mV (32 coarse, then fine) | at most 128 (project) | 31 | 29 | 30 | calreach |
| calreach, offset left at READY | at most 2 mV (project) | 0.14 mV | 0.09 mV | 0.17 mV | calreach |
| calreach, cal latch both-set fires | 0 (project) | 0 | 0 | 0 | calreach |
| READY after RST_N, worst of four cases | at most 2 us (project) | 1.812 us | | | logic |
| READY after a dropped correction | at most 2 us (project) | 1.799 us | | | logic |
| top-plate residue at the R1 cal fire | at most 0.05 LSB (project) | 0.0014 LSB | 0.0075 LSB | 0.0016 LSB | residue |
| lowest top plate over the run | at least 0 V (project) | 0.126 V | 0.097 V | 0.126 V | residue |
| highest top plate over the run | at most 1.98 V (project) | 1.674 V | 1.725 V | 1.682 V | residue |
| lowest and highest top plate | 0 to 1.98 V (project) | 0.137 to 1.658 V | 0.136 to 1.706 V | 0.132 to 1.662 V | dc_levels |
| top-plate driver and switch oxide over VDDA | at most 1.1 (project) | 1.030 | 1.066 | 1.038 | residue |
| latch both-set fires | 0 (project) | 0 | 0 | 0 | latch |
| D1 and D0 overlaps, every latch | 0 (project) | 0 (sine, settle, burst, dc_levels) | 0 (settle, burst, dc_levels) | 0 (settle, burst, dc_levels) | whole converter |
| flow_setup and flow_hold, worst of slow and fast, 5 percent derate | at least 0 ns | 0.152 and 0.113 ns | | | flow |
| flow_drc, router and antenna violations | 0 | 0 | | | flow |
| logic testbench failures and unknown outputs | 0 | 0 and 0 | | | logic |

The settling row is timed from the first step-latch output of each group,
so it leaves out the comparator's own decision, which the step budget of
6 ns counts. Timed from the LATCH edge, the same steps take 5.467 ns at ss,
so the margin against 6 ns there is about 9 percent.

The sine run prints power by block at tt: preamplifiers 0.916 mW,
comparators, latches and integrators 0.304 mW, sampling chain 0.149 mW,
capacitor drivers, done gates and clock drivers 0.489 mW and bias
0.076 mW. The preamplifiers and the bias draw about twice their previous
power since the preamplifier change of design note 4.6, which took the
active power from 1.404 to 1.935 mW.

The crossings of signoff/cicar_cross.toml run the residue bench and twelve
extreme codes (0, 255, 1, 254, 2, 252, 3, 234, 63, 192, 64, 191, each frame
nearly full scale from the last) at low supply and high temperature, where
leakage on the top plates is worst. Their figures, from the same run, are
given below.

| Row (project) | Limit | fs, 1.62 V, 85 C | ff, 1.62 V, 85 C | Bench |
|---|---|---|---|---|
| worst code error of the twelve extreme codes | at most 1 code | 0 | 0 | dc_extremes |
| D1 and D0 overlaps, every latch | 0 | 0 | 0 | dc_extremes |
| top-plate residue at the R1 cal fire | at most 0.05 LSB | 0.0036 LSB | 0.0009 LSB | residue |
| lowest top plate over the run | at least 0 V | 0.127 V (dc_extremes) | 0.130 V (dc_extremes) | residue, dc_extremes |
| highest top plate over the run | at most 1.98 V | 1.766 V (dc_extremes) | 1.675 V (residue) | residue, dc_extremes |
| top-plate driver and switch oxide over VDDA | at most 1.1 | 1.049 | 1.038 | residue |

The planted faults of the same run read as follows. A bridge capacitor
twice its size (tests/faults/double_bridge.patch) brought the model's SNDR
to 30.8, 30.8 and 30.9 dB at tt, ss and ff, and two swapped CUR groups gave
2,027 logic testbench failures; both were caught, and unequal load
resistors in the slice layout failed LVS in the slice configuration. The
two group-a latch-2 capacitor drivers at a tenth of their drive
(tests/faults/weak_latch_driver.patch) were not caught: the settle runs read
code error 1 at every corner, and settling of 4.149, 5.708 and 2.850 ns from
the first step-latch output (5.592, 7.972 and 3.914 ns from the LATCH edge)
at tt, ss and ff. The previous, slower preamplifier read code error 16 at ss
for the same fault (clean-clone run of 2026-12-20 at 23:21). The miss is listed in `signoff/pending`, which is why
the main configuration ends SIGNOFF OPEN.

The spectrum plot below is older than this run. The PNG is generated by
`python/cicar/plots.py` (it needs matplotlib) from the codes that the sine
bench writes (`sine_codes.txt` in its run folder); this one comes from the
sine run at tt of the clean-clone run of 2026-12-21 at 05:30, with the
previous control and preamplifier, which read 49.29 dB.

![Sine spectrum at tt](doc/sine_spectrum.png)

## 3. Records

Records too long for CI are make targets. Their results, failures included,
are recorded here and in the datasheet. Every record of the converter except `make decision-sweep`
ran before the preamplifier change of design note 4.6 and has not been run
since, so its figures are those of the previous preamplifier; `make flow`
builds the control alone, which that change did not touch.

| Target | What it runs | Results |
|---|---|---|
| `make records` | model records at tt, ss and ff: 8,192-conversion spectrum, DNL and INL from the code density of 32,768 conversions (worst of 20 draws), SNDR at eight input frequencies up to 0.497 fs, calibration from reset with 20 mV forced | at tt, ss and ff (run started 2026-12-21 at 06:50, 8 cores): spectrum SNDR 48.5, 48.0 and 48.4 dB; DNL at most 0.27, 0.32 and 0.29 LSB and INL at most 0.18, 0.19 and 0.18 LSB; SNDR at least 48.3, 47.8 and 48.3 dB over the eight frequencies (the model has no track bandwidth, so it stays flat); 52, 54 and 48 decisions to 20 mV |
| `make plots` | the datasheet plots from the tt records and one burst run at tt (needs matplotlib) | doc/model_spectrum.png, doc/model_linearity.png, doc/model_calibration.png, doc/wake_up.png, remade on 2026-12-21 from the records above and a burst run at tt (wake_us 0.1224 us, 20.1 minutes of simulation) |
| `make calibration-sweep` | the transistor closed loop of the offset record, 10 samples at each corner, 128 decisions and then coarse and fine trip searches (about 280 CPU-minutes) | worst offset 0.64, 0.56 and 0.53 mV at tt, ss and ff, with no failure, in the clean-clone run of 2026-12-20 at 18:49, when CI still ran this loop, with the previous top-plate switch; not run since |
| `make decision-sweep` | the decision bench at tt, ss and ff, two mismatch samples each (the ss runs are also a CI row) | worst step-a offset after 128 decisions 0.45, 0.29 and 0.22 mV at tt, ss and ff, fire residuals within 0.44 mV, in runs of 2026-12-22 with the present preamplifier, about 56 CPU-minutes a run on 8 cores loaded with 9 simulations; the previous preamplifier read 4.46 and 3.53 mV at ss |
| `make modes` | mode changes on the whole converter at tt (datasheet section 6) | every case valid or in its defined idle in the run started 2026-12-21 at 06:51: codes 255 and 0 beyond full scale, 0 packets while CAL_EN is low, 0 DVALID after EN falls mid-frame, integrators to -0.023 mV by RST_N with CLK stopped, first good code 0.141 us after RST_N following a 1 us supply ramp; 27.1 and 14.4 minutes of simulation (ngspice elapsed time, 8 cores) |
| `make flow` | the control through the stock OpenROAD flow on sky130hd (also a CI bench) | 4,695 um2 of standard cells, 416 logic cells, on an 87 x 87 um die; about 5 CPU-minutes |

## 4. Layout

The quantizer slice is drawn by `layout/cicar_slice.py` and built by
`make layout` into `build/layout/cicar_slice.gds`, which is never committed.
`signoff/cicar_slice.toml` checks its DRC (the kit's KLayout deck and Magic's
full rules), LVS and extraction, which pass in the clean-clone run, and runs
cal_range on the extracted slice. That configuration alone holds the
cal_range row.
The slice is 206.1 um by 183.4 um, 37,793 um2, and the three slices take
113,379 um2 (reported, not bound). The row of preamplifier loads is turned
over above the comparator, so that the load heads, the comparator gates and
the two output trunks share one short channel. The plot is made by
`layout/plot_slice.py` (`make layout-plot`). The conversion control, routed
by the stock OpenROAD flow on sky130hd (`flow/run.sh`), takes 4,695 um2 of
standard cells, 416 logic cells (92 flops) with 80 tap cells, on an
87.0 by 87.0 um die.

![Quantizer slice layout](doc/slice_layout.png)

## 5. Set-up

Two commands set up and check a fresh machine:

```
make sim     # the typical conversion: sixteen DC levels through the whole converter at tt
make test    # pytest, then signoff run on the three configurations in signoff/
```

The project needs the `signoff` sign-off tool, with ngspice 45, Verilator,
Icarus Verilog, Magic, Netgen, OpenROAD and Yosys with the OpenROAD flow
scripts in `FLOW_HOME`, a Python with the klayout module in `PYTHON_EXE`,
and the SKY130 PDK under `PDK_ROOT`. The plots need matplotlib, which CI
does not install. The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. Rows that
are not met yet, and parts that are not built yet, are listed in
`signoff/pending`, which `make test` prints.

## 6. Simulation budget

The whole converter holds about 1,900 transistors and one instance of the
co-simulated control. Its rate depends on the host. On the host of
2026-12-22 the settle deck at tt (0.6 us, extracted slices) took 305 s with
the present circuit and 311 s with commit 70118dd, before the preamplifier
change (single `signoff sim` runs side by side on an idle machine, 8 cores),
about 8.5 CPU-minutes per simulated microsecond, and the sine record in CI
read 10.6, against 14 in the plan. An earlier host read 15 to 16.5 (settle
with schematic slices, 537 CPU-seconds for 0.6 us, and sine, 2,736
CPU-seconds for 2.76 us). The
three attempts to cut the rate are in doc/design_notes.rst, notes 1.7 and
1.10. `make sim` runs one dc_levels record at tt and the model on the same inputs, about 17 CPU-minutes.

`.ci/run` prints its wall time and the CPU-minutes of every process it
started. The clean-clone run started on 2026-12-22 at 06:42 on 8 cores
(commit d58b635), on an otherwise idle machine, took 83 minutes and 342.5
CPU-minutes. The run of 2026-12-21 at 05:30 (commit 930396a) took 79 minutes
and 435.0 CPU-minutes with model records running beside it on a machine
loaded beyond its 8 cores. The runs differ in load and in content (the
decision bench came in, and the offset record moved to block runs and the
model), so the two totals are not a measure of one change. 342.5
CPU-minutes is over the plan's 300 CPU-minute ceiling, and a 2-core machine
would need well over its 120 minutes, so the budget stands unmet in
signoff/pending with its three attempts.

The table below sums the elapsed time of the simulations in each run folder
by bench in the run of 06:42 (all corners, or all samples), from the
`rusage` lines of the ngspice logs. The flow, logic, leak and startup
benches print no such line and are left out.

| Bench | Runs | Minutes |
|---|---|---|
| decision (two samples at ss) | 2 | 91 |
| calibration (10 samples a corner, block runs and the model) | 30 | 68 |
| dc_levels (with the model's block runs) | 3 | 40 |
| burst | 3 | 33 |
| sine | 1 | 29 |
| dc_extremes (crossings) | 2 | 18 |
| settle | 3 | 18 |
| planted fault weak_latch_driver (settle) | 3 | 17 |
| calreach (with the model's block runs) | 3 | 13 |
| droop | 3 | 10 |
| residue, main configuration and crossings | 5 | 8 |
| model | 3 | 7 |
| planted fault double_bridge (model) | 3 | 6 |
| latch | 3 | 2 |

## 7. Files

The table below lists where each part lives.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| rtl/ | conversion control in SystemVerilog and its co-simulation wrapper |
| benches/ | ngspice testbenches of the specification rows |
| python/cicar/ | code extraction, SNDR, trip points, the model, its block runs and bench drivers |
| tests/ | pytest tests, the logic testbench and planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| mk/ | make fragments and the configurations of the records kept out of CI |
| flow/ | the control's OpenROAD flow script, settings and constraints |
| layout/ | slice layout script and its plot |
| doc/ | datasheet, design review table, design notes and plots |
