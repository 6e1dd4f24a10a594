.. ----------------------------------------------------------------------
.. design_review.rst  Plan review findings and the runs that cover them
.. ----------------------------------------------------------------------

=========================
CICAR plan review results
=========================

1. Findings
===========

The plan was reviewed before design work. Each finding below was worked as a
concrete failing case, fixed in the plan, and tied to the run that covers it.
The figure column gives the result of that run where it has been made, from
transistor schematic runs (`signoff sim signoff/cicar.toml BENCH --corner C`,
nominal devices) unless it names the logic testbench.

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - 1
     - A step latch armed on the edge that ends evaluation copied the
       previous group's decision. Code 100 read 112.
     - serious
     - ARM_g is LATCH gated by a step select that changes while CLK is low.
     - dc_levels and sine (latch_strays, edges of every step latch outside
       its own arm window or the clear)
     - latch_strays 0 in dc_levels at tt, ss and ff and in sine at tt
   * - 2
     - Presets of the next group switched during a near-tie decision and
       pushed it to the lower code.
     - serious
     - A done gate per group applies CUR_(g+1) once all three latches of
       group g have decided, or at F_g.
     - settle near-tie cases (near_tie_errors), dc_levels
     - near_tie_errors 0 of 3 at tt, ss and ff
   * - 3
     - 4 Cu capacitors drawn as one instance lose their 4:1 ratio at the cap
       corners.
     - serious
     - Every capacitor is built from unit instances of one W and L. The
       bridge matches a unit in area and perimeter ratio.
     - dc_levels at ss and ff
     - code error 0 at ss with schematic slices, 1 with drawn slices (see L2)
   * - 4
     - The correction range falls short at ss with an undegenerated aux pair.
     - serious
     - Degenerated aux pair whose full tail sets the range.
     - range at every corner (schematic slice)
     - 43.7 mV at tt, 32.5 mV at ss, 56.1 mV at ff
   * - 5
     - Calibration cannot cover its range within 128 decisions.
     - serious
     - Larger step at reset, small share of the integrator swing.
     - calibration (offset_mv), calreach (decisions_20mv)
     - worst of 10 samples 0.64 mV tt, 0.56 mV ss, 0.53 mV ff on the extracted slice; calreach 47, 44 and 46 decisions for 20 mV
   * - 6
     - A calibration latch left metastable draws crowbar current in
       power-down.
     - moderate
     - The cleared latch state is static. RST_N and EN low clear the cal
       latches, which opens the packet switches.
     - burst (idd_ua)
     - 1.03 uA at ff with drawn slices (see L3)
   * - 7
     - The correction walks while the bias starts.
     - moderate
     - Packets stay blocked until a bias-good count.
     - logic testbench, burst
     - logic testbench, 0 failures
   * - 8
     - EN, reset and READY mode changes gave a bad DVALID code and an early
       READY.
     - moderate
     - EN goes to control only. Control ends the frame without DVALID and
       READY waits for 128 calibration decisions after RST_N.
     - logic testbench
     - logic testbench, 0 failures
   * - 9
     - The settle bench missed the worst step.
     - moderate
     - Cases at 63.5, 128.5 and 192.5 LSB and the state-1 case.
     - settle
     - 1.68 ns tt, 2.39 ns ss, 1.32 ns ff
   * - 10
     - State 1 was overdrawn by a sampling edge that passed control.
     - moderate
     - SAMPLE, LATCH and ARM are formed from CLK in the clock gate.
     - settle state-1 case, dc_levels codes 63, 64, 127, 128, 191, 192
     - dc_levels: the six codes exact at tt and ff, 191 and 192 exact at ss
   * - 11
     - CI time past its aim.
     - moderate
     - The converter rate is measured first and sets the bench limits.
     - simulation rate in the README
     - 18 CPU-min/us at tt, 20.7 at ss (README, section 4)
   * - 12
     - A planted settling fault in one switch cell was not caught.
     - moderate
     - The fault is planted in the buffer of step latch (2, a).
     - fault weak_latch_driver (the two drivers of that latch at a tenth of
       their drive), caught by the settle bench's code error
     - settling 5.74 ns and code error 16 at ss (schematic slices)

2. Second review
================

A second reading of the plan and the specification gave three more cases.
Nothing was simulated for them when they were raised.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 34 30 16 16

   * - No.
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - A latch still undecided at F_g kept its capacitor at the preset, so the
       three C-nets converted on different DAC codes (code 85 for an input
       near 127.5).
     - At F_g a clear latch counts as decided 0. The done gate removes the
       preset once step g is over (PASTN input) and the code counts only D1.
     - settle near-tie cases, logic testbench
     - near-ties 0 errors, 18 undecided-latch conversions in the logic testbench
   * - R2
     - After a long power-down READY rose although the held correction had
       leaked away.
     - Control counts the power-down in CLK cycles. Past 100 us it resets the
       integrators at the next enable and holds READY for 128 calibration
       decisions.
     - logic testbench
     - logic testbench, 12,700-period power-down
   * - R3
     - DVALID marked start-up codes valid, and the wake-up row ignored READY.
     - DVALID stays low until READY. wake_us is taken from EN to the first
       DVALID after which every code is within one code.
     - burst, logic testbench
     - READY 64 cycles after the synchronised EN; wake_us reads codes from
       EN on (L5)

3. Review of the landed converter
=================================

The first converter that landed was read again against its netlists,
control, benches and the operating points of a clean-clone run. The table
below gives each finding with its fix, the run that covers it and the figure
that run gave. Figures named as the clean-clone run come from the run recorded in the
README, with the slices simulated from their extracted layout. The others
come from `signoff sim` runs on the same sources, with the slices extracted
unless a figure says schematic slices.

.. list-table:: Findings on the landed converter
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - L1
     - The slave latch held D1 = D0 = 1, and a near-tie could set both
       outputs of a cal latch, which shorts VREFP to VREFN through its
       packets.
     - serious
     - Set and hold paths of each side pass one lockout device gated by the
       other side, and a set side pulls the other side's internal node high,
       so both-set collapses.
     - latch bench (one comparator driving one latch at 0, +-4 and +-20 uV),
       overlaps in every whole-converter bench, calreach cal_both_set
     - bothset 0 at tt, ss and ff; overlaps 0 in sine (tt), settle (ss, ff), dc_levels (ss) and burst (ff)
   * - L2
     - At ss the top plates kept about 1 percent of an F0 input step at the
       R1 cal fire, so a rising input walked the correction and 143 and 170
       read high.
     - serious
     - Top-plate PMOS 40 um, XP-XN and YP-YN shorts, SAMPLE rising two stages
       after SAMPLE_I, Cb re-derived for the new Cp. The PMOS and the shorts
       were later replaced by the bootstrapped NMOS switch of F1.
     - residue bench (top_plate_residue at most 0.05 LSB), dc_levels,
       settle near-ties 0.1 LSB below an a, b and c threshold
     - 0.0078, 0.00067 and 0.0022 LSB at ss, tt and ff with schematic slices, 0.021 LSB at ss with drawn slices; dc_levels at ss 0 codes (schematic slices) and 1 code (drawn slices)
   * - L3
     - Power-down leakage at ff was 15.2 uA, spread over about 540 um of
       minimum-length devices.
     - serious
     - Every PMOS that is off in power-down is high-Vt in the drivers,
       sampling chain and done gates, and 0.25 um long in the comparator and
       latch outputs.
     - burst (power_down), leak bench with a current per block at every
       corner (power_down_core at most 2.5 uA)
     - leak bench 0.877 uA at ff (0.834 uA of it the LATCH and ARM buffers); burst 1.03 uA at ff, 0.106 uA at tt
   * - L4
     - The trip search spanned about 3 mV one way and printed a trip outside
       it as the window edge.
     - moderate
     - Coarse search over +-10 mV, then a fine one, both directions, the
       worse reported. The ss samples that stayed above 2 mV are not a loop
       that stops short (design note 1.6).
     - calibration, tests/test_trip.py (trip inside, outside and on the edge)
     - worst of 10 samples 0.64 mV at tt, 0.56 mV at ss and 0.53 mV at ff in the clean-clone run, with undecided near-trip fires weighed as half a decision (design note 4.5)
   * - L5
     - The power-down bench dropped EN before bias-good, and the wake-up
       bench woke with CAL_EN low and the reset correction.
     - moderate
     - One burst bench converts with CAL_EN raised after bias-good until
       packets have run, powers down with CLK running, measures the current
       and wakes with the correction held, reading codes from EN on.
     - burst (wake_us, idd_ua, held_mv)
     - wake_us 0.082 us at tt and ff; held correction 2.3 mV (tt) and 3.0 mV (ff) on the integrator through the power-down
   * - L6
     - The whole converter ran at 18 CPU-minutes a simulated microsecond and
       CI took about 520 CPU-minutes.
     - moderate
     - Lead-ins cut to the bias start-up, saved nodes limited, 128
       transistors fewer, the 20 mV case moved to calreach.
     - CI wall time and CPU-minutes in the README
     - clean-clone run of 2026-12-20, 18:49: 87 minutes and 611.8 CPU-minutes on 8 cores, 281 of them in the ten-sample offset record (open, README section 5); sine 16.5 CPU-min/us at tt with drawn slices on an idle machine

4. Review of the revised budget and verification plan
=====================================================

The revised budget and verification plan were read once more. The table
below gives each finding and the run that now covers it.

.. list-table:: Findings on the revised plan
   :header-rows: 1
   :widths: 4 34 30 16 16

   * - No.
     - Failing case
     - Fix
     - Covered by
     - Figure
   * - B1
     - A transistor cut cannot bring the converter to 10 CPU-minutes a
       microsecond.
     - The plan is priced at 14 CPU-minutes a microsecond. Simulated time is
       cut instead.
     - CI CPU-minutes in the README
     - about 15 CPU-min/us (settle, tt, schematic slices), 16.5 with drawn slices (sine, tt); solver options and slower CLK pin edges did not reach 14 without moving a figure (design note 1.10)
   * - B2
     - Calibrated and READY after RST_N costs 5.9 us of simulation.
     - CAL_EN rises after bias-good, so READY follows bias-good and the burst
       bench needs 1.34 us.
     - burst
     - burst bench 1.34 us, 18.6 CPU-minutes at tt
   * - B3
     - The planted settling fault reran a long settle bench.
     - The settle bench starts converting at 174.5 ns.
     - fault weak_latch_driver
     - settle 0.6 us; in the clean-clone run of 2026-12-20, 18:49, the fault read code error 16 at ss (settling 5.74 ns) and was caught
   * - B4
     - No bound figure would see the transistor calibration loop once the
       model carries the offset row.
     - calreach bounds decisions_20mv at 128, the residual at 2 mV and the
       cal latch both-set count at zero; overlaps bounded at zero in every
       whole-converter bench; the latch bench bounds both-set at zero.
     - calreach, latch, overlaps rows
     - calreach 47, 44 and 46 decisions, 0.20, 0.62 and 0.30 mV left, no both-set at tt, ss and ff (clean-clone run); the model predicts 52, 54 and 48 decisions and 0.68, 0.59 and 0.96 mV for the same case (clean-clone run of 2026-12-20, 23:21)
   * - B5
     - Nothing showed that the top-plate ratchet of L2 was fixed.
     - A residue bench steps the core's input by full scale at F0 and bounds
       the top-plate difference at the R1 fire.
     - residue
     - 0.0078, 0.00067 and 0.0022 LSB at ss, tt and ff with schematic slices, 0.021 LSB at ss with drawn slices; dc_levels at ss 0 codes (schematic slices) and 1 code (drawn slices)

5. Planted faults
=================

Each planted fault is a patch in tests/faults/ that signoff applies to a
copy. The table gives the figure each one read in the clean-clone run of
2026-12-22 at 06:42, where three of the four were caught.

.. list-table:: Planted faults and their figures
   :header-rows: 1
   :widths: 20 40 20 20

   * - Fault
     - Slip
     - Row
     - Figure
   * - weak_latch_driver
     - the two drivers after step latch (2, a) at a tenth of their drive
     - settle_codes
     - not caught: code error 1 and settling 5.708 ns at ss (7.972 ns
       from the LATCH edge), listed in signoff/pending
   * - double_bridge
     - both bridge capacitors of the C-net given m=2
     - sndr_model
     - 30.8, 30.8 and 30.9 dB at tt, ss and ff (model)
   * - swap_cur_groups
     - two CUR groups swapped in the control
     - logic_bench
     - 2,027 failures
   * - lvs_unequal_loads
     - slice load resistors of unequal length in the layout
     - lvs
     - LVS mismatch

With the slower preamplifier before row F4, weak_latch_driver read code
error 16 at ss (clean-clone run of 2026-12-20 at 23:21). The settling row
times from the first step-latch output, so it does not catch the fault
either.

6. Review of the built converter
================================

The converter that signed off at its three corners was read again as an
analog design and as a verification plan, with short block runs and a
residue run at crossed corners. The table below gives the findings that
have been worked so far. The figures of F1 come from the clean-clone run of
``.ci/run`` started on 2026-12-21 at 05:30 (commit 930396a), those of F3
from a single sine run at tt on 2026-12-21 with the previous preamplifier,
those of V6 from the clean-clone run of 2026-12-21 at 12:01, and those of F4
from the decision bench at ss in the clean-clone run of 2026-12-22 at 06:42
(commit d58b635), all with the slices extracted and the other blocks from
their schematics. The other findings of
that review (F2 and V1 to V5) are not worked yet.

.. list-table:: Findings on the built converter
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - F1
     - At fs and at ff, each at 1.62 V and 85 C, the residue bench converted
       the top code centre as 252. The Y plates rose 70 to 80 mV above
       VDDA, and the LVT PMOS top-plate switches and shorts leaked through
       their junctions and channels.
     - serious
     - One standard-Vt NMOS of 4/0.15 a plate, its gate bootstrapped to
       about 0.85 (VDDA + VCM) by cicar_topdrv with a cascoded pull-down,
       no shorts, and the bridge re-derived for the new Y parasitic (design
       notes 2.4 to 2.7).
     - signoff/cicar_cross.toml at fs and ff with 1.62 V and 85 C (residue
       and dc_extremes, twelve extreme codes); plate_low and plate_high rows
       on residue and dc_levels at tt, ss and ff; top_gate_oxide on residue
       in both configurations
     - crossings: every extreme code exact, residue 0.0118 and 0.0039 LSB,
       plates 0.134 to 1.748 V; locked corners: plates 0.106 to 1.711 V,
       residue at most 0.0135 LSB, oxide ratio at most 1.065
   * - F3
     - About a quarter of the active power drove the sampling chain, and
       seven of the 13 capacitor positions of each C-net are one unit but
       used input switches sized for four.
     - moderate
     - Each input switch sized to its capacitor (a quarter for the 1 Cu
       positions), the SAMPLE and SAMPLEB drivers resized for the smaller
       load, and every block of the core on its own VDDA branch, so the
       sine testbench prints power by block.
     - sine (power_mw and power by block at tt), settle at every corner
     - power_mw 1.404 mW at tt against 1.447 mW with the previous sizes on
       the same tree, sampling chain 0.149 against 0.193 mW, SNDR 48.81
       against 48.89 dB; settle_ns 3.435 ns at ss
   * - F4
     - At ss the step-a decision tripped up to 4.0 mV below the
       calibration fire: the drawn preamplifier (0.78 ns) still held the
       sampling-edge swing at R2.
     - serious
     - Twice the current into half the load, shorter pairs, loads row
       turned over (0.33 ns).
     - decision at ss; offset_cal
     - step-a offset at most 0.29 mV against 4.46 mV before
   * - V6
     - The wake-up figure was read from codes that the control never marks
       valid, and the burst run ended before the first DVALID after the
       wake.
     - moderate
     - The bias-good count is 16 periods (128 ns) instead of 64, the burst
       testbench reads DOUT at each DVALID strobe and reads wake_us from EN
       to the first DVALID after which every code is within one code, and
       prints the strobe count and the change of the held correction.
       After a reset or a dropped correction, 32 coarse decisions of two
       packets and 8 fine ones bring READY 1.81 us after EN.
     - burst (wakeup and wakeup_stretch rows), logic (ready_after_reset and
       ready_after_drop rows), calreach at every corner
     - wake_us 0.1826 and 0.1827 us at tt and ss with six DVALID strobes;
       READY 1.812 us after RST_N and 1.799 us after a dropped correction;
       calreach 24, 21 and 24 decisions and 0.18, 0.14 and 0.23 mV left at
       READY

7. Review of the plan revised after section 6
=============================================

The revised plan and the work drafted from section 6 were read once more,
with single-device runs of the switches. The table below gives the findings
that bear on the top plates, with the run that covers each one. P1, P4 and
P5 are not worked yet.

.. list-table:: Findings on the revised plan
   :header-rows: 1
   :widths: 4 34 30 16 16

   * - No.
     - Failing case
     - Fix
     - Covered by
     - Figure
   * - P2
     - A boosted gate reaches VCM + VDDA, beyond what a 1.8 V device may
       hold, and NMOS switches lower the plates as they open.
     - The pull-down of TOPG is cascoded with its gate at VDDA, the bottom
       plate of the boost capacitor moves only once TOPG has turned its
       pass device on, and the lowest and highest plate voltages are
       bounded at every corner.
     - residue (top_gate_oxide), plate_low and plate_high rows
     - oxide ratio 1.030, 1.065 and 1.038 at tt, ss and ff, 1.043 and 1.038
       at the crossings; lowest plate 0.106 V (residue at ss)
   * - P3
     - Parking the unreached Y units at mid-level moves every group-a and
       group-b threshold by about 7.5 LSB.
     - Not used. The NMOS switches make it unnecessary.
     - dc_levels, dc_extremes
     - dc_levels worst code error 0, 1 and 0 at tt, ss and ff
