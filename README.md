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
below come from the clean-clone run of `.ci/run` started on 2026-12-21 at
05:30 on 8 cores (commit 930396a), in which `signoff run` ended with SIGNOFF
PASS on all three configurations in signoff/. Transistor figures come from
runs with the three slices simulated from their extracted layout and every
other block from its schematic, with nominal devices. Model figures come from
the Python model, fed by block runs at the same corner. The offset row draws
10 fixed-seed mismatch samples at each corner, and the model's SNDR row 20
mismatch draws of its own. Items not met stand in `signoff/pending`, which
`make test` prints.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| sine_tt, SNDR at fin = 7/64 fs (transistors) | at least 45 dB | 49.3 dB | | | sine |
| sndr_model, SNDR near fs/10, worst of 20 draws (model) | at least 45 dB, 47 stretch | 48.3 dB | 47.8 dB | 48.2 dB | model |
| power_active | at most 3 mW | 1.44 mW | | | sine |
| dc_levels, worst code error | at most 1 code | 0 | 1 | 0 | dc_levels |
| model_agreement, model against transistors | at most 1 code | 0 | 1 | 0 | dc_levels |
| settling, latch edge to 0.5 LSB | at most 6 ns | 2.83 ns | 3.42 ns | 2.54 ns | settle |
| settle cases, worst code error | at most 1 code (project) | 1 | 1 | 1 | settle |
| wakeup, EN to the first code within one code (see below) | at most 2 us, 1 us stretch | 0.122 us | 0.123 us | 0.082 us | burst |
| power_down, VDDA current | at most 5 uA | 0.140 uA | 0.109 uA | 1.03 uA | burst |
| power-down current of the core by block | at most 2.5 uA (project) | 0.0046 uA | 0.0011 uA | 0.877 uA | leak |
| top-plate residue at the R1 cal fire | at most 0.05 LSB (project) | 0.0033 LSB | 0.0135 LSB | 0.0015 LSB | residue |
| lowest top plate over the run | at least 0 V (project) | 0.126 V | 0.106 V | 0.119 V | residue |
| highest top plate over the run | at most 1.98 V (project) | 1.674 V | 1.711 V | 1.684 V | residue |
| lowest and highest top plate | 0 to 1.98 V (project) | 0.137 to 1.679 V | 0.137 to 1.689 V | 0.133 to 1.665 V | dc_levels |
| top-plate driver and switch oxide over VDDA | at most 1.1 (project) | 1.030 | 1.065 | 1.038 | residue |
| latch both-set fires | 0 (project) | 0 | 0 | 0 | latch |
| D1 and D0 overlaps, every latch | 0 (project) | 0 (sine, settle, burst, dc_levels) | 0 (settle, burst, dc_levels) | 0 (settle, burst, dc_levels) | whole converter |
| cal_range, smaller direction | at least 20 mV | 47.8 mV | 36.9 mV | 58.9 mV | range (slice configuration) |
| droop, 100 us at 85 C | at most 3 mV | 0.0064 mV | 0.0008 mV | 0.0040 mV | droop |
| bias_startup | at most 500 ns | 58.3 ns | 84.8 ns | 47.6 ns | startup |
| offset_cal, worst of 10 samples (model on block runs) | at most 2 mV | 1.08 mV | 1.04 mV | 0.80 mV | calibration |
| calreach, decisions to correct 20 mV | at most 128 (project) | 47 | 44 | 46 | calreach |
| calreach, offset left after 128 decisions | at most 2 mV (project) | 0.40 mV | 0.75 mV | 0.44 mV | calreach |
| calreach, cal latch both-set fires | 0 (project) | 0 | 0 | 0 | calreach |
| flow_setup, worst of slow and fast, 5 percent derate | at least 0 ns | 0.124 ns | | | flow |
| flow_hold, worst of slow and fast, 5 percent derate | at least 0 ns | 0.123 ns | | | flow |
| flow_drc, router and antenna violations | 0 | 0 | | | flow |
| logic testbench failures and unknown outputs | 0 | 0 and 0 | | | logic |

The crossings of signoff/cicar_cross.toml run the residue bench and twelve
extreme codes (0, 255, 1, 254, 2, 252, 3, 234, 63, 192, 64, 191, each frame
nearly full scale from the last) at low supply and high temperature, where
leakage on the top plates is worst. Their figures, from the same run, are
given below.

| Row (project) | Limit | fs, 1.62 V, 85 C | ff, 1.62 V, 85 C | Bench |
|---|---|---|---|---|
| worst code error of the twelve extreme codes | at most 1 code | 0 | 0 | dc_extremes |
| D1 and D0 overlaps, every latch | 0 | 0 | 0 | dc_extremes |
| top-plate residue at the R1 cal fire | at most 0.05 LSB | 0.0118 LSB | 0.0039 LSB | residue |
| lowest top plate over the run | at least 0 V | 0.134 V (both benches) | 0.136 V (residue) | residue, dc_extremes |
| highest top plate over the run | at most 1.98 V | 1.748 V (dc_extremes) | 1.675 V (residue) | residue, dc_extremes |
| top-plate driver and switch oxide over VDDA | at most 1.1 | 1.043 | 1.038 | residue |

The planted faults were each caught in that run. A bridge capacitor twice its
size (tests/faults/double_bridge.patch) brought the model's SNDR to 30.8,
30.8 and 30.9 dB at tt, ss and ff. A step-latch driver at a tenth of its
size read code error 16 at ss in the settle bench (settling 5.71 ns there,
inside the 6 ns row). Two swapped CUR groups gave 4,691 logic testbench
failures, and unequal load resistors in the slice layout failed LVS.

The spectrum of the tt sine record is plotted below. The PNG is generated by
`python/cicar/plots.py` (it needs matplotlib) from the codes that the sine
bench writes (`sine_codes.txt` in its run folder); this one comes from the
sine run at tt of the clean-clone run of 2026-12-21 at 05:30, with the
extracted slices.

![Sine spectrum at tt](doc/sine_spectrum.png)

### Changes after that run

The control, the sampling chain and the calibration testbenches changed
after the run above (commit 1b5dbef). The bias-good count is 16 periods
instead of 64, the first 32 calibration decisions after a reset are coarse
(two packets a frame) and READY follows 40 decisions, every input switch is
sized to its capacitor, and every block of the core has its own VDDA branch.
The clean-clone `.ci/run` of that commit, started on 2026-12-21 at 12:01 on 8
cores, did not end green: both dc_extremes runs of signoff/cicar_cross.toml
hit their 20-minute time-out while the machine ran other simulations beside
CI (load about 10 on 8 cores), so that configuration ended SIGNOFF FAIL. A
single ff_low_hot run of that bench under the same load then read every
extreme code exact in 1,280 s (21.3 minutes). The time-out is now 40
minutes, and CI has not been run again since. The figures
marked CI below come from the main configuration of that run, the others from
single `signoff sim` runs (8 cores, one corner each, extracted slices),
except the READY delays, which come from the Icarus testbench of the
control. A single burst run took 920 s at tt, against about 1,600 s for the
previous 1.34 us run.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| wake_us, EN to the first DVALID after which every code is within one code | at most 2 us, 1 us stretch | 0.1826 us | 0.1827 us | 0.1825 us | burst (CI) |
| DVALID strobes after the wake, held correction change (integrator) | | 6, -0.10 mV | 6, -0.09 mV | 6, -0.12 mV | burst (CI) |
| dc_levels, worst code error | at most 1 code | 0 | 1 | 0 | dc_levels (CI) |
| settling, latch edge to 0.5 LSB | at most 6 ns | 2.771 ns | 3.435 ns | 2.532 ns | settle (CI) |
| READY after RST_N, worst of four cases | at most 2 us (project) | 1.812 us | | | logic |
| READY after a dropped correction | at most 2 us (project) | 1.799 us | | | logic |
| calreach, decisions to correct 20 mV | at most 128 (project) | 24 | 21 | 24 | calreach |
| calreach, offset left at READY | at most 2 mV (project) | 0.18 mV | 0.14 mV | 0.23 mV | calreach |
| offset_cal, worst of 10 samples (model on block runs) | at most 2 mV | 0.91 mV | | | calibration |
| sine_tt, SNDR | at least 45 dB | 48.81 dB | | | sine, 2,981 s |
| power_active | at most 3 mW | 1.404 mW | | | sine |
| flow_setup and flow_hold | at least 0 ns | 0.129 and 0.139 ns | | | flow |

The sine run prints power by block at tt: preamplifiers 0.431 mW,
comparators, latches and integrators 0.297 mW, sampling chain 0.149 mW,
capacitor drivers, done gates and clock drivers 0.488 mW and bias 0.039 mW.
The same deck with the previous switch and driver sizes, on the same tree,
read 1.4465 mW with 0.1925 mW in the sampling chain and an SNDR of
48.89 dB, so the sizing cost 0.08 dB (two codes of 64 differ, both 0.25 LSB
above a threshold). The rest of the 0.48 dB below the 49.29 dB of the
earlier run came with the other changes of the tree, whose record runs with
READY high and fine background packets from 0.19 us, and it has not been
separated further.

## 3. Records

Records too long for CI are make targets. Their results, failures included,
are recorded here and in the datasheet.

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
The slice is 206.1 um by 192.0 um, 39,568 um2, and the three slices take
118,704 um2 (reported, not bound). The plot is made by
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
co-simulated control. It runs at about 15 to 16.5 CPU-minutes per simulated
microsecond at tt, against 14 in the plan (single `signoff sim` runs on an
idle machine: settle with schematic slices, 537 CPU-seconds for 0.6 us, and
sine with extracted slices, 2,736 CPU-seconds for 2.76 us); the
three attempts to cut the rate are in doc/design_notes.rst, notes 1.7 and
1.10. `make sim` runs one dc_levels record at tt and the model on the same inputs, about 17 CPU-minutes.

`.ci/run` prints its wall time and the CPU-minutes of every process it
started. The clean-clone run started on 2026-12-21 at 05:30 on 8 cores
(commit 930396a) took 79 minutes and 435.0 CPU-minutes. Model records
(`make records`, at the lowest priority) ran beside it for part of that
time, so its wall time is longer than an idle machine gives, while its
CPU-minutes count its own processes only. The run before the top-plate
change (2026-12-20 at 23:21, 8 cores) took 74 minutes and 421.2
CPU-minutes. The crossing configuration added about 40 minutes of
simulation, and dropping the range bench from the main configuration saved
about 20. That is over the plan's 300 CPU-minute ceiling, and a 2-core
machine would need well over its 120 minutes, so the budget stands unmet in
signoff/pending with its three attempts.

The table below sums the elapsed time of the simulations in each run folder
by bench in the run of 05:30 (all corners, or all samples), from the
`rusage` lines of the ngspice logs. The machine was loaded beyond its 8
cores for much of the run, so these minutes read up to about 15 percent
above CPU time. The flow, logic, leak and startup benches print no such
line and are left out.

| Bench | Runs | Minutes |
|---|---|---|
| burst | 3 | 80 |
| calibration (10 samples a corner, block runs and the model) | 30 | 68 |
| dc_levels (with the model's block runs) | 3 | 67 |
| sine | 1 | 55 |
| droop | 3 | 36 |
| settle | 3 | 34 |
| planted fault weak_latch_driver (settle) | 3 | 34 |
| dc_extremes (crossings) | 2 | 33 |
| calreach (with the model's block runs) | 3 | 33 |
| residue, main configuration and crossings | 5 | 13 |
| model | 3 | 6 |
| latch | 3 | 6 |
| planted fault double_bridge (model) | 3 | 6 |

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
