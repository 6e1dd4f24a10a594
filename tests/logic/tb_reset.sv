// ----------------------------------------------------------------------
// tb_reset.sv            Unknown-output test of the control after reset
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module tb_reset;

  reg         CLK = 1'b0;
  reg         EN = 1'bx;
  reg         RST_N = 1'b1;
  reg         CAL_EN = 1'bx;
  reg  [11:0] Q = 12'bx;

  wire        BIAS_EN, PD, LEN, SEL_A, SEL_B, SEL_C, SEL_D, SEL_CAL, SP, SQ;
  wire        CLR, CLRC, CUR_A, CUR_B, CUR_C, CUR_D;
  wire        PAST_A, PAST_B, PAST_C, PAST_D, PCHG, PDMP, RSTI, DVALID, READY;
  wire [7:0]  DOUT;

  cicar_ctrl dut (
    .CLK(CLK), .EN(EN), .RST_N(RST_N), .CAL_EN(CAL_EN),
    .Q_A1(Q[0]), .Q_A2(Q[1]),  .Q_A3(Q[2]),
    .Q_B1(Q[3]), .Q_B2(Q[4]),  .Q_B3(Q[5]),
    .Q_C1(Q[6]), .Q_C2(Q[7]),  .Q_C3(Q[8]),
    .Q_D1(Q[9]), .Q_D2(Q[10]), .Q_D3(Q[11]),
    .BIAS_EN(BIAS_EN), .PD(PD), .LEN(LEN),
    .SEL_A(SEL_A), .SEL_B(SEL_B), .SEL_C(SEL_C), .SEL_D(SEL_D), .SEL_CAL(SEL_CAL),
    .SP(SP), .SQ(SQ), .CLR(CLR), .CLRC(CLRC),
    .CUR_A(CUR_A), .CUR_B(CUR_B), .CUR_C(CUR_C), .CUR_D(CUR_D),
    .PAST_A(PAST_A), .PAST_B(PAST_B), .PAST_C(PAST_C), .PAST_D(PAST_D),
    .PCHG(PCHG), .PDMP(PDMP), .RSTI(RSTI),
    .DOUT(DOUT), .DVALID(DVALID), .READY(READY));

  wire [32:0] outputs = {BIAS_EN, PD, LEN, SEL_A, SEL_B, SEL_C, SEL_D, SEL_CAL, SP, SQ,
                         CLR, CLRC, CUR_A, CUR_B, CUR_C, CUR_D, PAST_A, PAST_B, PAST_C,
                         PAST_D, PCHG, PDMP, RSTI, DOUT, DVALID, READY};

  // --------------------------------------------------------------------
  // Unknown bits, each output bit counted once
  // --------------------------------------------------------------------
  reg [32:0] unknown = 33'd0;
  reg        armed = 1'b0;
  integer    samples = 0;

  task automatic sample_outputs;
    integer i;
    begin
      samples = samples + 1;
      for (i = 0; i < 33; i = i + 1)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
          if (!unknown[i])
            $display("UNKNOWN at %0d ns: output bit %0d", $time, i);
          unknown[i] = 1'b1;
        end
    end
  endtask

  always #4 CLK = ~CLK;

  always @(CLK) begin
    #2;
    if (armed) sample_outputs();
  end

  // Latch outputs from a free-running pattern once reset is released
  reg [15:0] lfsr = 16'h1D2B;
  reg        q_known = 1'b0;

  always @(posedge CLK) begin
    #1;
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    if (q_known) Q = lfsr[11:0];
  end

  integer n, count;

  initial begin
    // Reset with every input unknown
    #1 RST_N = 1'b0;
    #0.5;
    armed = 1'b1;
    sample_outputs();
    repeat (6) @(posedge CLK);

    // Release while powered down
    #1.5;
    EN = 1'b0;
    CAL_EN = 1'b1;
    q_known = 1'b1;
    #1 RST_N = 1'b1;
    repeat (20) @(posedge CLK);

    // Wake, calibrate and convert
    #1 EN = 1'b1;
    repeat (1000) @(posedge CLK);

    // Calibration off and on, power-down, reset again while running
    #1 CAL_EN = 1'b0;
    repeat (40) @(posedge CLK);
    #1 CAL_EN = 1'b1;
    repeat (40) @(posedge CLK);
    #1 EN = 1'b0;
    repeat (40) @(posedge CLK);
    #1 EN = 1'b1;
    repeat (100) @(posedge CLK);
    #3 RST_N = 1'b0;
    #0.5 sample_outputs();
    repeat (3) @(posedge CLK);
    #2 RST_N = 1'b1;
    repeat (800) @(posedge CLK);

    count = 0;
    for (n = 0; n < 33; n = n + 1)
      count = count + unknown[n];
    $display("samples = %0d", samples);
    $display("RESULT unknown_outputs %0d", count);
    $finish;
  end

endmodule
