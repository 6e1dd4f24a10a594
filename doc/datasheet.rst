.. ----------------------------------------------------------------------
.. datasheet.rst     CICAR 8-bit 25 MS/s SAR ADC macro datasheet
.. ----------------------------------------------------------------------

======================================
CICAR 8-bit 25 MS/s SAR ADC macro
======================================

1. Description
==============

CICAR is an 8-bit, 25 MS/s differential successive-approximation ADC hard
macro for the SKY130 process. Three comparators, each behind its own bridged
capacitor network (C-net), test the held input against the 1/4, 2/4 and 3/4
points of the current sub-range at once, so the converter resolves two bits a
step and one conversion takes five cycles of a 125 MHz clock. Comparator
offsets are removed in the background. While the top plates are shorted to
VCM before each conversion, every comparator fires once, and its decision
moves one charge packet into a passive switched-capacitor integrator that
drives an auxiliary input pair in the comparator's preamplifier. The macro
powers down between bursts and keeps its correction through the power-down.
The top plates are reset through standard-Vt NMOS switches whose gate is
bootstrapped to about 0.85 (VDDA + VCM), so no top-plate switch conducts
while the plates swing inside the supply, at any supply and temperature of
section 3.

.. code-block:: text

    VINP,VINN --50R-- input switches --+-- C-net 1 (presets 1/4) -- slice 1 --+
    VREFP,VREFN ---- reference switches+-- C-net 2 (presets 2/4) -- slice 2 --+-- 12 step latches
    VCM -- bootstrapped top switches --+-- C-net 3 (presets 3/4) -- slice 3 --+   |
                                                                                 v
                    done gates, capacitor drivers (cicar_capdrv) <----------------+
    slice = preamplifier with aux pair + StrongARM comparator + 4 step latches
            + cal latch + integrator
    CLK -- clock gate (VDDD) -- LATCH, ARM_a..d, ARM_CAL, SAMPLE
    conversion control (SystemVerilog): selects, CUR, PAST, CLR, packet phases,
            BIAS_EN, DOUT, DVALID, READY

The converter is hand-written SPICE on the PDK's devices (cells/), with the
conversion control in SystemVerilog (rtl/). The quantizer slice is drawn
(layout/cicar_slice.py) and every sign-off run simulates it from its
extracted netlist.

2. Pins
=======

The macro has the pins below.

=========== ========= ==========================================================
Pin         Direction Function
=========== ========= ==========================================================
VDDA, VSSA  supply    bias, preamplifiers, comparators, latches, switch cells,
                      integrators
VDDD, VSSD  supply    conversion control, clock gate and their buffers
VINP, VINN  input     differential analog input
VREFP       input     upper DAC reference, 1.3 V
VREFN       input     lower DAC reference, 0.5 V
VCM         input     top-plate and integrator reset level, 0.9 V; also
                      charges the bootstrap capacitor of the top-plate
                      switch gate once a frame (8 to 13 uA at 25 MS/s,
                      block run of the driver with its 12 switches)
CLK         input     125 MHz conversion clock
EN          input     high converts, low powers down
RST_N       input     asynchronous reset of the control, the latches and the
                      integrators (zero correction)
CAL_EN      input     background calibration on when high
DOUT[7:0]   output    offset-binary code
DVALID      output    one-cycle strobe for each valid code
READY       output    high once the bias is up and, after a reset or a dropped
                      correction, 40 calibration decisions have run (1.8 us
                      from EN)
=========== ========= ==========================================================

3. Operating conditions
=======================

The macro is specified over the conditions below. The references and VCM
come from the host and stay up while the macro is powered down.

============================== ==================================================
Quantity                       Value
============================== ==================================================
VDDA, VDDD                     1.62 to 1.98 V, 1.8 V typical
Temperature                    -40 to 85 C
VREFP, VREFN, VCM              1.3 V, 0.5 V, 0.9 V, each fed through 10 ohm
Input                          1.6 Vpp differential full scale around 0.9 V,
                               50 ohm source on each side
Clock                          125 MHz, 50 percent duty
Conversion                     5 cycles, 25 MS/s, 1 LSB = 6.25 mV
============================== ==================================================

Three corners are simulated, and every figure of section 4 is given at each
of them.

====== ======= ======= =========== =======================
Corner Process VDD     Temperature Resistors and capacitors
====== ======= ======= =========== =======================
tt     tt      1.80 V  27 C        typical
ss     ss      1.62 V  -40 C       high
ff     ff      1.98 V  85 C        low
====== ======= ======= =========== =======================

Two crossings at low supply and high temperature are simulated as well,
because leakage on the top plates is worst there. They run the residue
testbench and a testbench of twelve extreme codes (signoff/cicar_cross.toml).

========== ======= ======= =========== =======================
Crossing   Process VDD     Temperature Resistors and capacitors
========== ======= ======= =========== =======================
fs_low_hot fs      1.62 V  85 C        typical
ff_low_hot ff      1.62 V  85 C        low
========== ======= ======= =========== =======================

4. Electrical characteristics
=============================

The figures below are taken from signoff's specification table of the
clean-clone run of ``.ci/run`` started on 2026-12-22 at 06:42 (commit
d58b635). Transistor figures come from the whole converter or its blocks
with the three quantizer slices simulated from their extracted layout and
every other block from its schematic, with nominal devices. Min and max are
over the tt, ss and ff corners, and typ is tt. Model figures are the
Python model's, fed by block runs at the same corner.

=============================================================================== ======== ======== ======== ====== ==========================
Parameter                                                                       Min      Typ      Max      Unit   Source
=============================================================================== ======== ======== ======== ====== ==========================
Resolution                                                                               8                 bit
Conversion rate                                                                          25                MS/s
SNDR, 64 conversions, fin = 7/64 fs, -0.5 dBFS                                           49.14             dB     transistors, extracted
                                                                                                                  slices, tt only
SNDR, fin near fs/10, worst of 20 draws                                         48.16    48.70    48.72    dB     model
DC levels, worst code error (16 levels)                                         0        0        0        code   transistors
Model against transistors, worst code difference                                0        0        0        code   model and transistors
Active power, analog blocks and drivers                                                  1.935             mW     transistors, tt only
Power-down current, analog blocks and drivers                                   0.130    0.163    1.066    uA     transistors
Wake-up, EN to the first DVALID after which every code is within one code       0.1825   0.1826   0.1827   us     transistors
Settling, first step-latch output to 0.5 LSB (comparator decision not included) 2.022    2.071    3.239    ns     extracted slice,
                                                                                                                  schematic networks
Settling, LATCH edge to 0.5 LSB                                                 3.070    3.548    5.467    ns     extracted slice,
                                                                                                                  schematic networks
Bias start-up to 5 percent                                                      48.1     58.9     86.9     ns     transistors
Correction range, smaller direction                                             28.5     36.9     46.0     mV     extracted slice
Offset after calibration at the step-a decision, worst of 10 samples            0.67     0.75     0.79     mV     model on extracted-slice
                                                                                                                  block runs
Step-a offset after 128 decisions, whole core, worst of two samples at ss                         0.29     mV     transistors, core,
                                                                                                                  extracted slices
Held correction drift, 100 us at 85 C                                           0.0017   0.0017   0.0060   mV     extracted slice
Top-plate residue at the calibration fire                                       0.0014   0.0014   0.0075   LSB    transistors, core
Top plates, lowest voltage over a run                                           0.097    0.126    0.126    V      transistors, core and
                                                                                                                  converter
Top plates, highest voltage over a run                                          1.674    1.674    1.725    V      transistors, core and
                                                                                                                  converter
Top-plate driver and switches, oxide over VDDA                                  1.030    1.030    1.066           transistors, core
=============================================================================== ======== ======== ======== ====== ==========================

In the table the first SNDR line is the transistor record at the typical
corner alone, because a whole-converter record of 64 conversions is long.
The model carries SNDR to every corner. The first settling line is the
specification's settling row as the settle bench times it, from the first
step-latch output of each group, so it leaves out the comparator's own
decision. The second line times the same steps from the LATCH edge, which
is how the 6 ns of the step budget are counted. The top-plate lines take
the lower, or the higher, of the residue and dc_levels runs at each corner,
and the extremes come from the residue run. The step-a offset line is read on the
whole core with its C-nets, the input on each comparator's step-a threshold
and one comparator with 15 mV forced (design note 4.6).

The power by block at tt is given below, from the same sine run.

=============================================== ======== ======
Block                                           Power    Unit
=============================================== ======== ======
Preamplifiers                                   0.916    mW
Comparators, latches and integrators            0.304    mW
Sampling chain (SAMPLE, SAMPLEB, top plates)    0.149    mW
Capacitor drivers, done gates, clock drivers    0.489    mW
Bias                                            0.076    mW
=============================================== ======== ======

The top plates are bounded because nothing on them may conduct. A plate
below 0 V would forward-bias the junction of its NMOS switch and turn the
off switch on from the plate side, and a plate above 1.98 V would put more
than the highest supply across the oxide of the off switch. The oxide line
is the highest gate-to-source or gate-to-drain voltage of the bootstrapped
driver and the switches as a ratio to VDDA. A gate switched from rail to
rail reads 1, and the rest is edge overshoot. The two crossings of section 3
give the figures below, from the same run.

================================================ ========== ========== ====== ==================
Parameter                                        fs_low_hot ff_low_hot Unit   Source
================================================ ========== ========== ====== ==================
Twelve extreme codes, worst code error           0          0          code   transistors
Top-plate residue at the calibration fire        0.0036     0.0009     LSB    transistors, core
Top plates, lowest voltage over a run            0.127      0.130      V      transistors
Top plates, highest voltage over a run           1.766      1.675      V      transistors
Top-plate driver and switches, oxide over VDDA   1.049      1.038             transistors, core
================================================ ========== ========== ====== ==================

5. Frame timing
===============

A frame is five clock periods. Edges are named from the rising edge R0 that
decides group d of the previous conversion. The clock gate forms LATCH, each
ARM and SAMPLE from CLK itself, so these edges never pass through the control
or a bridge. The events of one frame are listed below.

====== ==== ================================================================
Time   Edge Event
====== ==== ================================================================
0 ns   R0   LATCH and ARM_d rise, group d is decided
4 ns   F0   DOUT and DVALID are driven, SAMPLE rises, the top plates are
            shorted to VCM and the bottom plates track the input, the
            packet of the last frame is dumped
8 ns   R1   calibration fire with the comparator inputs shorted, step latches
            cleared until F1
12 ns  F1   SAMPLE falls: the top plates open first (sampling instant), then
            the input switches, with group a at its presets
16 ns  R2   group a decided, group b presets apply once group a is done
24 ns  R3   group b decided, group c presets apply once group b is done
32 ns  R4   group c decided, group d presets apply once group c is done
====== ==== ================================================================

Each comparator owns one slave latch for each step. A latch passes its
decision straight to its capacitors and keeps it until the clear of the next
frame. The presets of the next group wait for a done gate that sees all three
latches of the current group decided, or for the end of the step. The code is
the sum of 64, 16, 4 and 1 times the number of high decisions of each group,
which is also what the capacitors apply, so a bubble in the three decisions of
a group stays consistent. DOUT and DVALID are driven at F0, four periods
(32 ns) after the sampling instant of their conversion.

6. Power-down and wake-up
=========================

EN is read by the control only. When EN falls, the frame in flight ends
without DVALID, BIAS_EN falls one period later, and the converter parks with
every latch clear, the integrator switches open, every capacitor low and the
top plates on VCM. The top-plate switches are held on through the
power-down without a boost, so their gate settles near VDDA, which holds the
plates against leakage. The boost returns with the first frame after the
wake. The clock gate and the control sit on VDDD and hold their
outputs static, so a running CLK moves no VDDA node. The integrators keep the
correction through the power-down.

When EN rises, BIAS_EN rises on the first clock edge that sees it, and that
edge starts the first frame. The bias reaches 5 percent of its current in at
most 87 ns (section 4), and the bias-good count of 16 periods (128 ns) covers
that with margin. Packets wait for the count, so the held correction does not
walk while the preamplifier gain is still low, and READY and DVALID rise
after it. The first DVALID comes 0.18 us after EN.

The correction is trusted only through a power-down that the control has
counted. After 12,500 periods (100 us) with EN low the correction is
dropped, which is the power-down that the drift row covers (section 7). The
control cannot count while CLK is stopped, so a host that stops CLK while EN
is low must assert RST_N before it raises EN again, unless the stop lasted
less than 100 us.

After RST_N or a dropped correction the integrators start from zero. The
first 32 calibration decisions are coarse: each charges and dumps its
packet twice in its frame, so it moves the correction by about two steps.
Eight single-packet decisions follow, and READY rises after these 40
decisions, 1.81 us after EN in the worst case of the control's testbench
(Icarus Verilog, ``make test``). The coarse dump at R3 moves the comparator
thresholds by one step while a conversion runs, so the codes of those frames
can be one code off. They come before READY and are never marked by
DVALID. RST_N parks every output at
once, also with CLK stopped, and the next wake then runs as after any reset.
RST_N must be held low from power-up until VDDA and VDDD are in range.

The mode changes below were each run once on the whole converter at tt
(transistors, extracted slices), by ``make modes``
(``signoff sim mk/modes.toml modes_pins`` and ``modes_ramp`` with
``--corner tt``, started 2026-12-21 at 06:51), with the previous control,
whose bias-good count was 64 periods and whose READY waited for 128
single-packet decisions after a reset, and with the previous preamplifier.
They have not been run again with the present control or preamplifier, and their wake times are read from the codes after EN, not
from DVALID. The clock-stop cases also run in the Icarus testbench of the
present control, which checks READY after the bias-good count and the 40
decisions. The current held in reset after the
supply ramp is read over the 50 ns that follow the ramp, so it holds the
tail of the ramp's charging currents.

============================ ================================= =====================================
Case                         Converter                         Figures
============================ ================================= =====================================
CAL_EN low for 160 ns while  no packet while low, codes stay   0 fires and 0 dumps while low, held
converting                   valid, packets resume             correction moved 0.003 mV
                                                               (integrator), worst code error 0
EN falls in a frame's second frame ends without DVALID, then   0 DVALID, 0 latches set, 0.197 uA
step, CLK running            parks                             from VDDA while parked
Wake with a held correction  codes within one code             0.120 us from EN
RST_N while EN is low and    parks at once, integrators to     0.142 uA parked, correction
CLK is stopped               zero, wakes as after a reset      -6.28 to -0.023 mV (integrator),
                                                               first good code 0.131 us after EN,
                                                               READY low to the end of the run
Input at +-0.85 V            clips                             codes 255 and 0, no wrap
Supplies ramped 0 to 1.8 V   parked until RST_N is released,   0.245 uA held in reset, first good
in 1 us, RST_N held low      then converts                     code 0.141 us after the release
============================ ================================= =====================================

The first conversion after each wake is sampled 12 ns after BIAS_EN rises
and reads wrong. It is never marked by DVALID.

The plot shows DOUT and the VDDA current around a wake with a held
correction at tt, from the burst testbench (transistors, extracted slices,
burst run of ``make plots`` on 2026-12-21, after the top-plate switch
change, with the previous control and preamplifier; it has not been remade
since). The input sits at code 127, and the one wrong code is the
conversion that was sampled as BIAS_EN rose.

.. image:: wake_up.png
   :alt: Wake-up with a held correction at tt

7. Calibration
==============

At R1 of every frame the top plates are shorted, so each comparator decides
the sign of its own offset. The cal latch steers a 20 fF packet capacitor to
VREFP or VREFN while the frame converts, and the packet is shared with the
7.4 pF integrator capacitor between F0 and R1 of the next frame. The
integrator is differential, with mirrored packets, and drives a degenerated
auxiliary pair in the preamplifier. A fire that leaves the cal latch clear
moves no charge. RST_N shorts both integrator capacitors to VCM, which is
zero correction. The first 32 decisions after that are coarse, with the
packet charged from R2 to F2 and dumped from R3 to F3 as well, and READY
rises after 40 decisions (section 6).
Each decision moves the correction by about 0.5 mV at the input, less as the
integrator nears the packet references, so the loop settles to within one
step of the offset and then dithers about it.

The calibration figures are listed below. Transistor figures come from the
extracted slice. The offset after calibration is read at the step-a
decision that follows the sampling edge, not at the calibration fire: it
is the model's fire residual, fed at each mismatch sample by runs of that
sample's extracted slice and its schematic preamplifier and comparator,
plus the shift between the fire and a step-a decision after a 125 mV, 1 ns
swing of the top plates, measured on the same slice (design note 4.6). The
step-a offset on the whole core is read by the decision bench after 128
decisions from reset, with the input on each comparator's step-a threshold
and one comparator with 15 mV forced.

================================================ ======== ======== ======== ====== ===========================
Quantity                                         tt       ss       ff       Unit   Source
================================================ ======== ======== ======== ====== ===========================
Correction range, smaller direction              36.9     28.5     46.0     mV     extracted slice
Step per decision at reset, input-referred       415      414      432      uV     block runs
Decisions from reset to correct 20 mV            31       29       30       count  extracted slice
Same, model                                      32       32       32       count  model
Offset left at READY, 20 mV forced               0.14     0.09     0.17     mV     extracted slice
Same, model                                      0.13     0.13     0.23     mV     model
Shift from the fire to step a, over 10 samples   -0.17    -0.16    -0.27    mV     extracted slice
                                                 to 0.11  to 0.01  to 0.25
Offset at step a, worst of 10 samples            0.75     0.67     0.79     mV     model on block runs
Step-a offset, whole core, worst of 2 samples    0.45     0.29     0.22     mV     core, extracted slices
Drift of the held correction, 100 us at 85 C     0.0017   0.0060   0.0047   mV     extracted slice
================================================ ======== ======== ======== ====== ===========================

The row limits are 20 mV of range, 128 decisions, 2 mV of offset left and
3 mV of drift. The figures are from the clean-clone run of 2026-12-22 at
06:42, except the whole-core step-a offsets at tt and ff, which come from
the runs of ``make decision-sweep`` on 2026-12-22 (the ss figure is the CI
row). The first 32 decisions after a reset are coarse, two packets each, so
the decisions to 20 mV are not comparable with figures from before that
change. The transistor closed loop of the offset record (``make
calibration-sweep``) read at most 0.64, 0.56 and 0.53 mV at the fire at
tt, ss and ff in the clean-clone run of 2026-12-20 at 18:49, with the
previous top-plate switch and preamplifier; it has not been run since. The
model's offset includes one draw of its comparator noise, which is
pessimistic (section 9). The plot below comes from ``make records`` with
the previous preamplifier (section 9).

.. image:: model_calibration.png
   :alt: Calibration from reset with 20 mV forced, model

8. Layout and area
==================

The quantizer slice (preamplifier with its auxiliary pair, comparator, the
five latches and the integrator) is drawn by ``layout/cicar_slice.py`` and
built by ``make layout``. The main and auxiliary input pairs are
common-centroid, the load and degeneration resistors are interdigitated with
dummies, and each integrator capacitor is interleaved with its mirror and
surrounded by dummy units. The row of preamplifier loads is turned over
above the comparator, so that the load heads, the comparator gates and the
two output trunks share one short channel. The slice is DRC- and LVS-clean, and every
sign-off run simulates the three slices from its extracted netlist. The
other blocks are simulated from their schematics with estimated wire loads.

.. image:: slice_layout.png
   :alt: Quantizer slice layout

The conversion control goes through the stock OpenROAD flow on the sky130hd
library (``make flow``, ``flow/run.sh``). Area is reported and not bound.
The table below gives the areas.

=================================== ============== =========================
Part                                Area           Source
=================================== ============== =========================
Quantizer slice                     37,793 um2     drawn, 206.1 x 183.4 um
Three slices                        113,379 um2    drawn
Control, standard cells             4,695 um2      routed, 416 logic cells
Control, die of the flow run        7,573 um2      routed, 87.0 x 87.0 um
=================================== ============== =========================

9. Model and noise
==================

``python/cicar/model.py`` models the converter from its equations. Each
C-net side is two top-plate nodes joined by the bridge, with every unit
capacitor drawn from the PDK's MIM density and edge at the corner and its
mismatch coefficient (SKY130 combined device models, global model
parameters, MIM capacitor Ca). The capacitor sizes are read from the
netlist, and the node parasitics from two AC runs of the C-net. Each slice
is a comparator with a raw offset, hysteresis and input-referred noise,
whose trip point moves with the integrator through the auxiliary pair's
measured transfer curve. The three comparators resolve two bits a step with
the presets and the bubble-tolerant code of the control, the integrators
calibrate in the background once a frame, and kT/C is added at each
sampling instant. Raw offsets of the 20 mismatch draws have the input pair's
Pelgrom sigma (3.64 mV).

The block runs at each corner give the parameters below (model bench in
the clean-clone run of 2026-12-22 at 06:42). Noise from .noise is an
estimate, because ngspice has no periodic noise analysis and its devices
are silent in transient runs. The comparator
estimate is taken at the balanced operating point during evaluation and is
about 2.5 times a 4kT/(gm t) estimate of the same comparator, so the model's
noise is pessimistic.

================================================ ======== ======== ======== ====== ========================
Parameter                                        tt       ss       ff       Unit   Source
================================================ ======== ======== ======== ====== ========================
Y-node parasitic of each C-net side              9.55     9.94     9.15     fF     AC runs, schematic C-net
X-node parasitic of each C-net side              15.1     15.4     15.1     fF     AC runs, schematic C-net
Preamplifier gain                                6.63     6.58     6.53            schematic preamplifier
Preamplifier output time constant                0.104    0.121    0.084    ns     schematic preamplifier
Aux correction at the integrator ends            +-35     +-27     +-45     mV     schematic preamplifier
Raw slice offset, nominal devices                -0.95    -1.01    -1.84    mV     extracted slice
Hysteresis (below the 2.4 mV ramp resolution)    0        0        0        mV     extracted slice
Preamplifier noise at the slice input            353      287      414      uV rms .noise estimate
Comparator noise at the slice input              347      676      244      uV rms .noise estimate
kT/C at the input                                191      153      230      uV rms model, from the
                                                                                   C-net capacitances
================================================ ======== ======== ======== ====== ========================

The preamplifier noise is integrated from 1 MHz to 20 GHz at its output and
divided by its gain. The poly load resistors give 6.1 to 7.7 percent of that
output noise, and the block run fails if they give none.

The model's figures follow. SNDR at fs/10 is the worst of 20 mismatch draws
(model bench, run of 2026-12-22 at 06:42). The long records come from
``make records`` (started 2026-12-21 at 06:50, with the previous
preamplifier, not run since), with one mismatch draw for the spectrum and for SNDR
against frequency, and the worst of 20 draws for DNL and INL from the code
density of 32,768 conversions. The model holds no track bandwidth and no
switch nonlinearity, so its SNDR does not fall with input frequency. The
transistor sine record at 7/64 fs (section 4) carries those effects.

=================================================== ======== ======== ======== ====== =================
Figure                                              tt       ss       ff       Unit   Source
=================================================== ======== ======== ======== ====== =================
SNDR near fs/10 (103/1024 fs), worst of 20 draws    48.70    48.16    48.72    dB     model bench
SNDR, 8,192 conversions at 821/8192 fs, draw 1      48.48    48.04    48.41    dB     make records
ENOB of the same record                             7.76     7.69     7.75     bit    make records
DNL, worst of 20 draws                              0.27     0.32     0.29     LSB    make records
INL, worst of 20 draws                              0.18     0.19     0.18     LSB    make records
SNDR, lowest of eight inputs up to 0.497 fs         48.34    47.84    48.27    dB     make records
=================================================== ======== ======== ======== ====== =================

The code density of 32,768 conversions puts about 130 conversions in each
code, so about 0.09 LSB of each DNL figure is counting noise.

.. image:: model_spectrum.png
   :alt: Model spectrum at tt

.. image:: model_linearity.png
   :alt: Model DNL and INL at tt

The model and the transistors are compared on the sixteen DC levels of the
dc_levels testbench at each corner, where the model converts the same
sampled inputs with that corner's block parameters. Both read every level
at its ideal code at tt, ss and ff (clean-clone run of 2026-12-22 at 06:42).
