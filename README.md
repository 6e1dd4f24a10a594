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

RESULTS_TABLE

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

RATE_TEXT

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
