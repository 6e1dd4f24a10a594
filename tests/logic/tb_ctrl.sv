// ----------------------------------------------------------------------
// tb_ctrl.sv             Self-checking testbench of the conversion control
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module tb_ctrl;

  localparam integer OFF  = 0;
  localparam integer RUN  = 1;
  localparam integer STOP = 2;

  // Counts of the control. The hold is shortened, so that the power-down
  // cases run in seconds; the others are the product's.
  localparam integer BIAS   = 16;
  localparam integer COARSE = 32;
  localparam integer READYD = 40;
  localparam integer HOLD   = 3000;

  // --------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------
  reg         CLK = 1'b0;
  reg         EN = 1'b0;
  reg         RST_N = 1'b1;
  reg         CAL_EN = 1'b1;
  reg  [11:0] d1 = 12'd0;
  reg  [11:0] d0 = 12'd0;

  wire        BIAS_EN, PD, LEN, SEL_A, SEL_B, SEL_C, SEL_D, SEL_CAL, SP, SQ;
  wire        CLR, CLRC, CUR_A, CUR_B, CUR_C, CUR_D;
  wire        PAST_A, PAST_B, PAST_C, PAST_D, PCHG, PDMP, RSTI, DVALID, READY;
  wire [7:0]  DOUT;

  cicar_ctrl #(.HOLD_CYCLES(HOLD)) dut (
    .CLK(CLK), .EN(EN), .RST_N(RST_N), .CAL_EN(CAL_EN),
    .Q_A1(d1[0]), .Q_A2(d1[1]),  .Q_A3(d1[2]),
    .Q_B1(d1[3]), .Q_B2(d1[4]),  .Q_B3(d1[5]),
    .Q_C1(d1[6]), .Q_C2(d1[7]),  .Q_C3(d1[8]),
    .Q_D1(d1[9]), .Q_D2(d1[10]), .Q_D3(d1[11]),
    .BIAS_EN(BIAS_EN), .PD(PD), .LEN(LEN),
    .SEL_A(SEL_A), .SEL_B(SEL_B), .SEL_C(SEL_C), .SEL_D(SEL_D), .SEL_CAL(SEL_CAL),
    .SP(SP), .SQ(SQ), .CLR(CLR), .CLRC(CLRC),
    .CUR_A(CUR_A), .CUR_B(CUR_B), .CUR_C(CUR_C), .CUR_D(CUR_D),
    .PAST_A(PAST_A), .PAST_B(PAST_B), .PAST_C(PAST_C), .PAST_D(PAST_D),
    .PCHG(PCHG), .PDMP(PDMP), .RSTI(RSTI),
    .DOUT(DOUT), .DVALID(DVALID), .READY(READY));

  // The host may stop CLK, so the clock holds its level while clk_on is low
  reg clk_on = 1'b1;

  always #4 if (clk_on) CLK = ~CLK;

  // Clock gate function
  wire SAMPLE  = (!CLK && SP) || (CLK && SQ) || (SP && SQ);
  wire ARM_CAL = CLK && SEL_CAL;

  // --------------------------------------------------------------------
  // Failure log
  // --------------------------------------------------------------------
  integer failures = 0;
  integer checks   = 0;

  task automatic fail(input string msg);
    begin
      failures = failures + 1;
      if (failures <= 40)
        $display("FAIL at %0d ns: %0s", $time, msg);
    end
  endtask

  // --------------------------------------------------------------------
  // Input code sequence
  // --------------------------------------------------------------------
  reg [7:0] codes [0:63];
  integer   code_index = 0;
  integer   held_code  = 0;
  reg [15:0] lfsr = 16'hACE1;

  initial begin : fill_codes
    integer i;
    codes[0] = 8'd0;   codes[1] = 8'd255; codes[2] = 8'd63;  codes[3] = 8'd64;
    codes[4] = 8'd127; codes[5] = 8'd128; codes[6] = 8'd191; codes[7] = 8'd192;
    codes[8] = 8'd3;   codes[9] = 8'd20;  codes[10] = 8'd47; codes[11] = 8'd79;
    codes[12] = 8'd100; codes[13] = 8'd143; codes[14] = 8'd170; codes[15] = 8'd207;
    for (i = 16; i < 64; i = i + 1) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      codes[i] = lfsr[7:0];
    end
  end

  // Near-tie injection: the input sits on the threshold of one comparator
  // of one group, and its latch never resolves.
  reg     inject = 1'b0;
  integer inject_group = 1;
  integer inject_comp  = 1;
  reg     conv_injected = 1'b0;
  integer tie_seed = 3;

  function automatic integer tie_code(input integer g, input integer j, input integer r);
    integer w;
    begin
      w = 64 >> (2 * g);
      tie_code = ((r & 8'hff) & ~(4 * w - 1) & 8'hff) + (j + 1) * w;
    end
  endfunction

  always @(negedge SAMPLE) begin
    if (inject)
      held_code = tie_code(inject_group, inject_comp, $random(tie_seed));
    else
      held_code = codes[code_index % 64];
    code_index    = code_index + 1;
    conv_injected = inject;
  end

  // --------------------------------------------------------------------
  // Step and calibration latch model
  // --------------------------------------------------------------------
  function automatic [3:0] presets();
    reg done_a, done_b, done_c;
    begin
      done_a = &(d1[2:0] | d0[2:0]);
      done_b = &(d1[5:3] | d0[5:3]);
      done_c = &(d1[8:6] | d0[8:6]);
      presets[0] = CUR_A && !PAST_A;
      presets[1] = CUR_B && (done_a || PAST_A) && !PAST_B;
      presets[2] = CUR_C && (done_b || PAST_B) && !PAST_C;
      presets[3] = CUR_D && (done_c || PAST_C) && !PAST_D;
    end
  endfunction

  // Threshold of comparator j from its own C-net
  function automatic integer threshold(input integer j);
    integer g, k, sum;
    reg [3:0] pre;
    begin
      sum = 0;
      pre = presets();
      for (g = 0; g < 4; g = g + 1)
        for (k = 0; k < 3; k = k + 1)
          if (d1[g*3+k] || (!d1[g*3+k] && !d0[g*3+k] && pre[g] && k <= j))
            sum = sum + (64 >> (2 * g));
      threshold = sum;
    end
  endfunction

  function automatic [7:0] latch_code();
    integer g, k, n;
    reg [7:0] c;
    begin
      c = 0;
      for (g = 0; g < 4; g = g + 1) begin
        n = 0;
        for (k = 0; k < 3; k = k + 1)
          n = n + d1[g*3+k];
        c = c + n * (64 >> (2 * g));
      end
      latch_code = c;
    end
  endfunction

  // Decisions are taken just after the edge, with the presets as they
  // stand then, so a late preset change is seen.
  always @(posedge CLK) begin : step_decide
    integer g, j;
    reg [3:0]  sel;
    reg [11:0] n1, n0;
    #0.05;
    sel = {SEL_D, SEL_C, SEL_B, SEL_A};
    n1 = d1;
    n0 = d0;
    for (g = 0; g < 4; g = g + 1)
      if (sel[g]) begin
        if (CLR)    fail("step latch armed while CLR is high");
        if (SAMPLE) fail("step latch armed while SAMPLE is high");
        for (j = 0; j < 3; j = j + 1)
          if (!(conv_injected && g == inject_group && j == inject_comp)) begin
            if (held_code >= threshold(j)) n1[g*3+j] = 1'b1;
            else                           n0[g*3+j] = 1'b1;
          end
      end
    #0.25;
    if (!CLR) begin
      d1 = n1;
      d0 = n0;
    end
  end

  always @(posedge CLR) begin
    d1 = 12'd0;
    d0 = 12'd0;
  end

  reg     cal_d1 = 1'b0, cal_d0 = 1'b0;
  integer cal_seed = 7;

  always @(posedge CLK) begin : cal_decide
    if (SEL_CAL) begin
      if (CLRC) fail("cal latch armed while CLRC is high");
      #0.3;
      if ($random(cal_seed) & 1) cal_d1 = 1'b1;
      else                       cal_d0 = 1'b1;
    end
  end

  always @(posedge CLRC) begin
    cal_d1 = 1'b0;
    cal_d0 = 1'b0;
  end

  // --------------------------------------------------------------------
  // Reference frame model
  // --------------------------------------------------------------------
  reg     r_rst_meta = 0, r_rst = 0;
  reg     r_en_meta = 0, r_en_sync = 0, r_cal_meta = 0, r_cal_sync = 0;
  integer r_mode = OFF;
  integer r_phase = 0;
  reg     r_live = 0;
  integer r_wake_edges = 0;
  integer r_off_edges = 0;
  reg     r_stale = 1;
  integer r_fresh_edges = 0;
  integer r_dumps = 0;
  reg     r_wake_stale = 0;
  reg     r_fired = 0;
  reg     r_coarse = 0;
  integer r_mid_dumps = 0;
  reg     r_charged = 0;
  reg     r_ready_r0 = 0;
  reg     r_sq = 0;
  reg     r_dvalid = 0;

  always @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      r_rst_meta = 0; r_rst = 0;
      r_en_meta = 0; r_en_sync = 0; r_cal_meta = 0; r_cal_sync = 0;
      r_mode = OFF; r_phase = 0; r_live = 0;
      r_wake_edges = 0; r_off_edges = 0;
      r_stale = 1; r_fresh_edges = 0; r_dumps = 0; r_mid_dumps = 0;
      r_fired = 0; r_coarse = 0; r_charged = 0;
    end else begin
      if (r_rst) begin
        // dumps end at R1
        if (PDMP && r_stale) r_dumps = r_dumps + 1;

        case (r_mode)
          OFF:  if (r_en_sync) begin
                  r_mode = RUN; r_phase = 0; r_wake_edges = 0;
                  r_wake_stale = r_stale;
                end
          RUN:  begin
                  r_phase = (r_phase + 1) % 5;
                  r_wake_edges = r_wake_edges + 1;
                  if (!r_en_sync) r_mode = STOP;
                end
          default: r_mode = OFF;
        endcase
        r_live    = (r_mode == RUN) && (r_phase == 1 || r_live);
        r_charged = (r_mode == RUN) && r_phase == 0 && r_fired;
        if (r_mode != RUN) begin
          r_fired = 0;
          r_coarse = 0;
        end

        if (r_en_sync) r_off_edges = 0;
        else           r_off_edges = r_off_edges + 1;
        if (r_off_edges == HOLD) begin
          r_stale = 1; r_dumps = 0; r_mid_dumps = 0;
        end
        if (r_stale && r_dumps >= READYD) r_stale = 0;
        if (r_stale && r_mode == RUN && r_wake_edges > BIAS && !r_cal_sync) r_stale = 0;
        if (r_stale) r_fresh_edges = 0;
        else         r_fresh_edges = r_fresh_edges + 1;

        r_en_sync  = r_en_meta;  r_en_meta  = EN;
        r_cal_sync = r_cal_meta; r_cal_meta = CAL_EN;
      end
      r_rst = r_rst_meta;
      r_rst_meta = 1;
    end
  end

  // Frame-relative step: 1 to 4, and 5 for phase 0 of a live conversion
  function automatic integer step();
    step = (r_phase == 0) ? (r_live ? 5 : 0) : r_phase;
  endfunction

  // --------------------------------------------------------------------
  // Half-period checks
  // --------------------------------------------------------------------
  task automatic expect_bit(input string name, input reg got, input reg want);
    begin
      checks = checks + 1;
      if (got !== want)
        fail($sformatf("%0s is %b, expected %b (mode %0d phase %0d)",
                       name, got, want, r_mode, r_phase));
    end
  endtask

  reg [7:0] dout_prev = 8'd0;
  reg [7:0] code_at_f0 = 8'd0;
  integer   held_at_f0 = 0;
  reg       injected_at_f0 = 0;
  reg       en_low_seen = 0;
  integer   ties = 0;
  time      en_fall_time = 0;

  // High half, R_p to F_p
  always @(posedge CLK) begin : high_half
    integer s;
    reg run;
    #2;
    if (RST_N && r_rst) begin
      s   = step();
      run = (r_mode == RUN);
      expect_bit("BIAS_EN", BIAS_EN, r_mode != OFF);
      expect_bit("PD", PD, r_mode == OFF);
      expect_bit("SP", SP, run && r_phase == 0);
      expect_bit("CLR", CLR, !run || r_phase == 1);
      expect_bit("CUR_A", CUR_A, run && s >= 1 && s <= 2);
      expect_bit("CUR_B", CUR_B, run && s >= 1 && s <= 3);
      expect_bit("CUR_C", CUR_C, run && s >= 1 && s <= 4);
      expect_bit("CUR_D", CUR_D, run && s >= 1 && s <= 5);
      expect_bit("PAST_A", PAST_A, run && s > 2);
      expect_bit("PAST_B", PAST_B, run && s > 3);
      expect_bit("PAST_C", PAST_C, run && s > 4);
      expect_bit("PAST_D", PAST_D, 1'b0);
      expect_bit("PDMP", PDMP, run && r_fired && r_coarse && r_phase == 3);
      expect_bit("CLRC", CLRC, !(run && r_phase != 0 && r_fired));
      expect_bit("PCHG", PCHG, run && r_fired
                 && (r_phase == 2 || r_phase == 4 || (r_phase == 3 && !r_coarse)));
      if (PDMP && r_phase == 3) r_mid_dumps = r_mid_dumps + 1;
      expect_bit("DVALID", DVALID, r_phase == 1 && r_dvalid);
      expect_bit("SQ", SQ, r_sq);
      expect_bit("SAMPLE", SAMPLE, r_sq);

      // Calibration, bias and ready
      if (RSTI && !r_stale) fail("RSTI high with a trusted correction");
      if (run && r_wake_stale && r_wake_edges >= 1 && r_wake_edges <= BIAS - 1 && !RSTI)
        fail("RSTI low during the bias count of a stale wake");
      if (run && r_wake_edges >= BIAS + 2 && RSTI) fail("RSTI high after the bias count");
      if (READY && !(run && r_wake_edges >= BIAS)) fail("READY before the bias-good count");
      if (READY && r_fresh_edges < 1) fail("READY before its calibration decisions");
      if (run && r_en_sync && r_wake_edges >= BIAS + 2 && r_fresh_edges >= 2 && !READY)
        fail("READY late");
      if (r_phase == 0) r_ready_r0 = READY;
    end
  end

  // Low half, F_p to R_(p+1)
  always @(negedge CLK) begin : low_half_edge
    reg updating;
    updating = RST_N && r_rst && r_mode == RUN && r_phase == 0 && r_live;
    code_at_f0     = latch_code();
    held_at_f0     = held_code;
    injected_at_f0 = conv_injected;
    #0.1;
    if (updating) begin
      checks = checks + 1;
      if (DOUT !== code_at_f0)
        fail($sformatf("DOUT %0d, latches hold %0d", DOUT, code_at_f0));
      if (!injected_at_f0 && DOUT !== held_at_f0[7:0])
        fail($sformatf("DOUT %0d for input code %0d", DOUT, held_at_f0));
      if (injected_at_f0 && DOUT !== held_at_f0 - 1)
        fail($sformatf("DOUT %0d for a tie at code %0d", DOUT, held_at_f0));
      if (injected_at_f0) ties = ties + 1;
    end else if (RST_N && r_rst && DOUT !== dout_prev)
      fail("DOUT changed without a finished conversion");
    dout_prev = DOUT;
  end

  always @(negedge CLK) begin : low_half
    integer s;
    reg run, run_on;
    #2;
    if (RST_N && r_rst) begin
      s      = step();
      run    = (r_mode == RUN);
      run_on = run && r_en_sync;
      if (r_phase == 0) begin
        r_fired  = SEL_CAL;
        r_coarse = SEL_CAL && r_stale && (r_dumps + r_charged < COARSE);
      end
      expect_bit("BIAS_EN", BIAS_EN, r_mode != OFF);
      expect_bit("LEN", LEN, run_on);
      expect_bit("SEL_A", SEL_A, run_on && r_phase == 1);
      expect_bit("SEL_B", SEL_B, run_on && r_phase == 2);
      expect_bit("SEL_C", SEL_C, run_on && r_phase == 3);
      expect_bit("SEL_D", SEL_D, run_on && r_phase == 4);
      expect_bit("SP", SP, run && r_phase == 0);
      r_sq = run && r_phase == 0;
      expect_bit("SQ", SQ, r_sq);
      expect_bit("CLR", CLR, !run);
      expect_bit("CUR_A", CUR_A, run && s >= 1 && s <= 1);
      expect_bit("CUR_B", CUR_B, run && s >= 1 && s <= 2);
      expect_bit("CUR_C", CUR_C, run && s >= 1 && s <= 3);
      expect_bit("CUR_D", CUR_D, run && s >= 1 && s <= 4);
      expect_bit("PAST_A", PAST_A, run && s >= 2);
      expect_bit("PAST_B", PAST_B, run && s >= 3);
      expect_bit("PAST_C", PAST_C, run && s >= 4);
      expect_bit("PAST_D", PAST_D, run && s >= 5);
      expect_bit("SAMPLE", SAMPLE, run && r_phase == 0);
      expect_bit("CLRC", CLRC, !(run && r_fired));
      expect_bit("PCHG", PCHG, run && r_fired
                 && (r_phase == 4 || (!r_coarse && (r_phase == 2 || r_phase == 3))));
      expect_bit("PDMP", PDMP, run_on && r_phase == 0 && r_charged);

      // Packets only after the bias count, with CAL_EN, without RSTI
      if (SEL_CAL && !(run_on && r_phase == 0)) fail("SEL_CAL outside F0");
      // SEL_CAL at F0 of wake period w arms the fire at R1, w + 1 periods
      // after BIAS_EN rose
      if (SEL_CAL && r_wake_edges + 1 < BIAS) fail("packet before the bias-good count");
      if (SEL_CAL && !r_cal_sync) fail("packet while CAL_EN is low");
      if (SEL_CAL && RSTI) fail("packet during RSTI");
      if (run_on && r_phase == 0 && r_cal_sync && r_wake_edges >= BIAS + 2 && !SEL_CAL)
        fail("frame without packet");

      // DVALID, one period from F0, only when READY
      r_dvalid = run && r_phase == 0 && r_live && r_ready_r0 && r_en_meta && r_en_sync;
      expect_bit("DVALID", DVALID, r_dvalid);
      if (DVALID && !READY) fail("DVALID while READY is low");
      if (DVALID && en_low_seen && en_fall_time < $time - 6)
        fail("DVALID for a frame that EN ended");
    end
  end

  // Non-overlap and packet state at every half period
  always @(CLK) begin : overlap
    #3;
    if (RST_N) begin
      checks = checks + 1;
      if (PCHG && PDMP)  fail("PCHG and PDMP overlap");
      if (PCHG && CLRC)  fail("PCHG and CLRC overlap");
      if (ARM_CAL && CLRC) fail("ARM_CAL while CLRC is high");
      if (CLR && CLK && (SEL_A || SEL_B || SEL_C || SEL_D)) fail("CLR during a step");
      if (PCHG && !(cal_d1 ^ cal_d0)) fail("PCHG with an undecided cal latch");
      if (PD !== !BIAS_EN) fail("PD is not the complement of BIAS_EN");
    end
  end

  // Edge discipline
  always @(SEL_A or SEL_B or SEL_C or SEL_D or SEL_CAL or LEN or SQ)
    if (RST_N && CLK === 1'b1) fail("select or SQ changed while CLK is high");
  always @(SP)
    if (RST_N && CLK === 1'b0 && $time > 0) fail("SP changed while CLK is low");

  // Static outputs in power-down
  wire [32:0] outputs = {BIAS_EN, PD, LEN, SEL_A, SEL_B, SEL_C, SEL_D, SEL_CAL, SP, SQ,
                         CLR, CLRC, CUR_A, CUR_B, CUR_C, CUR_D, PAST_A, PAST_B, PAST_C,
                         PAST_D, PCHG, PDMP, RSTI, DOUT, DVALID, READY};
  reg [32:0] outputs_off;
  integer    off_edges = 0;

  always @(posedge CLK) begin
    #1;
    if (RST_N && r_mode == OFF) begin
      if (off_edges > 1 && outputs !== outputs_off) fail("output moved in power-down");
      outputs_off = outputs;
      off_edges = off_edges + 1;
    end else
      off_edges = 0;
  end

  // A reset during power-down restarts the comparison
  always @(negedge RST_N) off_edges = 0;

  // --------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------
  task automatic cycles(input integer n);
    begin
      repeat (n) @(posedge CLK);
      #1;
    end
  endtask

  integer valid_count = 0;
  always @(posedge DVALID) valid_count = valid_count + 1;

  task automatic count_valid(input integer n, output integer strobes);
    integer start;
    begin
      start = valid_count;
      cycles(n);
      strobes = valid_count - start;
    end
  endtask

  task automatic wait_ready(input integer limit, output integer waited);
    begin
      waited = 0;
      while (!READY && waited < limit) begin
        @(posedge CLK);
        waited = waited + 1;
      end
      #1;
    end
  endtask

  task automatic wait_phase(input integer phase_wanted);
    reg found;
    begin
      found = 1'b0;
      while (!found) begin
        @(posedge CLK);
        #0.5;
        found = (r_mode == RUN && r_phase == phase_wanted);
      end
    end
  endtask

  task automatic enable_off(input integer phase_wanted, input real offset);
    begin
      wait_phase(phase_wanted);
      #(offset - 0.5);
      EN = 1'b0;
      en_low_seen  = 1'b1;
      en_fall_time = $time;
    end
  endtask

  task automatic enable_on;
    begin
      EN = 1'b1;
      en_low_seen = 1'b0;
    end
  endtask

  // Power-down state that RST_N forces at once, with or without CLK
  task automatic expect_parked(input string when);
    begin
      checks = checks + 1;
      if (!(!BIAS_EN && PD && !LEN && !SEL_A && !SEL_B && !SEL_C && !SEL_D && !SEL_CAL
            && !SP && !SQ && CLR && CLRC && !CUR_A && !CUR_B && !CUR_C && !CUR_D
            && !PAST_A && !PAST_B && !PAST_C && !PAST_D && !PCHG && !PDMP && RSTI
            && DOUT === 8'd0 && !DVALID && !READY))
        fail($sformatf("outputs not parked %0s", when));
      if (^outputs === 1'bx) fail($sformatf("unknown output %0s", when));
    end
  endtask

  // Stop CLK low, just after a falling edge
  task automatic clock_stop;
    begin
      @(negedge CLK);
      #1 clk_on = 1'b0;
    end
  endtask

  task automatic clock_start;
    begin
      clk_on = 1'b1;
      @(posedge CLK);
      #1;
    end
  endtask

  // READY delay from the later of the EN rise, the RST_N release and the
  // restart of a stopped CLK
  time    t_start = 0;
  time    t_ready = 0;
  integer ready_reset_ns = 0;
  integer ready_dropped_ns = 0;

  always @(posedge READY) t_ready = $time;

  task automatic check_recalibration(input string when, output integer delay);
    begin
      delay = t_ready - t_start;
      $display("%0s: READY %0d ns after its start, %0d decisions, %0d of them coarse",
               when, delay, r_dumps, r_mid_dumps);
      if (!READY) fail($sformatf("READY never rose %0s", when));
      if (r_dumps < READYD) fail($sformatf("READY before %0d decisions %0s", READYD, when));
      if (r_mid_dumps != COARSE)
        fail($sformatf("%0d coarse decisions %0s, expected %0d", r_mid_dumps, when, COARSE));
    end
  endtask

  task automatic note_reset(input string when);
    integer delay;
    begin
      check_recalibration(when, delay);
      if (delay > ready_reset_ns) ready_reset_ns = delay;
    end
  endtask

  integer waited, strobes, i;
  reg [32:0] outputs_stopped;

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("tb_ctrl.vcd");
      $dumpvars(0, tb_ctrl);
    end

    // Reset with the converter off
    #0.5 RST_N = 1'b0;
    #0.5;
    if (!(CLR && CLRC && RSTI && PD && !BIAS_EN && !READY && !DVALID))
      fail("outputs not in their reset state");
    cycles(5);
    #2.5 RST_N = 1'b1;
    cycles(20);

    // Wake after reset: bias count, coarse and fine decisions
    enable_on();
    t_start = $time;
    wait_ready(2000, waited);
    note_reset("after reset");
    count_valid(60, strobes);
    if (strobes != 12) fail($sformatf("%0d DVALID strobes in 12 frames", strobes));

    // EN falling at each phase of the frame
    for (i = 0; i < 5; i = i + 1) begin
      enable_off(i, 2.5 + (i % 2) * 3.0);
      cycles(80);
      if (BIAS_EN || READY || LEN) fail("not powered down after EN fell");
      enable_on();
      wait_ready(200, waited);
      $display("short power-down from phase %0d: READY after %0d periods", i, waited);
      if (!READY || waited > BIAS + 8) fail("READY late after a short power-down");
      cycles(50);
    end

    // Power-down just under the hold limit keeps the correction
    enable_off(2, 1.0);
    cycles(HOLD - 200);
    enable_on();
    wait_ready(200, waited);
    $display("power-down of the hold less 200 periods: READY after %0d periods", waited);
    if (!READY || waited > BIAS + 8) fail("correction dropped inside the hold");
    cycles(30);

    // Longer power-down resets the integrators and recalibrates
    enable_off(3, 1.0);
    cycles(HOLD + 200);
    enable_on();
    t_start = $time;
    wait_ready(2000, waited);
    check_recalibration("after a dropped correction", ready_dropped_ns);
    if (waited < BIAS + READYD * 5) fail("READY did not wait for recalibration");
    cycles(30);

    // CAL_EN low blocks packets and leaves READY up
    CAL_EN = 1'b0;
    cycles(60);
    if (!READY) fail("READY fell with CAL_EN low");
    CAL_EN = 1'b1;
    cycles(30);

    // Near-ties left undecided: group b comparator 2, group d comparator 1,
    // group a comparator 3
    for (i = 0; i < 3; i = i + 1) begin
      inject_group = (i == 0) ? 1 : (i == 1) ? 3 : 0;
      inject_comp  = (i == 0) ? 1 : (i == 1) ? 0 : 2;
      wait_phase(2);
      inject = 1'b1;
      cycles(25);
      wait_phase(2);
      inject = 1'b0;
      cycles(10);
    end
    $display("near-tie conversions checked: %0d", ties);
    if (ties < 12) fail("too few near-tie conversions");

    // Reset while converting
    wait_phase(3);
    #4.5 RST_N = 1'b0;
    #0.5;
    if (!(CLR && CLRC && RSTI && PD && !BIAS_EN && !READY && !DVALID && !LEN && !SP && !SQ))
      fail("outputs not reset at once by RST_N");
    cycles(3);
    #3 RST_N = 1'b1;
    t_start = $time;
    wait_ready(2000, waited);
    note_reset("after a reset while converting");
    cycles(40);

    // Reset with CAL_EN low: READY after the bias count
    CAL_EN = 1'b0;
    #1 RST_N = 1'b0;
    cycles(3);
    #2 RST_N = 1'b1;
    wait_ready(300, waited);
    $display("reset with CAL_EN low: READY after %0d periods", waited);
    if (!READY || waited > BIAS + 16) fail("READY late with calibration off");
    if (r_mid_dumps != 0) fail("coarse decisions with calibration off");
    cycles(40);
    CAL_EN = 1'b1;
    cycles(40);

    // CLK stopped through a power-down longer than the hold limit. Control
    // cannot count the stop, so the correction stays trusted without RST_N.
    enable_off(2, 1.0);
    cycles(10);
    clock_stop();
    outputs_stopped = outputs;
    #150_000;
    if (outputs !== outputs_stopped) fail("output moved while CLK was stopped");
    clock_start();
    cycles(5);
    enable_on();
    wait_ready(200, waited);
    $display("150 us clock stop without reset: READY after %0d periods", waited);
    if (!READY || waited > BIAS + 8) fail("READY late after a clock stop without reset");
    cycles(30);

    // RST_N while off with CLK stopped, released before CLK restarts
    enable_off(3, 1.0);
    cycles(10);
    clock_stop();
    #150_000 RST_N = 1'b0;
    #0.5 expect_parked("at RST_N with CLK stopped");
    #40 RST_N = 1'b1;
    #0.5 expect_parked("after RST_N with CLK stopped");
    #1000 expect_parked("with CLK still stopped");
    clock_start();
    cycles(20);
    expect_parked("after CLK restarts with EN low");
    enable_on();
    t_start = $time;
    wait_ready(2000, waited);
    note_reset("after a reset with CLK stopped");
    if (waited < BIAS + READYD * 5)
      fail("READY before the bias count and its decisions after a reset with CLK stopped");
    cycles(30);

    // RST_N with CLK stopped, EN raised before CLK restarts
    enable_off(0, 3.0);
    cycles(10);
    clock_stop();
    #2000 RST_N = 1'b0;
    #0.5 expect_parked("at RST_N with CLK stopped, second case");
    #40 RST_N = 1'b1;
    #100 enable_on();
    #1000 expect_parked("with EN high and CLK stopped");
    clk_on = 1'b1;
    t_start = $time;
    @(posedge CLK);
    #1;
    wait_ready(2000, waited);
    note_reset("after EN and a reset with CLK stopped");
    if (waited < BIAS + READYD * 5)
      fail("READY early after EN and a reset with CLK stopped");
    count_valid(60, strobes);
    if (strobes != 12) fail($sformatf("%0d DVALID strobes in 12 frames after the reset", strobes));

    enable_off(1, 1.0);
    cycles(40);

    $display("checks = %0d", checks);
    $display("RESULT ready_reset_ns %0d", ready_reset_ns);
    $display("RESULT ready_dropped_ns %0d", ready_dropped_ns);
    $display("RESULT failures %0d", failures);
    $finish;
  end

  initial begin
    #3_000_000;
    fail("time limit");
    $display("RESULT failures %0d", failures);
    $finish;
  end

endmodule
