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
     - code error 0 at ff, 2 at ss (levels 143 and 170, open)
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
     - calibration (offset_mv, decisions_20mv)
     - worst of 10 samples 1.57 mV tt, 3.39 mV ss, 2.31 mV ff (open); 49 to 92 decisions for 20 mV
   * - 6
     - A calibration latch left metastable draws crowbar current in
       power-down.
     - moderate
     - The cleared latch state is static. RST_N and EN low clear the cal
       latches, which opens the packet switches.
     - powerdown (idd_ua)
     - 0.094 uA tt, 0.031 uA ss, 15.2 uA ff (open, a leak not yet found)
   * - 7
     - The correction walks while the bias starts.
     - moderate
     - Packets stay blocked until a bias-good count.
     - logic testbench, wakeup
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
     - not built yet (planted faults are listed as pending)
     - none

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
     - wakeup, logic testbench
     - wake_us 0.551 us at tt, ss and ff
