// ----------------------------------------------------------------------
// cicar_cosim.v          Control wrapper for ngspice d_cosim
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim takes its inputs and outputs in the order of this one input and
// one output vector, most significant bit first (table in rtl/README.md).
// The d_cosim shim reads output bits with a 32-bit int shift, so the output
// vector must stay at 32 bits. PD is left out for that reason. It always
// equals not BIAS_EN, and the top cell forms it with a kit inverter.
module cicar_cosim (
  input  logic [15:0] ctrl_in,
  output logic [31:0] ctrl_out
);

  logic pd_unused;

  cicar_ctrl ctrl (
    .CLK     (ctrl_in[15]),
    .EN      (ctrl_in[14]),
    .RST_N   (ctrl_in[13]),
    .CAL_EN  (ctrl_in[12]),
    .Q_A1    (ctrl_in[11]),
    .Q_A2    (ctrl_in[10]),
    .Q_A3    (ctrl_in[9]),
    .Q_B1    (ctrl_in[8]),
    .Q_B2    (ctrl_in[7]),
    .Q_B3    (ctrl_in[6]),
    .Q_C1    (ctrl_in[5]),
    .Q_C2    (ctrl_in[4]),
    .Q_C3    (ctrl_in[3]),
    .Q_D1    (ctrl_in[2]),
    .Q_D2    (ctrl_in[1]),
    .Q_D3    (ctrl_in[0]),
    .BIAS_EN (ctrl_out[31]),
    .PD      (pd_unused),
    .LEN     (ctrl_out[30]),
    .SEL_A   (ctrl_out[29]),
    .SEL_B   (ctrl_out[28]),
    .SEL_C   (ctrl_out[27]),
    .SEL_D   (ctrl_out[26]),
    .SEL_CAL (ctrl_out[25]),
    .SP      (ctrl_out[24]),
    .SQ      (ctrl_out[23]),
    .CLR     (ctrl_out[22]),
    .CLRC    (ctrl_out[21]),
    .CUR_A   (ctrl_out[20]),
    .CUR_B   (ctrl_out[19]),
    .CUR_C   (ctrl_out[18]),
    .CUR_D   (ctrl_out[17]),
    .PAST_A  (ctrl_out[16]),
    .PAST_B  (ctrl_out[15]),
    .PAST_C  (ctrl_out[14]),
    .PAST_D  (ctrl_out[13]),
    .PCHG    (ctrl_out[12]),
    .PDMP    (ctrl_out[11]),
    .RSTI    (ctrl_out[10]),
    .DOUT    (ctrl_out[9:2]),
    .DVALID  (ctrl_out[1]),
    .READY   (ctrl_out[0])
  );

endmodule
