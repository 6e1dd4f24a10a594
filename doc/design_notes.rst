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

1.4 Two codes off at ss
-----------------------

At ss the dc_levels bench read 144 for level 143 and 172 for level 170. The
cause was the top-plate reset, not the integration method. The top-plate
PMOS was about 2.7 kohm at ss against about 300 fF, so about 1 percent of a
full-scale F0 input step was still on the top plates at the R1 calibration
fire. Without mismatch that residue decided the fire, and every upward level
step pushed the correction the same way. A short core deck at ss gave the
same codes with trapezoidal and Gear integration (Gear cost 1.53 times the
analysis time), so the converter benches stay trapezoidal.

The top-plate PMOS is now 40 um in two fingers, each C-net has a PMOS short
across XP and XN and another across YP and YN, and SAMPLE rises two stages
after SAMPLE_I at F0 (a kit NAND in the delay chain) while its fall at F1
keeps the full delay. The bridge was re-derived for the new Cp on Y (21.2 fF,
Cb 17.55 fF). The residue bench gives 0.0078, 0.00067 and 0.0022 LSB at ss,
tt and ff, against 0.18 LSB with a 30 um PMOS alone, and dc_levels reads all
sixteen levels exactly at ss (schematic slice).

With the landed design the shorter lead-in alone had moved the ss codes (128
read 127, 143 and 170 exact), which showed that the codes depended on the
history of packets before them.

1.5 Power-down current at ff
----------------------------

With EN low VDDA drew 15.2 uA at ff and 85 C. The leak bench, which gives
every block of the core its own supply, read 12.4 uA on those cells: drivers
5.71, sampling chain 3.42, done gates 2.42 and clock buffers 0.84 uA. An off
standard PMOS at L = 0.15 leaks about 57 nA per um there. Every PMOS that is
off while powered down in the capacitor drivers, the sampling chain and the
done gates is now high-Vt and about 30 percent wider, and the comparator and
latch output PMOS are 0.25 um long. The leak bench then reads 0.877 uA at ff with drawn slices,
of which 0.834 uA is the LATCH and ARM buffers.

Making every PMOS high-Vt first gave code errors of up to 4 at ss. The
high-Vt output PMOS of cicar_buf slowed the LATCH and ARM rising edges, and
comparator 1 then decided against a -12.8 mV preamp output while its input
was +2.2 mV. cicar_buf stays standard-Vt, which leaves its 0.83 uA.

1.6 Residual offset over mismatch at ss
---------------------------------------

Two of ten ss samples stay at 5.62 and 7.13 mV after 128 decisions
(calibration bench, schematic slice, seeds 7 and 8). The loop does not stop
short: it dithers from about 20 decisions on. With packets stopped the trip
lies 3.5 to 7 mV from the loop's equilibrium, read through the cal latch or
through latch A and with the top plates open or shorted, so something that
is present only while packets flow moves the decision at the cal fire. The
dump ends about 0.4 ns before each fire. Aux pair and preamp settling after
the dump and the shared VBN node were the suspects.

The bench then moved to the converter's phase order (note 4.3) and to one
drawn slice a sample. In a clean-clone run of 2026-12-20 at 14:21 six ss
samples stopped on a trip-search fire that did not resolve. Once the search
accepted such fires (note 4.5), the clean-clone run of 2026-12-20 at 18:49
read at most 0.64, 0.56 and 0.53 mV over the ten samples at tt, ss and ff.
The old 8 ns schedule, whose dump overlapped the packet charge, is therefore
the likely cause of the ss figures above. That is not confirmed, because a
seed now draws one slice instead of three.

1.7 Lead-ins, saved nodes and transistor count
----------------------------------------------

The whole-converter benches read codes from 174.5 ns on, once the bias has
started at ss, and save only the nodes that their figures use. dc_levels
fell from 1.12 to 0.84 us of simulated time and settle from 0.76 to 0.6 us.
The N-line and dummy drivers lost their preset logic (cicar_capdrv_direct,
cicar_capdrv_dummy) and the pin buffers went, 128 transistors in all, but
iterations and time points rose by about 4 percent with the faster top-plate
switching, so the rate stays near 15 CPU-minutes per simulated microsecond
at tt (settle bench with schematic slices, 537 CPU-seconds for 0.6 us).

1.8 Step latches set again after a clear at ss
----------------------------------------------

With the drawn slices, the settle bench at ss converted its 64.5 LSB case as
192. All three group-a latches had been set in the frame before, and CLR
from a kit buf_2 rose in 2.5 ns through the slices' extracted wiring and fell
before the latches had cleared, so their hold loops set them again before
ARM_a. CLR, CLRC and PDMP are now driven by buf_8.

1.9 Drawn slices at ss
----------------------

With the slices simulated from their extracted layout, the ss settle bench
read four cases one code high (63.5, 127.9, 143.9 and 131.9 LSB) against one
(143.9) with schematic slices, and dc_levels read 64 for 63 and 128 for 127.
At tt three near-tie cases read one code off. Every error was toward the
upper code. The cause was the drawn preamplifier, whose slow output carried
the top-plate swing of the sampling edge into the step-a decision and moved
its threshold down by up to 4 mV, with the loop settled as well as before
bias-good (note 4.6). Both rows stayed within their one-code limits. The
sine record at tt read two step-latch edges outside their arm windows
(latch_strays, not bound), which the schematic slices never showed. With
the faster preamplifier of note 4.6, dc_levels reads every level exact at
tt, ss and ff, the settle bench reads 1, 2 and 1 near-tie cases one code
off, and the sine record and dc_levels read no stray latch edge (clean-clone
run of 2026-12-22 at 06:42).

1.10 Solver options and the rate (open)
--------------------------------------

These figures come from `signoff sim signoff/cicar.toml settle` and
`dc_levels` runs with the extracted slices, and from shortened copies of the
settle deck run in pairs. In the settle bench at tt, 75 percent of the
transient is device evaluation, 12 percent KLU factoring and 20 percent of the time points are
rejected, all on truncation error. Set-up takes 33 to 44 CPU-seconds a run.
CPU times of bit-identical runs ranged from 578 to 821 seconds with machine
load, so option sets were compared by iterations and time points and in
paired runs. With bypass=1, abstol=1e-10 and vntol=1e-4 the transient ran
about 20 percent faster in paired runs, and every code of settle at tt and
ss and of dc_levels at ss was unchanged, but settle_ns moved from 3.241 to
3.559 ns at ss and from 2.693 to 2.659 ns at tt. bypass=1 alone turned the
131.9 LSB near-tie at tt from 132 to 131, and xtrtol=10 did the same. The
options were not adopted. At ss the settling figure is set by the third
comparator of group a in the 192.5 LSB case, which decides 0.35 to 0.45 ns
after the first, and the figure is read at the first time point past the
band, 160 to 200 ps apart there.

About a fifth of the accepted points fall in the 250 ps after each CLK edge,
many of them short steps after the source's breakpoints. Edges of 300 ps at
the CLK pin instead of 100 ps, with the same mid-level times, cut Newton
iterations by 4.9 percent and accepted points by 5.3 percent in paired
0.25 us settle decks at tt. That is short of the quarter the budget needs,
and the pin stimulus was left as it was. Three attempts have now fallen
short, so the rate stays in signoff/pending, and the simulated time is what
the model of the next stage has to cut.

1.11 Supply branches and the operating point
--------------------------------------------

The first split of the core's VDDA put a 0 V source in each block's branch,
so that the sine testbench could read power by block. Short sine runs of the
whole converter at tt (0.36 us) then stopped with "timestep too small" at the
first time point or within 30 ns, depending on which branches were present.
The operating point is solved while the control still drives CLR low, so the
step latches are free, and their symmetric metastable state is a valid DC
solution. Without the sources, plain Newton failed and dynamic gmin stepping
found clean latch states (VDDA 5 to 23 nA). With them, Newton went straight
to metastable latches (32 uA in the capacitor drivers, 47 uA in the slices).
The branches are now 10 mohm resistors, read as @r.xdut.xcore.r<block>[i],
which add nodes but no branch rows, and the same short run started cleanly
(46 s for 60 ns). The fragility stays. In the clean-clone run of
2026-12-21 at 12:01 every ff and crossing run started from an operating
point solved without gmin stepping, the ff burst and dc_levels runs with
3.0 uA from VDDA and the ff_low_hot crossing with 37 uA, which points to
metastable latches. Both crossing dc_extremes runs then exceeded their
20-minute time-out on a machine loaded to about 10 on 8 cores. A single
ff_low_hot run afterwards, from the same kind of operating point and under
the same load, read every extreme code exact in 1,280 s, so the time-out and
not a stall ended those runs. Holding CLR high until the control has been
reset would still give the latches one operating point.

1.12 Series sources in the core testbench
-----------------------------------------

The decision bench puts a slow ramp in series with each slice input, in a
copy of the core netlist. Written as a voltage-controlled source driven by a
ramp node, it made the transient of the whole core stop with "timestep too
small" at 1.1 ns, at ss with nominal devices, while the same deck with 0 V
sources in its place ran. A voltage source with the ramp written out as a
PWL works. The same controlled source runs in the slice fixture.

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

2.4 Top plates leaked at low supply and high temperature
--------------------------------------------------------

At fs and at ff, each at 1.62 V and 85 C, the residue bench converted the
top code centre of its set-up frame as 252, with all three group-d latches
deciding low. During groups a and b the LSB node Y swings by about 0.71 V
either way, and the opening LVT PMOS switches lifted its common mode, so YN
reached 1.69 to 1.70 V, 70 to 80 mV above VDDA. Every LVT PMOS on a top plate
then conducted through its drain junction and its channel: about 3.5 uA for
the 40/0.35 switch to VCM and 1.4 uA for the 10/0.35 shorts at ff and 85 C,
and about three times more at fs. A standard-Vt PMOS of the same size leaks
under 1 pA but is 6.4 Mohm at ss and -40 C, which would undo the reset of
note 1.4. Parking the unreached Y units at mid-level would halve the Y swing,
but it moves every group-a and group-b threshold by about 7.5 LSB.

Each plate now has one standard-Vt NMOS of 4/0.15 to VCM, and the shorts are
gone. The gate line TOPG is bootstrapped by cicar_topdrv: a 1.08 pF MIM
capacitor is charged to VDDA while the switches are off, and its bottom plate
is then taken from 0 to VCM, so TOPG reaches about 0.85 (VDDA + VCM). A block
run with the core's 12 switches and 60 fF of route gave 2.27 V on TOPG at ss
and 2.50 V at ff, and 0.31 kohm for one switch at ss and -40 C. With its gate
at 0 the switch leaks 0.12 nA at ff and 85 C with its plate at 0 V, and an
NMOS plate has no junction to VDDA, so only a plate below ground could
conduct. The Y parasitic fell from 23.1 to 9.5 fF at tt (AC runs of the
C-net), so the bridge was re-derived as 3.785 x 1.98 um (Cb/Cu 1.109).

The crossing configuration signoff/cicar_cross.toml now runs the residue
bench and a bench of twelve extreme codes at both crossings. In
`signoff sim` runs of 2026-12-21 (extracted slices), the residue bench
converted its set-up frames at fs and ff with 1.62 V and 85 C, with a
residue of 0.0118 LSB at fs, and the plates stayed between 0.106 and 1.711 V
at ss and between 0.134 and 1.680 V at fs with 1.62 V and 85 C.

2.5 Bottom plate of the boost capacitor below ground
----------------------------------------------------

The first topology precharged the top of the boost capacitor to VCM and
drove its bottom plate from 0 to VDDA, with the pass device's gate at VCM.
The pass device then had only the top plate's rise above VCM as drive, so
TOPG lagged the top plate by 1.8 V at ss when the bottom plate rose and led
it by 1 V when it fell. The first would overstress the recharge PMOS and the
second forward-biased the well that the pass device shares with the top
plate (block runs with the 12 switch loads). The driver now precharges the
top plate to VDDA and takes the bottom plate to VCM through xmc, whose gate
is TOPG, so the bottom plate cannot move before TOPG is up.

That version first let the bottom plate go as ON rose. Before TOPG had
turned xmc on, the charge TOPG took from the top plate pulled the floating
bottom plate to -0.55 V at ff, forward-biasing the junctions of xmb, xmc and
xmzn. xmb is now released two gate delays after ON rises and is 24 um wide,
which holds the bottom plate within 50 mV of ground. The residue bench now
prints the highest gate-to-source or gate-to-drain voltage of the driver and
the switches as a ratio to VDDA: 1.065 at ss, 1.038 at ff and 1.043 at fs
with 1.62 V and 85 C (`signoff sim` runs of 2026-12-21). The remainder over
1 is edge overshoot on the logic nodes of the driver.

2.6 Bootstrapped gate not boosted in the slice testbenches
----------------------------------------------------------

The slice fixture kept its top plates shorted for the whole calibration
phase, so the bootstrapped gate never had an off phase and sat at VDDA,
where the standard-Vt switch is almost off at ss. calreach at ss then read
1.68 mV left after 128 decisions. The fixture now opens its top plates
during every clear pulse, as the converter does between F1 and F0, which
boosts the gate every period. calreach then read 44 decisions and 0.75 mV
at ss, and 47 decisions and 0.40 mV at tt (`signoff sim` runs of
2026-12-21, extracted slice). In the converter the gate is boosted every
frame. While powered down it is held on without a boost and decays to about
VDDA, which still holds the plates at VCM against leakage.

2.7 Top-plate share of the slice fixture
----------------------------------------

The calibration decks scale their bottom-plate ramps by an assumed top-plate
share of 0.85. AC runs of the fixture on the extracted slice gave 0.728,
0.756 and 0.746 at tt, ss and ff with the PMOS top-plate switch, so the
offsets printed before were 12 to 17 percent larger than the offsets at the
comparator input. With the NMOS switch the share is 0.854, 0.870 and 0.827,
within 3 percent of the constant, which stands.

2.8 Sampling order after the switch sizing
------------------------------------------

With every input switch sized to its capacitor, shrinking each stage of the
SAMPLE path in proportion made SAMPLE fall 40 ps earlier at tt and cut the
time from the top-plate switches opening to the input switches opening from
0.328 to 0.288 ns, because the first of those stages loads the kit NAND that
sets most of the delay. That stage is now 7/14, which keeps the F1 delay at
0.711, 1.004 and 0.580 ns at tt, ss and ff (0.714, 1.010 and 0.583 ns before)
and the order at 0.325, 0.436 and 0.257 ns (core runs with the residue
stimulus and extracted slices).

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

3.5 Control timing through the stock flow
-----------------------------------------

The first routed control missed setup by 0.40 ns at the slow corner on the
half-period path from the Q inputs to the DOUT flops, because synthesis
mapped the group counts onto the kit's full adder (1.0 ns). With the adder
map left empty, that path met with 0.26 ns. The CLRC output then missed by
0.047 ns, because the set flop dfstp_1 has 1.25 ns from clock to output on a
two-edge output, and forbidding it alone made synthesis pick dfsbp_1
(1.49 ns, -0.259 ns). Every set flop is now in the flow's don't-use list, so
reset flops with inverters take their place, and setup slack is 0.124 ns at
the slow corner and 1.273 ns at the fast one, with hold slack 0.123 ns at
the fast corner (`flow/run.sh`, 5 percent derate). The thinnest path is
PDMP, read back by the calibration count at the next rising edge.

3.6 Wake-up read without DVALID
-------------------------------

The burst testbench read DOUT 52 ns after every sampling edge from EN on,
whether or not DVALID was high, and its run ended 0.34 us after EN while the
first DVALID came about 0.55 us after EN, after the bias-good count of 64
periods. The wake-up figure (0.08 to 0.12 us) was therefore read from codes
that the control never marks valid. The count is now 16 periods (128 ns),
which still covers the 85 ns bias start-up at ss, the testbench reads DOUT
in the middle of each DVALID strobe, and wake_us runs from EN to the first
DVALID after which every code is within one code. The burst run at tt
(`signoff sim signoff/cicar.toml burst --corner tt`, 8 cores) gave
0.1826 us, six strobes and a held correction moved by 0.10 mV
(integrator) across the power-down and the wake, in 920 s of simulation
against about 1,600 s for the old, longer run.

3.7 READY 5.1 us after a reset
------------------------------

After RST_N, or a power-down longer than the hold, READY waited for 128
single-packet decisions, 5.1 us. The first 32 decisions after an integrator
reset are now coarse, with the packet charged and dumped twice in the frame,
and READY rises after 40 decisions, 1.81 us after EN at worst in the
control's testbench.

4. Slice
========

4.1 Latch held both outputs set
-------------------------------

The hold loop of D1 needed only D1 and not CLR, so D1 = D0 = 1 held itself
once both set inputs had fired together. Each side now has one lockout NMOS,
gated by the other side, that both its set and its hold path pass through,
and a PMOS from the other side's internal node pulls its output node high
directly. Both-set then pulls both internal nodes high and collapses, and two
set inputs high together resolve like a cross-coupled pair. The latch keeps
26 transistors. In the latch block bench the old latch held 1.98 V on both
outputs at ff from a both-set start, and the new one falls to 0 V. The
comparator output inverters were not skewed: their switching point cannot be
brought much below the NMOS threshold, and the losing output peaks at 0.12 V
on a tie at ff.

4.2 Trip search of the calibration bench
----------------------------------------

The trip ramp spanned about 3 mV one way, so a trip outside it was printed as
the window edge. The bench now ramps over +-10 mV in 1 mV steps both ways,
then over +-2.5 mV in 0.25 mV steps, and reports the worse direction. A trip
beyond the fine window keeps its coarse value. A search run from a second
deck with the integrators preset by .ic put the trip more than 1 mV away
from the loop deck's, so the whole sample is one deck.

4.3 Calibration bench phases against the drawn slice
----------------------------------------------------

On the extracted slice at ss the calreach bench stopped at its first ramp
fire with neither latch output set. Layout capacitance slows the slice at
ss: LATCH to CP takes 0.85 ns against 0.25 ns on the schematic (41 fF on
CP), and the cal latch sets 2.6 to 3.2 ns after CLK against 0.7 to 1.4 ns,
with 49 fF on CD1. That is about 1 ns over the 2 ns that the plan gives the
comparator and latch at ss. The bench also charged the packet 1.3 ns after
each fire and dumped it 0.4 ns after the charge, a schedule the converter
never sets. At tt the calint's packet-switch gate H1 turns off 3.5 ns after
PCHG falls, so the dump overlapped the charge and each fire moved the
integrator by 16.7 mV (10 decisions for 20 mV).

The bench now fires every 16 ns and follows the converter's order: charge
after LATCH falls, clear at 8.2 ns, dump 4 ns after the charge ends. Latch A
is read over its whole period in the trip search. The slice fixture drives
LATCH and ARM through cicar_buf and CLR, CLRC and PDMP through buf_8, as the
converter does. calreach then gives 47 and 46 decisions with 0.25 and
0.34 mV left at tt and ff. At ss a fine-ramp fire near
the trip could leave latch A clear, which note 4.5 deals with. The 16 ns
period costs about 1.5 times the CPU time of the old 8 ns one, so the
calibration bench now draws one slice a sample (10 to 13 CPU-minutes on a
loaded machine) instead of three.

The droop bench moved to the same order. Its first 16 ns version set the
period in the deck's parameters but kept 8 ns in its control section, so
every measurement window fell inside calibration and found no latch A
edges. The deck now checks its CLK edges against the control section's
timing and stops when they differ, and it stops on a failed measurement
instead of reusing an earlier vector of the same name. With the 8 ns
schedule the ss loop had not flipped after 128 fires. In the converter's
order it flips at decision 38, and drift_mv reads 0.0016, 0.0039 and
0.10 mV at tt, ss and ff (85 C, extracted slice, `signoff sim
signoff/cicar.toml droop --corner C` and the clean-clone run of 2026-12-20
at 18:49). The ff figure is one ramp
step, from a fire left undecided at the trip, and the integrator moved
0.01 mV.

4.4 Layout
----------

The first extraction left the top-row integrator units open because the
metal-4 rail above the array was missing. The first extracted comparator had
a zero-input trip of +9.3 mV from unbalanced wiring on its decision nodes
(DP to XN 2.97 fF with no mirror on DN). A mirrored comparator row with the
tail split in two brought it to -0.5 mV. At ss the range bench then saw fires
that decided late, with 62 and 76 fF on CP and CN. A 1.7 um device pitch and
trunks moved next to the rows gave 42 and 49 fF, and the packet nodes went
from 26 fF of wiring to 8 fF once the packet switches were placed beside
their capacitors.

Magic extracts the 0.69 um res_high_po as res_high_po_0p69, whose model gives
13.17 kohm for l = 26 at tt against 12.48 kohm for the generic model of the
schematic, so the extracted loads and degeneration run 5.5 percent high.

4.5 Trip-search fires that set no latch at ss
--------------------------------------------

With the drawn slice at ss, latch A's buffered output rises 3.9 to 4.9 ns
after the LATCH edge for fine-ramp inputs of 0.1 to 2 mV. A fire closer to
the trip can leave latch A clear for its whole period, and the trip readers
stopped on it. The converter already treats such a decision as undecided
(the done gate applies the next presets at F_g, and an undecided cal fire
moves no charge), so the benches now accept it. The trip search counts an
undecided fire as half a decision each way, and the first and last fires of
each ramp must still have decided. The range bench accepts one undecided
fire between its last D0 and first D1. At ss calreach then reads 44
decisions and 0.62 mV left, cal_range in signoff/cicar_slice.toml reads
36.7 mV with one undecided fire, and the ten offset samples read at most
0.56 mV, with 8 undecided fires over their 20 fine ramps. At ff the ten
samples read at most 0.53 mV with none (`signoff sim signoff/cicar.toml
calibration --corner ss` and `--corner ff`, extracted slice).

A search at 8 ns per fire with latch A cleared 4.2 ns after each fire was
tried to save CPU time. It cut calreach at tt from 617 to 559 seconds, but
the clear arrived while late ss decisions were still setting latch A, so two
or three fires in a row near the trip set nothing (ss samples 2 and 10). The
searches were put back on the 16 ns period with the clear at 8.2 ns.

4.6 Preamplifier memory of the sampling edge
--------------------------------------------

At F1 the bottom plates leave the input for the presets of group a, and
their drivers do not switch together. The top plates of a comparator whose
input sits on its step-a threshold swing by about 110 to 140 mV for about
1 ns and are back within 0.5 mV of their final value well before R2. The
drawn preamplifier carried about 40 fF of wiring on each output against
about 9 fF of devices, and its output time constant at ss was 0.78 ns
against 0.16 ns on the schematic (AC runs of the extracted and the
schematic slice, nominal devices). Its output still held about 30 mV of the
swing at R2, so the step-a decision tripped up to 4 mV below the
calibration fire, whose threshold the loop nulls with the top plates
shorted and quiet. The decision bench read step-a offsets of -4.46, -3.14
and -1.11 mV (sample 1) and -3.53, -2.56 and -1.32 mV (sample 2) for
comparators 1 to 3 at ss, with every fire residual within 0.73 mV
(`signoff sim signoff/cicar.toml decision --corner ss --samples 2` on the
previous circuit, extracted slices).

The preamplifier now runs twice the current into loads of half the value
(6.3 kohm, 120 uA in the main tail, four bias units in the aux tail). Its
pairs are twice as wide at half the length, so the input capacitance on
each top plate grows from 19 to 29 fF (schematic AC run at ss), where pairs
twice as wide at the old length gave 39 fF. A first cut with those longer
pairs also lowered the slice fixture's top-plate share so far that the
range bench's ramps at ff missed the trip. The bias is two units in
parallel on half the resistor, so VBN charges the larger tails as fast as
before (87.3 ns at ss against 84.8 ns, `signoff sim ... startup`). In the
layout the loads row is turned over above the comparator, so that the load
heads, the comparator gates and the output trunks share one short channel,
and the two output trunks no longer run side by side. The extracted output
time constant at ss is 0.33 ns with a gain of 6.4 (AC run of the extracted
slice, nominal devices). The decision bench now reads step-a offsets of at
most 0.29, 0.45 and 0.22 mV at ss, tt and ff over two samples each, with
every fire residual within 0.44 mV (`signoff sim signoff/cicar.toml
decision --corner C --samples 2`, the runs of `make decision-sweep`, about
56 CPU-minutes each on 8 cores loaded with 9 simulations). The
preamplifiers draw 0.916 mW against 0.431 mW before, and the active power
is 1.935 mW at tt (sine run of the clean-clone run of 2026-12-22 at 06:42).
Settling timed from the LATCH edge at ss fell from about 5.61 ns (5.553 ns
from the ARM line, which follows LATCH by about 57 ps) to 5.467 ns (settle
bench).

The calibration model now carries the difference as well. A slice block run
measures the trip at the fire and at a step-a decision that follows a
125 mV, 1 ns swing of the top plates (conversion_shift in
python/cicar/blockruns.py), and offset_cal is the model's fire residual
plus that shift. Its decks need time steps of 50 ps or less: with 1 ns steps
the shift at ss moved by up to 1 mV. In the clean-clone run of 2026-12-22 at
06:42 the shifts over 10 samples lay within -0.17 to 0.11, -0.16 to 0.01
and -0.27 to 0.25 mV at tt, ss and ff, and offset_cal read at most 0.75,
0.67 and 0.79 mV.

The planted fault of a step-latch driver at a tenth of its drive, which the
settle bench caught at ss with code error 16 through the slower
preamplifier, now reads code error 1 there and is no longer caught; it is
listed in signoff/pending.

5. Crossed corners
==================

Each block's shortest bench was run once at ss with 1.98 V and -40 C, ff with
1.62 V and 85 C, ss with res and cap low, and ff with res and cap high. Every
block met its row there, with two exceptions. The integrator step per
decision was 0.327 mV at ss 1.98 V and 0.44 mV at ff 1.62 V, outside the
0.35 to 0.4 mV design target, which no row bounds. At ff, 1.62 V and 85 C
the core converted the top-code set-up frame of the residue bench as 252,
because the LVT top-plate PMOS leaks once a top plate rises to about 1.46 V
and switch charge raises the top-plate common mode to about 1.0 V. This case
is listed in signoff/pending.

6. Model and its block runs
===========================

6.1 Noise analysis under KLU and DC sweeps under signoff
---------------------------------------------------------

ngspice aborts .noise with KLU ("Noise simulation is not (yet) supported
with 'option KLU'"), and `option noklu` did not turn it off. The preamplifier
deck selects the sparse solver with `option sparse` in its control section.
signoff's start-up file also sets ngbehavior=hsa, under which the DC null
sweeps of the aux transfer curve took about 15 times the iterations (14,627
to 220,186). With 5 mV sweep steps the nulls stay within 10 uV of a 0.5 mV
sweep at 22,122 iterations.

6.2 Integrator reads disturbed by fires and packets
---------------------------------------------------

Every fire and packet charge couples 0.1 to 0.2 mV into the integrator for a
few nanoseconds. Read 3 ns after the next fire, the first step per packet
came out smaller than the second (3.206 against 3.303 mV at tt), and the
last read, from a period with no packet charge, came out at 3.147 mV, which
made the fitted sharing ratio 0.0104 instead of 0.0041. The slice run now
reads the integrator 0.5 ns before each dump and charges one extra packet
that is never dumped. At ss and reltol=1e-3 the steps still scattered by
0.3 percent, more than their true decay of 0.4 percent a packet, so the
slice run uses reltol=3e-4 and the model fits the sharing ratio with the
packet voltage fixed at VREFP - VREFN instead of fitting both.

6.3 Comparator noise operating point
------------------------------------

With CLK at VDDA the comparator's internal nodes sit at 35 mV, its input pair
is in triode and its gain is 0.1, so a .noise there means nothing. The
comparator run sets CLK to the level that puts both internal nodes at
VDDA/2 and nulls the input first, because mismatch left them 0.106 V apart
in one sample. The estimate it gives, 403 uV at the slice input at tt, is
about 2.5 times the 4kT/(gm t) figure of a transient of the same comparator
(165 uA a side, gm 0.8 mS, 25 ps to resolve), so the model's comparator
noise is pessimistic.

6.4 Integrated input noise beyond the preamplifier bandwidth
------------------------------------------------------------

ngspice's inoise_total keeps integrating the input-referred density far
beyond the preamplifier's bandwidth and read 1.34 mV at tt. The block run
takes the output noise integrated from 1 MHz to 20 GHz divided by the gain
instead, 2.96 mV / 5.71 = 0.52 mV.

6.5 Raw offsets beyond the trip ramps and grid hysteresis
---------------------------------------------------------

The first per-sample slice runs searched the raw trip over +-12 mV in
2.4 mV steps. Two tt samples read -8.95 and 5.45 mV, so a sample beyond the
window was likely among thirty, and the bench would have failed on it. A
slice whose trip lies outside the ramps now runs again on +-36 mV ramps of
the same eleven fires, with 60 mV forced for the packets. Both ramps run on
one grid, so a hysteresis well under a step reads as zero or as a whole step
(1.2 mV of hysteresis after halving). In the model loop 1.2 mV of hysteresis
left up to 2.04 mV of offset over 200 noise seeds, a false failure of the
offset row. A rising and falling difference of one step or less is now below
the ramps' resolution and taken as zero. The fine 0.25 mV ramps of the
transistor closed loop (clean-clone run of 2026-12-20, 18:49) put the rising
and falling trips of the calibrated slices within 0.2 mV of each other in
every sample. The ten ss samples then read 0.013 to 1.24 mV
(`signoff sim signoff/cicar.toml calibration --corner ss`, model).


6.6 Model agreement in the dc_levels post-processing
----------------------------------------------------

The first dc_levels run with the model (tt) lost its figures, because the
post-processing opened the file that SIGNOFF_HEADER names, and a deck
bench's run folder holds no header file: signoff writes the header into
run.sp, ahead of its .include of cells.spice. The model now takes those
lines of run.sp as its header when the file is missing, and the C-net as the
deck simulated it from run.sp too. Rerun on the same waveforms, the post
read model_error_max 0 at tt in 70 CPU-seconds.

6.7 Mode-change reader
----------------------

The first supply-ramp record (`make modes`, modes_ramp at tt) lost its
figures, because the reader asked for the column i(vdda), which wrdata names
vdda#branch. Its settled-input test also failed at first: it compared every
sample of the input in the 25 ns before each sampling instant, where the
sampling kickback at the pins reaches 366 mV peak to peak. The reader now
takes the current column by its wrdata name and compares only the input
25 ns before the instant with the input at the instant. The record was run
again from one clean command.
