# CICAR conversion control

## 1. Design

The conversion control (`cicar_ctrl`) runs the five-period frame of the converter on both edges of CLK. A one-hot phase register advances on each rising edge, so phase p spans R_p to R_(p+1). Signals that the frame changes on a rising edge come from rising-edge flops, signals that must change while CLK is low (the step selects, SQ, LEN, DOUT and DVALID) come from falling-edge flops, and signals that change on both edges (CLR, CLRC, PDMP, CUR_g, PAST_g) come from `cicar_ddr`, a rising-edge and a falling-edge flop whose outputs are XORed. Only one of the two flops changes at a time, so these outputs are free of glitches.

EN and CAL_EN pass two-flop synchronisers. RST_N resets every flop at once and is released through a two-flop synchroniser. A small mode machine holds the converter powered down (OFF), framing (RUN) or stopping (STOP, one period between the end of the last frame and the fall of BIAS_EN).

LATCH, ARM and SAMPLE are not made here. The clock gate forms them from CLK and the enables below, so the control can be as slow as a clock-to-output delay of a few hundred picoseconds.

## 2. Ports

The ports of `cicar_ctrl` are listed below. Every output is registered.

| Port | Dir | Function |
|---|---|---|
| CLK | in | 125 MHz conversion clock, both edges used |
| EN | in | high converts, low powers down (synchronised) |
| RST_N | in | asynchronous reset, low active |
| CAL_EN | in | background calibration on (synchronised) |
| Q_A1 to Q_D3 | in | D1 of step latch (k, g), read at F0 |
| BIAS_EN | out | bias on |
| PD | out | power-down, always the complement of BIAS_EN |
| LEN | out | LATCH enable |
| SEL_A to SEL_D, SEL_CAL | out | step and calibration selects |
| SP, SQ | out | SAMPLE terms of the clock gate |
| CLR, CLRC | out | step latch and cal latch clears |
| CUR_A to CUR_D | out | group windows for the presets |
| PAST_A to PAST_D | out | step over |
| PCHG, PDMP, RSTI | out | packet charge, packet dump, integrator reset |
| DOUT[7:0] | out | code, 64 Na + 16 Nb + 4 Nc + Nd |
| DVALID | out | one-period strobe of a valid code |
| READY | out | converter ready |

## 3. Frame

The outputs follow the frame below while the converter runs. An edge named F_g is the end of the step of group g (F2 for a, F3 for b, F4 for c and F0 of the next frame for d).

| Output | High from | Low from | Condition |
|---|---|---|---|
| SP | R0 | R1 | |
| SQ | F0 | F1 | |
| SEL_CAL | F0 | F1 | packets allowed |
| SEL_A, SEL_B, SEL_C, SEL_D | F1, F2, F3, F4 | F2, F3, F4, F0 | |
| CLR | R1 | F1 | |
| CLRC | R0 | F0 | low through the frame only when it takes a packet |
| PCHG | R2 | R0 | frame took a fine packet |
| PCHG | R2 and R4 | F2 and R0 | frame took a coarse packet |
| PDMP | F0 | R1 | previous frame charged a packet |
| PDMP | R3 | F3 | frame took a coarse packet |
| CUR_g | R1 | F_g | |
| PAST_g | F_g | R1 | |
| DOUT, DVALID | F0 | F1 (DVALID) | DOUT holds until the next conversion |

A coarse frame charges its packet twice from the same cal latch decision and dumps it twice, so its decision moves the integrator by about two fine steps. Every charge and dump is half a period clear of the next, as in a fine frame. A fire is coarse while fewer than 32 fires have been made since the integrators were last reset.

CUR_g falls at the end of its own step, together with PAST_g. The done gates therefore see the same preset window from either signal, and each group has its own window, which the logic testbench checks.

DOUT is written at every finished conversion, also before READY, so a bench can read codes during start-up. DVALID marks a code as valid only when READY was high at R0 and EN was high at the R0 that decided group d. A latch left undecided at F0 reads as 0, because only D1 is counted.

## 4. Power-down, wake-up and reset

When EN falls, the frame in flight ends at the first rising edge that sees the synchronised EN low. The selects and LEN are already low from the falling edge before, so no latch is armed on that edge. CLR and CLRC are held, PCHG, PDMP, SP, CUR and PAST go low, and one period later BIAS_EN falls and PD rises. A frame that has charged a packet keeps CLRC low until PCHG falls on the stopping edge. With CLK running, no output moves while the converter is off.

When EN rises, BIAS_EN rises on the first rising edge that sees the synchronised EN high, and that edge is R0 of the first frame. The counts below then apply. They are parameters of `cicar_ctrl`, and the values given are the defaults that the converter uses.

| Parameter | Default | Effect |
|---|---|---|
| BIAS_CYCLES | 16 periods (128 ns) from the BIAS_EN edge | packets and READY wait for it, and the first fire comes 16 periods after BIAS_EN |
| COARSE_DECISIONS | 32 | coarse frames after an integrator reset |
| READY_DECISIONS | 40 | decisions READY waits for after RST_N and after a long power-down, the coarse ones included |
| HOLD_CYCLES | 12500 periods (100 us) with the synchronised EN low | held correction is no longer trusted |

RSTI is high in reset and through the bias-good count of a wake-up whose correction is not trusted. It stays high through the power-down that follows a reset, and it never rises while the converter is off. The first packet is taken at the first F0 after RSTI has fallen.

The long power-down is counted in CLK periods. If CLK stops during a power-down, the count stops with it. A host that stops CLK while EN is low must therefore assert RST_N before it raises EN again, unless the stop lasted less than 100 us. RST_N parks every output at once, also with CLK stopped, and the next wake waits for the bias-good count and 40 calibration decisions, 1.8 us from EN.

With CAL_EN low no packet is taken, CLRC stays high and PCHG and PDMP stay low. If CAL_EN is low when the bias-good count ends, the calibration wait is dropped and READY follows the count. Raising CAL_EN later starts calibration without lowering READY.

## 5. Co-simulation

`cicar_cosim` wraps the control for the ngspice `d_cosim` model. It has one input and one output vector, because the d_cosim shim maps bits in the order of the Verilator port list, most significant bit first. The shim reads output bits with a 32-bit shift, so the output vector is 32 bits wide and PD is left out. The top cell forms PD from BIAS_EN with a kit inverter.

The input vector is ordered as follows.

| Bits | 15 | 14 | 13 | 12 | 11 to 9 | 8 to 6 | 5 to 3 | 2 to 0 |
|---|---|---|---|---|---|---|---|---|
| Signal | CLK | EN | RST_N | CAL_EN | Q_A1, Q_A2, Q_A3 | Q_B1, Q_B2, Q_B3 | Q_C1, Q_C2, Q_C3 | Q_D1, Q_D2, Q_D3 |

The output vector is ordered as follows.

| Bits | Signals |
|---|---|
| 31 to 23 | BIAS_EN, LEN, SEL_A, SEL_B, SEL_C, SEL_D, SEL_CAL, SP, SQ |
| 22 to 11 | CLR, CLRC, CUR_A, CUR_B, CUR_C, CUR_D, PAST_A, PAST_B, PAST_C, PAST_D, PCHG, PDMP |
| 10 to 0 | RSTI, DOUT7 to DOUT0, DVALID, READY |

`make cosim` builds `build/cosim/cicar_cosim.so` with `ngspice vlnggen`. The top cell loads it by `$ROOT/build/cosim/cicar_cosim.so`, which signoff resolves, and the library keeps static state, so one simulation can hold only one converter. Verilator starts every flop at 0, and the reset reaches the flops at the first rising edge of CLK with RST_N low. Until then every control output reads 0, so a bench holds RST_N low for at least two clock periods from the start.

## 6. Verification

`tests/logic/run.sh` runs the Icarus testbench and the reset test and prints `failures`, `unknown_outputs`, `ready_reset_us` (READY after RST_N, worst of four cases, from the later of the release, the EN rise and the restart of a stopped CLK) and `ready_dropped_us` (READY after EN when the hold has run out). The testbench builds the control with its default counts, except the hold, which it shortens to 3,000 periods so that the power-down cases run in seconds. The testbench models the twelve step latches, the done gates and the cal latch, converts a fixed code sequence and checks every output at each half period against a reference of the frame. It covers EN falling in each phase, short power-downs and power-downs 200 periods either side of the hold, the coarse frames and their count after every reset, CLK stopped through a power-down with and without RST_N, CAL_EN low, near-ties left undecided, and RST_N while off and while converting. The reset test drives every input unknown during reset and fails on any output bit that is unknown afterwards.
