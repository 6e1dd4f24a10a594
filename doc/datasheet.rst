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

.. code-block:: text

    VINP,VINN --50R-- input switches --+-- C-net 1 (presets 1/4) -- slice 1 --+
    VREFP,VREFN ---- reference switches+-- C-net 2 (presets 2/4) -- slice 2 --+-- 12 step latches
    VCM ---- top-plate switches -------+-- C-net 3 (presets 3/4) -- slice 3 --+   |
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
VCM         input     top-plate and integrator reset level, 0.9 V
CLK         input     125 MHz conversion clock
EN          input     high converts, low powers down
RST_N       input     asynchronous reset of the control, the latches and the
                      integrators (zero correction)
CAL_EN      input     background calibration on when high
DOUT[7:0]   output    offset-binary code
DVALID      output    one-cycle strobe for each valid code
READY       output    high once the bias is up and, after a reset or a dropped
                      correction, 128 calibration decisions have run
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

8. Layout and area
==================

The quantizer slice (preamplifier with its auxiliary pair, comparator, the
five latches and the integrator) is drawn by ``layout/cicar_slice.py`` and
built by ``make layout``. The main and auxiliary input pairs are
common-centroid, the load and degeneration resistors are interdigitated with
dummies, and each integrator capacitor is interleaved with its mirror and
surrounded by dummy units. The slice is DRC- and LVS-clean, and every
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
Quantizer slice                     39,568 um2     drawn, 206.1 x 192.0 um
Three slices                        118,704 um2    drawn
Control, standard cells             4,695 um2      routed, 416 logic cells
Control, die of the flow run        7,573 um2      routed, 87.0 x 87.0 um
=================================== ============== =========================

6. Power-down and wake-up
=========================

EN is read by the control only. When EN falls, the frame in flight ends
without DVALID, BIAS_EN falls one period later, and the converter parks with
every latch clear, the integrator switches open, every capacitor low and the
top plates on VCM. The clock gate and the control sit on VDDD and hold their
outputs static, so a running CLK moves no VDDA node. The integrators keep the
correction through the power-down.

When EN rises, BIAS_EN rises on the first clock edge that sees it, and that
edge starts the first frame. Codes are within one code of the input well
before the bias-good count of 64 periods (512 ns) ends. Packets wait for that
count, so the held correction does not walk while the preamplifier gain is
still low, and READY and DVALID rise after it.

The correction is trusted only through a power-down that the control has
counted. After 12,500 periods (100 us) with EN low the correction is dropped,
and the next wake resets the integrators and waits for 128 calibration
decisions before READY. The control cannot count while CLK is stopped, so a
host that stops CLK while EN is low must assert RST_N before it raises EN
again, unless the stop lasted less than 100 us. RST_N parks every output at
once, also with CLK stopped, and the next wake then runs as after any reset.
RST_N must be held low from power-up until VDDA and VDDD are in range.

The mode changes below were each run once on the whole converter at tt
(transistors, extracted slices), by ``make modes``
(``signoff sim mk/modes.toml modes_pins`` and ``modes_ramp`` with
``--corner tt``, 2026-12-20). The clock-stop cases were also run in the
Icarus testbench of the control, which checks READY after the bias-good count
and 128 decisions.

============================ ================================= =====================================
Case                         Converter                         Figures
============================ ================================= =====================================
CAL_EN low for 160 ns while  no packet while low, codes stay   0 fires and 0 dumps while low, held
converting                   valid, packets resume             correction moved 0.004 mV
                                                               (integrator), worst code error 0
EN falls in a frame's second frame ends without DVALID, then   0 DVALID, 0 latches set, 0.198 uA
step, CLK running            parks                             from VDDA while parked
Wake with a held correction  codes within one code             0.120 us from EN
RST_N while EN is low and    parks at once, integrators to     0.143 uA parked, correction
CLK is stopped               zero, wakes as after a reset      -6.28 to -0.023 mV (integrator),
                                                               first good code 0.131 us after EN,
                                                               READY low to the end of the run
Input at +-0.85 V            clips                             codes 255 and 0, no wrap
Supplies ramped 0 to 1.8 V   parked until RST_N is released,   0.101 uA held in reset, first good
in 1 us, RST_N held low      then converts                     code 0.141 us after the release
============================ ================================= =====================================

The first conversion after each wake is sampled 12 ns after BIAS_EN rises
and reads wrong. It is never marked by DVALID.
