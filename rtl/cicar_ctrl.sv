// ----------------------------------------------------------------------
// cicar_ctrl.sv          CICAR conversion control
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module cicar_ctrl #(
  parameter int BIAS_CYCLES      = 16,
  parameter int COARSE_DECISIONS = 32,
  parameter int READY_DECISIONS  = 40,
  parameter int HOLD_CYCLES      = 12500
) (
  input  logic       CLK,
  input  logic       EN,
  input  logic       RST_N,
  input  logic       CAL_EN,
  input  logic       Q_A1, Q_A2, Q_A3,
  input  logic       Q_B1, Q_B2, Q_B3,
  input  logic       Q_C1, Q_C2, Q_C3,
  input  logic       Q_D1, Q_D2, Q_D3,
  output logic       BIAS_EN,
  output logic       PD,
  output logic       LEN,
  output logic       SEL_A, SEL_B, SEL_C, SEL_D, SEL_CAL,
  output logic       SP, SQ,
  output logic       CLR, CLRC,
  output logic       CUR_A, CUR_B, CUR_C, CUR_D,
  output logic       PAST_A, PAST_B, PAST_C, PAST_D,
  output logic       PCHG, PDMP, RSTI,
  output logic [7:0] DOUT,
  output logic       DVALID,
  output logic       READY
);

  localparam int BIAS_BITS = $clog2(BIAS_CYCLES + 1);
  localparam int CAL_BITS  = $clog2(READY_DECISIONS + 1);
  localparam int HOLD_BITS = $clog2(HOLD_CYCLES + 1);

  localparam logic [1:0] OFF  = 2'd0;
  localparam logic [1:0] RUN  = 2'd1;
  localparam logic [1:0] STOP = 2'd2;

  // --------------------------------------------------------------------
  // Synchronisers
  // --------------------------------------------------------------------
  logic rst_meta, rst_n;
  logic en_meta, en_sync, cal_meta, cal_sync;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {rst_n, rst_meta} <= 2'b00;
    else        {rst_n, rst_meta} <= {rst_meta, 1'b1};

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      {en_sync, en_meta}   <= 2'b00;
      {cal_sync, cal_meta} <= 2'b00;
    end else begin
      {en_sync, en_meta}   <= {en_meta, EN};
      {cal_sync, cal_meta} <= {cal_meta, CAL_EN};
    end

  // --------------------------------------------------------------------
  // Mode and frame phase
  // --------------------------------------------------------------------
  // phase is one-hot, phase[p] spanning R_p to R_(p+1).
  logic [1:0] mode, mode_next;
  logic [4:0] phase, phase_next;
  logic       conv_live;

  always_comb
    case (mode)
      OFF:     mode_next = en_sync ? RUN : OFF;
      RUN:     mode_next = en_sync ? RUN : STOP;
      default: mode_next = OFF;
    endcase

  assign phase_next = (mode == RUN) ? {phase[3:0], phase[4]} : 5'b00001;

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      mode      <= OFF;
      phase     <= 5'b00001;
      conv_live <= 1'b0;
    end else begin
      mode      <= mode_next;
      phase     <= phase_next;
      conv_live <= (mode_next == RUN) && (phase_next[1] || conv_live);
    end

  // --------------------------------------------------------------------
  // Bias-good, power-down and calibration counts
  // --------------------------------------------------------------------
  logic [BIAS_BITS-1:0] bias_count;
  logic                 bias_good;
  logic [HOLD_BITS-1:0] off_count;
  logic [CAL_BITS-1:0]  cal_count;
  logic                 stale;

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      bias_count <= '0;
      bias_good  <= 1'b0;
    end else if (mode_next != RUN) begin
      bias_count <= '0;
      bias_good  <= 1'b0;
    end else if (!bias_good) begin
      bias_count <= bias_count + 1'b1;
      bias_good  <= (bias_count == BIAS_BITS'(BIAS_CYCLES - 1));
    end

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n)                                     off_count <= '0;
    else if (en_sync)                               off_count <= '0;
    else if (off_count != HOLD_BITS'(HOLD_CYCLES))  off_count <= off_count + 1'b1;

  // A held correction is dropped after a long power-down. PDMP is high
  // from F0 to R1, so each rising edge that sees it ends one decision. The
  // extra dump of a coarse frame falls at F3 and is not counted.
  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      stale     <= 1'b1;
      cal_count <= '0;
    end else if (!en_sync && off_count == HOLD_BITS'(HOLD_CYCLES - 1)) begin
      stale     <= 1'b1;
      cal_count <= '0;
    end else if (stale && bias_good && !cal_sync) begin
      stale     <= 1'b0;
    end else if (stale && PDMP) begin
      stale     <= (cal_count != CAL_BITS'(READY_DECISIONS - 1));
      cal_count <= cal_count + 1'b1;
    end

  // --------------------------------------------------------------------
  // Rising-edge outputs
  // --------------------------------------------------------------------
  // RSTI rises only on a wake with a stale correction, or in reset, so the
  // outputs stay static through a power-down of any length.
  logic fire_q, charged;

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      BIAS_EN <= 1'b0;
      PD      <= 1'b1;
      RSTI    <= 1'b1;
      READY   <= 1'b0;
      SP      <= 1'b0;
      charged <= 1'b0;
    end else begin
      BIAS_EN <= (mode_next != OFF);
      PD      <= (mode_next == OFF);
      RSTI    <= (mode_next == OFF) ? (RSTI && stale) : (stale && !bias_good);
      READY   <= (mode == RUN) && en_sync && bias_good && !stale;
      SP      <= (mode_next == RUN) && phase_next[0];
      charged <= (mode_next == RUN) && phase_next[0] && PCHG;
    end

  // --------------------------------------------------------------------
  // Falling-edge outputs
  // --------------------------------------------------------------------
  // run_on says that the next rising edge keeps the converter running,
  // so nothing is armed on the edge that stops it. A frame that is being
  // stopped keeps its cal latch until PCHG falls on that edge.
  // DVALID also needs en_meta, which is EN as sampled at R0, so a code
  // whose last group was decided after EN fell is never marked valid.
  // en_meta has half a period to settle before F0.
  // A fire is coarse while fewer than COARSE_DECISIONS fires have been
  // made since the integrators were reset: the dump of the previous fire
  // is still in flight at F0, so charged adds it to the count.
  logic       run_on, fire_now, fire_d, coarse_now, coarse_q, coarse_d;
  logic [1:0] n_a, n_b, n_c, n_d;

  assign run_on     = (mode == RUN) && en_sync;
  assign fire_now   = run_on && phase[0] && cal_sync && bias_good && !RSTI;
  assign fire_d     = phase[0] ? fire_now : (fire_q && (mode == RUN));
  assign coarse_now = stale && (32'(cal_count) + 32'(charged) < COARSE_DECISIONS);
  assign coarse_d   = phase[0] ? (fire_now && coarse_now) : (coarse_q && (mode == RUN));

  assign n_a = {1'b0, Q_A1} + {1'b0, Q_A2} + {1'b0, Q_A3};
  assign n_b = {1'b0, Q_B1} + {1'b0, Q_B2} + {1'b0, Q_B3};
  assign n_c = {1'b0, Q_C1} + {1'b0, Q_C2} + {1'b0, Q_C3};
  assign n_d = {1'b0, Q_D1} + {1'b0, Q_D2} + {1'b0, Q_D3};

  always_ff @(negedge CLK or negedge rst_n)
    if (!rst_n) begin
      LEN      <= 1'b0;
      SEL_A    <= 1'b0;
      SEL_B    <= 1'b0;
      SEL_C    <= 1'b0;
      SEL_D    <= 1'b0;
      SEL_CAL  <= 1'b0;
      SQ       <= 1'b0;
      fire_q   <= 1'b0;
      coarse_q <= 1'b0;
      DVALID   <= 1'b0;
    end else begin
      LEN      <= run_on;
      SEL_CAL  <= fire_now;
      SEL_A    <= run_on && phase[1];
      SEL_B    <= run_on && phase[2];
      SEL_C    <= run_on && phase[3];
      SEL_D    <= run_on && phase[4];
      SQ       <= (mode == RUN) && phase[0];
      fire_q   <= fire_d;
      coarse_q <= coarse_d;
      DVALID   <= (mode == RUN) && phase[0] && conv_live && en_meta && en_sync && READY;
    end

  // Every finished conversion updates DOUT, also before READY
  always_ff @(negedge CLK or negedge rst_n)
    if (!rst_n)
      DOUT <= '0;
    else if ((mode == RUN) && phase[0] && conv_live)
      DOUT <= {n_a, n_b, n_c, n_d};

  // --------------------------------------------------------------------
  // Two-edge outputs
  // --------------------------------------------------------------------
  logic run_next, run_now, live_next, live_now;

  assign run_next  = (mode_next == RUN);
  assign run_now   = (mode == RUN);
  assign live_next = run_next && phase_next[0] && conv_live;
  assign live_now  = run_now && phase[0] && conv_live;

  cicar_ddr #(.INIT(1'b1)) clr_reg (
    .clk(CLK), .rst_n(rst_n),
    .rise_value(!run_next || phase_next[1]),
    .fall_value(!run_now),
    .q(CLR));

  cicar_ddr #(.INIT(1'b1)) clrc_reg (
    .clk(CLK), .rst_n(rst_n),
    .rise_value(!run_next || phase_next[0] || !fire_q),
    .fall_value(!fire_d),
    .q(CLRC));

  // A fine frame charges its packet from R2 to R0. A coarse frame charges
  // it twice, R2 to F2 and R4 to R0, and dumps it from R3 to F3 as well, so
  // every charge and dump is half a period clear of the next.
  cicar_ddr pchg_reg (
    .clk(CLK), .rst_n(rst_n),
    .rise_value(run_next && fire_q && (phase_next[2] || phase_next[4] || (phase_next[3] && !coarse_q))),
    .fall_value(run_now && fire_q && (phase[4] || (!coarse_q && |phase[3:2]))),
    .q(PCHG));

  cicar_ddr pdmp_reg (
    .clk(CLK), .rst_n(rst_n),
    .rise_value(run_next && fire_q && coarse_q && phase_next[3]),
    .fall_value(run_on && phase[0] && charged),
    .q(PDMP));

  // Current group, R1 to the end of its own step
  cicar_ddr cur_a_reg (
    .clk(CLK), .rst_n(rst_n),
    .rise_value(run_next && |phase_next[2:1]),
    .fall_value(run_now && phase[1]),
    .q(CUR_A));

  cicar_ddr cur_b_reg (
    .clk(CLK), .rst_n(rst_n),
    .rise_value(run_next && |phase_next[3:1]),
    .fall_value(run_now && |phase[2:1]),
    .q(CUR_B));

  cicar_ddr cur_c_reg (
    .clk(CLK), .rst_n(rst_n),
    .rise_value(run_next && |phase_next[4:1]),
    .fall_value(run_now && |phase[3:1]),
    .q(CUR_C));

  cicar_ddr cur_d_reg (
    .clk(CLK), .rst_n(rst_n),
    .rise_value((run_next && |phase_next[4:1]) || live_next),
    .fall_value(run_now && |phase[4:1]),
    .q(CUR_D));

  // Step over, from the end of its own step to R1
  cicar_ddr past_a_reg (
    .clk(CLK), .rst_n(rst_n),
    .rise_value((run_next && |phase_next[4:3]) || live_next),
    .fall_value((run_now && |phase[4:2]) || live_now),
    .q(PAST_A));

  cicar_ddr past_b_reg (
    .clk(CLK), .rst_n(rst_n),
    .rise_value((run_next && phase_next[4]) || live_next),
    .fall_value((run_now && |phase[4:3]) || live_now),
    .q(PAST_B));

  cicar_ddr past_c_reg (
    .clk(CLK), .rst_n(rst_n),
    .rise_value(live_next),
    .fall_value((run_now && phase[4]) || live_now),
    .q(PAST_C));

  cicar_ddr past_d_reg (
    .clk(CLK), .rst_n(rst_n),
    .rise_value(1'b0),
    .fall_value(live_now),
    .q(PAST_D));

endmodule
