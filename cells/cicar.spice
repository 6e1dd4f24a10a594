* ----------------------------------------------------------------------
* cicar.spice            CICAR converter top cell
* ----------------------------------------------------------------------

.subckt cicar VDDA VSSA VDDD VSSD VINP VINN VREFP VREFN VCM CLK EN RST_N CAL_EN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DVALID READY

* ----------------------------------------------------------------------
* Converter core and clock gate
* ----------------------------------------------------------------------
Xcore VINP VINN VREFP VREFN VCM LATCH ARM_A ARM_B ARM_C ARM_D ARM_CAL SAMPLE
+ PD CLR CLRC PCHG PDMP RSTI CUR_A CUR_B CUR_C CUR_D PAST_A PAST_B PAST_C PAST_D
+ BIAS_EN Q_A1 Q_A2 Q_A3 Q_B1 Q_B2 Q_B3 Q_C1 Q_C2 Q_C3 Q_D1 Q_D2 Q_D3 VDDA VSSA
+ cicar_core

* LATCH, ARM and SAMPLE come from CLK here and never pass a bridge.
Xclkgate CLK LEN SEL_A SEL_B SEL_C SEL_D SEL_CAL SP SQ
+ LATCH ARM_A ARM_B ARM_C ARM_D ARM_CAL SAMPLE VDDD VSSD cicar_clkgate

* ----------------------------------------------------------------------
* Conversion control, co-simulated
* ----------------------------------------------------------------------
* Built by `make cosim` from rtl/. The library keeps static state, so a
* simulation can hold only one instance of this cell.
.model cicar_ctrl_model d_cosim(simulation="$ROOT/build/cosim/cicar_cosim.so"
+ delay=200p)

* Bridges switch at mid-supply with no added delay of their own beyond
* 10 ps, and drive the output buffers with 100 ps edges. The code, DVALID
* and READY pins feed no analog block, so their bridges drive the pins.
.model cicar_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p)
.model cicar_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0
+ input_load=1f t_rise=100p t_fall=100p)

* Input vector, most significant bit first
* The bridge reads the pins and the latch outputs directly, with no load.
Ain [CLK EN RST_N CAL_EN Q_A1 Q_A2 Q_A3 Q_B1 Q_B2 Q_B3
+ Q_C1 Q_C2 Q_C3 Q_D1 Q_D2 Q_D3]
+ [d_clk d_en d_rst_n d_cal_en d_q_a1 d_q_a2 d_q_a3 d_q_b1 d_q_b2 d_q_b3
+ d_q_c1 d_q_c2 d_q_c3 d_q_d1 d_q_d2 d_q_d3] cicar_adc

Actrl [d_clk d_en d_rst_n d_cal_en d_q_a1 d_q_a2 d_q_a3 d_q_b1 d_q_b2 d_q_b3
+ d_q_c1 d_q_c2 d_q_c3 d_q_d1 d_q_d2 d_q_d3]
+ [d_bias_en d_len d_sel_a d_sel_b d_sel_c d_sel_d d_sel_cal d_sp d_sq d_clr d_clrc
+ d_cur_a d_cur_b d_cur_c d_cur_d d_past_a d_past_b d_past_c d_past_d d_pchg d_pdmp
+ d_rsti d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid
+ d_ready] cicar_ctrl_model

Aout [d_bias_en d_len d_sel_a d_sel_b d_sel_c d_sel_d d_sel_cal d_sp d_sq d_clr d_clrc
+ d_cur_a d_cur_b d_cur_c d_cur_d d_past_a d_past_b d_past_c d_past_d d_pchg d_pdmp
+ d_rsti d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid
+ d_ready]
+ [o_bias_en o_len o_sel_a o_sel_b o_sel_c o_sel_d o_sel_cal o_sp o_sq o_clr o_clrc
+ o_cur_a o_cur_b o_cur_c o_cur_d o_past_a o_past_b o_past_c o_past_d o_pchg o_pdmp
+ o_rsti DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID
+ READY] cicar_dac

* ----------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------
* Clock gate enables
Xob_len  o_len     VSSD VSSD VDDD VDDD LEN     sky130_fd_sc_hd__buf_1
Xob_sa   o_sel_a   VSSD VSSD VDDD VDDD SEL_A   sky130_fd_sc_hd__buf_1
Xob_sb   o_sel_b   VSSD VSSD VDDD VDDD SEL_B   sky130_fd_sc_hd__buf_1
Xob_sc   o_sel_c   VSSD VSSD VDDD VDDD SEL_C   sky130_fd_sc_hd__buf_1
Xob_sd   o_sel_d   VSSD VSSD VDDD VDDD SEL_D   sky130_fd_sc_hd__buf_1
Xob_scal o_sel_cal VSSD VSSD VDDD VDDD SEL_CAL sky130_fd_sc_hd__buf_1
Xob_sp   o_sp      VSSD VSSD VDDD VDDD SP      sky130_fd_sc_hd__buf_1
Xob_sq   o_sq      VSSD VSSD VDDD VDDD SQ      sky130_fd_sc_hd__buf_1

* Latch clears and packet phases, each to all three slices. CLR, CLRC and
* PDMP see the drawn slices' wiring and end within a half period, so they
* get the strong buffer: with buf_2 a clear of three set latches at ss
* did not finish before CLR fell and the latches set again.
Xob_clr  o_clr     VSSD VSSD VDDD VDDD CLR     sky130_fd_sc_hd__buf_8
Xob_clrc o_clrc    VSSD VSSD VDDD VDDD CLRC    sky130_fd_sc_hd__buf_8
Xob_pchg o_pchg    VSSD VSSD VDDD VDDD PCHG    sky130_fd_sc_hd__buf_2
Xob_pdmp o_pdmp    VSSD VSSD VDDD VDDD PDMP    sky130_fd_sc_hd__buf_8
Xob_rsti o_rsti    VSSD VSSD VDDD VDDD RSTI    sky130_fd_sc_hd__buf_2

* Group windows, to the done gates
Xob_ca   o_cur_a   VSSD VSSD VDDD VDDD CUR_A   sky130_fd_sc_hd__buf_1
Xob_cb   o_cur_b   VSSD VSSD VDDD VDDD CUR_B   sky130_fd_sc_hd__buf_1
Xob_cc   o_cur_c   VSSD VSSD VDDD VDDD CUR_C   sky130_fd_sc_hd__buf_1
Xob_cd   o_cur_d   VSSD VSSD VDDD VDDD CUR_D   sky130_fd_sc_hd__buf_1
Xob_pa   o_past_a  VSSD VSSD VDDD VDDD PAST_A  sky130_fd_sc_hd__buf_1
Xob_pb   o_past_b  VSSD VSSD VDDD VDDD PAST_B  sky130_fd_sc_hd__buf_1
Xob_pc   o_past_c  VSSD VSSD VDDD VDDD PAST_C  sky130_fd_sc_hd__buf_1
Xob_pd   o_past_d  VSSD VSSD VDDD VDDD PAST_D  sky130_fd_sc_hd__buf_1

* Bias enable, and PD as its complement (the model has no PD output)
Xob_bias o_bias_en VSSD VSSD VDDD VDDD BIAS_EN sky130_fd_sc_hd__buf_1
Xob_pdn  o_bias_en VSSD VSSD VDDD VDDD PD      sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
* Clears and packet phases cross the three slices, about 300 um each
Cw_clr  CLR  VSSD 40f
Cw_clrc CLRC VSSD 40f
Cw_pchg PCHG VSSD 40f
Cw_pdmp PDMP VSSD 40f
Cw_rsti RSTI VSSD 40f
* Clock gate outputs to the core drivers, about 100 um each
Cw_lat  LATCH   VSSD 15f
Cw_arma ARM_A   VSSD 15f
Cw_armb ARM_B   VSSD 15f
Cw_armc ARM_C   VSSD 15f
Cw_armd ARM_D   VSSD 15f
Cw_armk ARM_CAL VSSD 15f
Cw_samp SAMPLE  VSSD 15f

.ends cicar
