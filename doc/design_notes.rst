.. ----------------------------------------------------------------------
.. design_notes.rst  Design failures met while building, causes and fixes
.. ----------------------------------------------------------------------

===================
CICAR design notes
===================

Each note gives a failure met while the converter was built, its cause and
the fix. Figures name the run that gave them. All are transistor schematic
runs unless a note says otherwise.

1. Converter and simulation
===========================

1.1 Whole-converter netlist too large to simulate
-------------------------------------------------

The first assembled converter held 4,361 transistors, 2,964 of them in the 78
bottom-plate switch cells (38 transistors each, gating and break-before-make in
every cell). ngspice with the kit's continuous models needs about 1 MB and a
share of set-up time for every transistor instance, and the set-up grows
close to the square of the count: 1,000, 2,000 and 4,000 kit transistors took
28 s, 101 s and 370 s to load, with 1, 2 and 4 GB of memory (inverter chains
on this machine). A 0.4 us run of that converter had not finished after
10 minutes.

The switch cell was rebuilt as the switches alone, both sides of one
capacitor position in one cicar_capsw of 8 transistors, with VREFP passed by
a PMOS and VREFN by an NMOS. Gating and break-before-make moved to
cicar_capdrv, one per capacitor position and preset class, which serves every
C-net that shares the same preset (21 drivers instead of 78 gating copies).
The kit buffers of the core drivers were replaced by cicar_inv and
cicar_buf, and the top cell lost the input buffers in front of the bridges.
The converter now holds about 1,900 transistors.

1.2 Transient step collapse with the co-simulated control
---------------------------------------------------------

With the control in d_cosim, ngspice lowers trtol from 7 to 1 for every
XSPICE instance, and the whole converter needed 6,942 time points for 200 ns
(median step 20 ps), against 772 points for 40 ns of the core alone. The
control's outputs switch on clock edges and are not timing-critical, so the
benches restore the usual trtol with xtrtol=7 and use the KLU solver (the
factor time was 29 percent of the run with the default solver).

1.3 Bottom plates moved before the top plates opened
----------------------------------------------------

The first assembled core drove the top-plate switches through a minimum kit
NOR and a small inverter, and the bottom-plate SAMPLE through four sized
inverters. The bottom input switches turned off, and disturbed the bottom
plates by up to 0.2 V, about 0.1 ns before SAMPTB had turned the main PMOS of
the top-plate switches off. The top plates took that charge, and every C-net
converted with a residue about 62 mV (12 LSB) too high (settle bench at tt,
codes 51 for 63.5 LSB and 204 for 192.5 LSB). The top-plate path is now a
4x NOR with two sized inverters, and the bottom-plate path has nine more
small stages. A one-C-net bench then gives the 0.5 LSB state-1 residue as
2.9 mV at tt, 2.6 mV at ss and 2.9 mV at ff, against 2.7 mV expected.

1.4 Two codes off at ss (open)
------------------------------

At ss the dc_levels bench reads 144 for level 143 and 172 for level 170,
while the other fourteen levels and all sixteen at tt and ff are exact, and
the settle bench resolves every near-tie case at ss. Both levels follow the
128 level and differ in their group c and d decisions. The cause has not
been found. Candidates are preamplifier or comparator memory between steps
at ss, the few calibration packets that have passed by then, and the
integration method: slice block runs at ss gave wrong comparator decisions
for inputs of 0.3 mV, and in one run 15 mV, with trapezoidal steps of 0.1 to
1 ns, and decided correctly down to about 0.1 mV with Gear integration. The
converter benches still use trapezoidal integration. The row
stays in signoff/pending with this figure.

1.5 Power-down current at ff (open)
-----------------------------------

With EN low and CLK running, VDDA draws 0.094 uA at tt and 0.031 uA at ss, but
15.2 uA at ff and 85 C (powerdown bench). A slice block run shows that an
off standard PMOS of L = 0.15 leaks about 57 nA per um at ff and 85 C, and
the sampling and capacitor drivers hold tens of um of such devices (60 um in
the SAMPLEB driver alone). This is the likely cause, not yet confirmed. In the
slice, L = 0.25 on the comparator and latch output inverters brought the
leakage from 973 nA to 8 nA, and the drivers need the same treatment. The
row stays in signoff/pending.

1.6 Residual offset over mismatch at ss and ff (open)
-----------------------------------------------------

After 128 calibration decisions three of ten ss samples stay at 2.76 to
3.39 mV and one ff sample at 2.31 mV, while every tt sample is within
1.57 mV (calibration bench, 10 fixed seeds a corner). In the 20 mV forced
case of ff sample 1 a cal latch had both outputs high at fire 115, which
the bench reports as an error. Neither cause has been found. The row stays
in signoff/pending.

2. Capacitor network
====================

2.1 Top plates not at VCM after a short track at ss
---------------------------------------------------

With a 5 ns track the ss threshold errors of one C-net were 0.15 to 0.20 LSB,
and X was still 1.2 to 1.7 mV from VCM when SAMPT fell. At ss and -40 C the
LVT NMOS of the top-plate switch barely conducts at 0.9 V, so only its PMOS
resets X. The PMOS was sized for 2.7 kohm at ss, and the full 8 ns track of
the frame gives a worst threshold error of 0.07 LSB at every corner
(C-net block bench, 38-transistor switch cell).

2.2 Input switch slower than 50 ps at ss
----------------------------------------

The LVT input transmission gate has a conductance dip around 0.8 to 0.9 V at
1.62 V and -40 C. Its on-resistance times 4 Cu is 46 ps at tt and 178 ps at
ss. Meeting 50 ps at ss would need about 3.5 times wider devices. This is not
fixed, because tracking from 50 ohm still settles many time constants within
the 8 ns track.

2.3 Reference charge lost at the start of tracking
--------------------------------------------------

SAMPLE closes the input switch at once, while the reference switches open
only after SAMPLE has passed the driver's NOR and two inverters, so for about
0.1 ns a reference and the input share the bottom plate. This costs
reference current only and has no effect on the sampled charge, which is
taken at the end of the track. It is not fixed.

3. Control and clock gate
=========================

3.1 Packet charge overlapped the cal latch clear
------------------------------------------------

When EN fell during a packet charge, the cal latch was cleared on the falling
edge before the stop while PCHG was still high. The packet state now follows
the run mode rather than the synchronised EN, so CLRC holds until PCHG has
fallen on the stopping edge (logic testbench).

3.2 Integrator reset in power-down
----------------------------------

RSTI would have risen in power-down once the 100 us count expired, moving the
held correction while the bias was off. RSTI now rises only at the next
enable.

3.3 Done gate too slow
----------------------

The first done gate took 0.276 ns at ss from the last latch to PRE, and
0.78 ns from PASTN to PRE off. Wider stack and output devices give 0.247 ns
and 0.41 ns (done gate block bench).

3.4 Time step floor in the clock-gate bench
-------------------------------------------

A run with a 5 ps print step aborted with "timestep too small" at the first F0
after wake-up. Steps of 10 ps and more run, and 200 ps gives the same edge
delays within 0.5 ps.
