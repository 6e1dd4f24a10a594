# CICAR

CICAR is an 8-bit, 25 MS/s successive-approximation ADC hard macro for a SKY130
microcontroller. It resolves two bits per step with three comparators, each
behind its own bridged capacitor network, and converts in five cycles of a
125 MHz clock. Comparator offsets are removed in the background: while the
top plates are shorted to VCM each comparator fires once, and its decision
moves one charge packet into a passive switched-capacitor integrator that
drives an auxiliary pair in the comparator's preamplifier. The macro powers
down between bursts.

## 1. Block diagram

```
 VINP,VINN --50R-- input switches --+-- C-net 1 (presets 1/4) -- slice 1 --+
 VREFP,VREFN ---- reference switches+-- C-net 2 (presets 2/4) -- slice 2 --+-- 12 step latches
 VCM ---- top-plate switches -------+-- C-net 3 (presets 3/4) -- slice 3 --+   |
                                                                              v
                 done gates, capacitor drivers (cicar_capdrv) <----------------+
 slice = preamplifier with aux pair + StrongARM comparator + 4 step latches + cal latch + integrator
 CLK -- clock gate (VDDD) -- LATCH, ARM_a..d, ARM_CAL, SAMPLE
 conversion control (SystemVerilog, d_cosim): selects, CUR, PAST, CLR, packet phases, BIAS_EN, DOUT, DVALID, READY
```

## 2. Results

The figures below come from transistor schematic runs of `signoff sim
signoff/cicar.toml BENCH --corner C` on this machine, one corner a run, with
nominal devices (no mismatch draw). The slice is not drawn yet, so no figure
comes from an extracted layout, and the Python model is not built yet.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| sine_tt, SNDR at fin = 7/64 fs | at least 45 dB | 48.8 dB | | | sine |
| power_active | at most 3 mW | 1.22 mW | | | sine |
| dc_levels, worst code error | at most 1 code | 0 | 2 (open) | 0 | dc_levels |
| settling, latch edge to 0.5 LSB | at most 6 ns | 1.68 ns | 2.39 ns | 1.32 ns | settle |
| near-tie cases, wrong codes | not bound | 0 of 3 | 0 of 3 | 0 of 3 | settle |
| wakeup, EN to first good DVALID | at most 2 us | 0.551 us | | | wakeup |
| power_down, VDDA current | at most 5 uA | 0.094 uA | | | powerdown |
| cal_range, smaller direction | at least 20 mV | 43.7 mV | | 56.1 mV | range |
| bias_startup | at most 500 ns | 58.3 ns | | 47.6 ns | startup |
| offset_cal, after 128 decisions | at most 2 mV | 0.35 mV | | | calibration |
| decisions to calibrate 20 mV | not bound | 54 | | | calibration |

Empty cells were not run by hand. `make test` runs every row at every corner
it names, with the mismatch samples of the offset row, and its report
(build/signoff/cicar/report.json) holds those figures. The unmet dc_levels
corner and the parts not built yet stand in `signoff/pending`.

## 3. Set-up

Two commands set up and check a fresh machine:

```
make sim     # the typical conversion: sine record of the whole converter at tt
make test    # pytest, then signoff run on every configuration in signoff/
```

The project needs the `signoff` sign-off tool, with ngspice 45, Verilator,
Icarus Verilog and the SKY130 PDK under `PDK_ROOT`. The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. Rows that
are not met yet, and parts that are not built yet, are listed in
`signoff/pending`, which `make test` prints.

## 4. Simulation rate

The whole converter holds about 1,900 transistors and one instance of the
co-simulated control. Measured on this machine with the KLU solver, it runs at
about 18 CPU-minutes per simulated microsecond at tt (sine bench, 3,193
CPU-seconds for 2.95 us) and 20.7 at ss (settle bench, 943 CPU-seconds for
0.76 us), which
is worse than the 8 CPU-minutes of the plan. The causes and what was done are
in doc/design_notes.rst, section 1. Every whole-converter bench sets its time
limit to about twice its measured time.

## 5. Files

The table below lists where each part lives.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| rtl/ | conversion control in SystemVerilog and its co-simulation wrapper |
| benches/ | ngspice testbenches of the specification rows |
| python/cicar/ | code extraction, SNDR, trip points and bench drivers |
| tests/ | pytest tests, the logic testbench and planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table and design notes |
