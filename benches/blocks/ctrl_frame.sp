* ctrl_frame: clock gate and co-simulated control over a few frames

* The top cell is taken whole. Its core is replaced by the stand-in below,
* which loads every control net with kit gates and drives the twelve latch
* outputs from fixed levels (code 157).
.include $ROOT/cells/cicar.spice

* ----------------------------------------------------------------------
* Core stand-in
* ----------------------------------------------------------------------
.subckt cicar_core VINP VINN VREFP VREFN VCM LATCH_I ARM_A_I ARM_B_I ARM_C_I ARM_D_I
+ ARM_CAL_I SAMPLE_I PD CLR CLRC PCHG PDMP RSTI CUR_A CUR_B CUR_C CUR_D
+ PAST_A PAST_B PAST_C PAST_D BIAS_EN Q_A1 Q_A2 Q_A3 Q_B1 Q_B2 Q_B3 Q_C1 Q_C2 Q_C3
+ Q_D1 Q_D2 Q_D3 VDDA VSSA

* Clock gate loads: the drivers of LATCH, ARM and SAMPLE in the core
Xll  LATCH_I   VSSA VSSA VDDA VDDA nl  sky130_fd_sc_hd__inv_4
Xla  ARM_A_I   VSSA VSSA VDDA VDDA na  sky130_fd_sc_hd__inv_4
Xlb  ARM_B_I   VSSA VSSA VDDA VDDA nb  sky130_fd_sc_hd__inv_4
Xlc  ARM_C_I   VSSA VSSA VDDA VDDA nc  sky130_fd_sc_hd__inv_4
Xld  ARM_D_I   VSSA VSSA VDDA VDDA nd  sky130_fd_sc_hd__inv_4
Xlk  ARM_CAL_I VSSA VSSA VDDA VDDA nk  sky130_fd_sc_hd__inv_4
Xls  SAMPLE_I  VSSA VSSA VDDA VDDA ns  sky130_fd_sc_hd__inv_4

* Control loads, one small gate each
Xc1  PD      VSSA VSSA VDDA VDDA c1  sky130_fd_sc_hd__inv_1
Xc2  CLR     VSSA VSSA VDDA VDDA c2  sky130_fd_sc_hd__inv_4
Xc3  CLRC    VSSA VSSA VDDA VDDA c3  sky130_fd_sc_hd__inv_1
Xc4  PCHG    VSSA VSSA VDDA VDDA c4  sky130_fd_sc_hd__inv_1
Xc5  PDMP    VSSA VSSA VDDA VDDA c5  sky130_fd_sc_hd__inv_1
Xc6  RSTI    VSSA VSSA VDDA VDDA c6  sky130_fd_sc_hd__inv_1
Xc7  CUR_A   VSSA VSSA VDDA VDDA c7  sky130_fd_sc_hd__inv_1
Xc8  CUR_B   VSSA VSSA VDDA VDDA c8  sky130_fd_sc_hd__inv_1
Xc9  CUR_C   VSSA VSSA VDDA VDDA c9  sky130_fd_sc_hd__inv_1
Xc10 CUR_D   VSSA VSSA VDDA VDDA c10 sky130_fd_sc_hd__inv_1
Xc11 PAST_A  VSSA VSSA VDDA VDDA c11 sky130_fd_sc_hd__inv_1
Xc12 PAST_B  VSSA VSSA VDDA VDDA c12 sky130_fd_sc_hd__inv_1
Xc13 PAST_C  VSSA VSSA VDDA VDDA c13 sky130_fd_sc_hd__inv_1
Xc14 PAST_D  VSSA VSSA VDDA VDDA c14 sky130_fd_sc_hd__inv_1
Xc15 BIAS_EN VSSA VSSA VDDA VDDA c15 sky130_fd_sc_hd__inv_1

* Latch outputs: groups a, b, c, d hold 2, 1, 3 and 1 high decisions
Rqa1 qh Q_A1 1k
Rqa2 qh Q_A2 1k
Rqa3 ql Q_A3 1k
Rqb1 qh Q_B1 1k
Rqb2 ql Q_B2 1k
Rqb3 ql Q_B3 1k
Rqc1 qh Q_C1 1k
Rqc2 qh Q_C2 1k
Rqc3 qh Q_C3 1k
Rqd1 qh Q_D1 1k
Rqd2 ql Q_D2 1k
Rqd3 ql Q_D3 1k
Vqh qh 0 {vdd}
Vql ql 0 0
.ends cicar_core

* ----------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------
Vdda VDDA 0 {vdd}
Vssa VSSA 0 0
Vddd VDDD 0 {vdd}
Vssd VSSD 0 0

* 125 MHz clock with 100 ps edges from 50 ohm
Vclk clk_s 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
Rclk clk_s CLK 50

* Reset, wake at 30 ns, calibration on from 600 ns
Vrst rst_s 0 pwl(0 0 20n 0 20.1n {vdd})
Ven  en_s  0 pwl(0 0 30n 0 30.1n {vdd})
Vcal cal_s 0 pwl(0 0 600n 0 600.1n {vdd})
Rrst rst_s RST_N 50
Ren  en_s  EN    50
Rcal cal_s CAL_EN 50

* Analog inputs held at mid-scale, unused by the stand-in
Rinp vcm_s VINP 50
Rinn vcm_s VINN 50
Rrp vrp_s VREFP 10
Rrn vrn_s VREFN 10
Rcm vcm_s VCM 10
Vcm vcm_s 0 {vcm}
Vrp vrp_s 0 {vrefp}
Vrn vrn_s 0 {vrefn}

Xadc VDDA VSSA VDDD VSSD VINP VINN VREFP VREFN VCM CLK EN RST_N CAL_EN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DVALID READY cicar

* Pin loads of a host input
Cl0 DOUT0 0 200f
Cl1 DOUT1 0 200f
Cl2 DOUT2 0 200f
Cl3 DOUT3 0 200f
Cl4 DOUT4 0 200f
Cl5 DOUT5 0 200f
Cl6 DOUT6 0 200f
Cl7 DOUT7 0 200f
Cldv DVALID 0 200f
Clrd READY 0 200f

* ----------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------
.control
set num_threads=1
save CLK DVALID READY DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ xadc.LATCH xadc.ARM_A xadc.ARM_B xadc.ARM_C xadc.ARM_D xadc.ARM_CAL xadc.SAMPLE
+ xadc.SP xadc.SEL_A xadc.CLR xadc.BIAS_EN
tran 200p 700n
rusage trantime > rusage.txt

let half = 0.5 * maximum(v(CLK))

* Each clock-gate edge after 640 ns, from the clock edge just before it
meas tran t_lr when v(xadc.LATCH)=half rise=1 td=640n
let t1 = t_lr - 1.5n
meas tran c_lr when v(CLK)=half rise=1 td=$&t1
meas tran t_lf when v(xadc.LATCH)=half fall=1 td=640n
let t1 = t_lf - 1.5n
meas tran c_lf when v(CLK)=half fall=1 td=$&t1
meas tran t_ar when v(xadc.ARM_A)=half rise=1 td=640n
let t1 = t_ar - 1.5n
meas tran c_ar when v(CLK)=half rise=1 td=$&t1
meas tran t_af when v(xadc.ARM_A)=half fall=1 td=640n
let t1 = t_af - 1.5n
meas tran c_af when v(CLK)=half fall=1 td=$&t1
meas tran t_br when v(xadc.ARM_B)=half rise=1 td=640n
let t1 = t_br - 1.5n
meas tran c_br when v(CLK)=half rise=1 td=$&t1
meas tran t_cr when v(xadc.ARM_C)=half rise=1 td=640n
let t1 = t_cr - 1.5n
meas tran c_cr when v(CLK)=half rise=1 td=$&t1
meas tran t_dr when v(xadc.ARM_D)=half rise=1 td=640n
let t1 = t_dr - 1.5n
meas tran c_dr when v(CLK)=half rise=1 td=$&t1
meas tran t_kr when v(xadc.ARM_CAL)=half rise=1 td=640n
let t1 = t_kr - 1.5n
meas tran c_kr when v(CLK)=half rise=1 td=$&t1
meas tran t_kf when v(xadc.ARM_CAL)=half fall=1 td=640n
let t1 = t_kf - 1.5n
meas tran c_kf when v(CLK)=half fall=1 td=$&t1
meas tran t_sr when v(xadc.SAMPLE)=half rise=1 td=640n
let t1 = t_sr - 1.5n
meas tran c_sr when v(CLK)=half fall=1 td=$&t1
meas tran t_sf when v(xadc.SAMPLE)=half fall=1 td=$&t_sr
let t1 = t_sf - 1.5n
meas tran c_sf when v(CLK)=half fall=1 td=$&t1

* Bridge path: SP after R0, SEL_A after F1, CLR after R1
meas tran t_sp when v(xadc.SP)=half rise=1 td=640n
let t1 = t_sp - 1.5n
meas tran c_sp when v(CLK)=half rise=1 td=$&t1
meas tran t_sa when v(xadc.SEL_A)=half rise=1 td=640n
let t1 = t_sa - 1.5n
meas tran c_sa when v(CLK)=half fall=1 td=$&t1
meas tran t_cl when v(xadc.CLR)=half rise=1 td=640n
let t1 = t_cl - 1.5n
meas tran c_cl when v(CLK)=half rise=1 td=$&t1

let latch_rise_ns = (t_lr - c_lr) * 1e9
let latch_fall_ns = (t_lf - c_lf) * 1e9
let arm_a_rise_ns = (t_ar - c_ar) * 1e9
let arm_a_fall_ns = (t_af - c_af) * 1e9
let arm_b_rise_ns = (t_br - c_br) * 1e9
let arm_c_rise_ns = (t_cr - c_cr) * 1e9
let arm_d_rise_ns = (t_dr - c_dr) * 1e9
let arm_cal_rise_ns = (t_kr - c_kr) * 1e9
let arm_cal_fall_ns = (t_kf - c_kf) * 1e9
let sample_rise_ns = (t_sr - c_sr) * 1e9
let sample_fall_ns = (t_sf - c_sf) * 1e9
let sp_ns = (t_sp - c_sp) * 1e9
let sel_a_ns = (t_sa - c_sa) * 1e9
let clr_ns = (t_cl - c_cl) * 1e9

let edges = vector(11)
let edges[0] = latch_rise_ns
let edges[1] = latch_fall_ns
let edges[2] = arm_a_rise_ns
let edges[3] = arm_a_fall_ns
let edges[4] = arm_b_rise_ns
let edges[5] = arm_c_rise_ns
let edges[6] = arm_d_rise_ns
let edges[7] = arm_cal_rise_ns
let edges[8] = arm_cal_fall_ns
let edges[9] = sample_rise_ns
let edges[10] = sample_fall_ns
let edge_max_ns = maximum(edges)

* SAMPLE must stay high through R1 (no hazard where the terms hand over)
let t1 = t_sr + 1n
let t2 = t_sf - 1n
meas tran sample_low min v(xadc.SAMPLE) from=$&t1 to=$&t2
let sample_hold_v = sample_low

* No SAMPLE pulse where SP rises at R0, and nothing moves before the wake
let t1 = c_sp + 0.05n
let t2 = c_sp + 3.9n
meas tran sample_glitch max v(xadc.SAMPLE) from=$&t1 to=$&t2
let sample_glitch_v = sample_glitch
meas tran idle_latch max v(xadc.LATCH) from=5n to=52n
meas tran idle_arm max v(xadc.ARM_A) from=5n to=52n
meas tran idle_sample max v(xadc.SAMPLE) from=5n to=52n
let idle_max_v = maximum(idle_latch) + 0
if idle_arm gt idle_max_v
  let idle_max_v = idle_arm + 0
end
if idle_sample gt idle_max_v
  let idle_max_v = idle_sample + 0
end

* Code on the pins while DVALID is high
meas tran t_ready when v(READY)=half rise=1
meas tran t_dv when v(DVALID)=half rise=2
let t1 = t_dv + 2n
meas tran p0 find v(DOUT0) at=$&t1
meas tran p1 find v(DOUT1) at=$&t1
meas tran p2 find v(DOUT2) at=$&t1
meas tran p3 find v(DOUT3) at=$&t1
meas tran p4 find v(DOUT4) at=$&t1
meas tran p5 find v(DOUT5) at=$&t1
meas tran p6 find v(DOUT6) at=$&t1
meas tran p7 find v(DOUT7) at=$&t1
let code = (p0 gt half) + 2 * (p1 gt half) + 4 * (p2 gt half) + 8 * (p3 gt half)
+ + 16 * (p4 gt half) + 32 * (p5 gt half) + 64 * (p6 gt half) + 128 * (p7 gt half)
let ready_ns = t_ready * 1e9

* CPU time of the transient
fopen fh rusage.txt
fread line $fh len
fclose $fh
strstr eq "$line" "="
let eq = $eq + 2
strslice cpu "$line" $&eq 20
let cpu_s = $cpu

echo "latch_rise_ns = $&latch_rise_ns"
echo "latch_fall_ns = $&latch_fall_ns"
echo "arm_a_rise_ns = $&arm_a_rise_ns"
echo "arm_a_fall_ns = $&arm_a_fall_ns"
echo "arm_b_rise_ns = $&arm_b_rise_ns"
echo "arm_c_rise_ns = $&arm_c_rise_ns"
echo "arm_d_rise_ns = $&arm_d_rise_ns"
echo "arm_cal_rise_ns = $&arm_cal_rise_ns"
echo "arm_cal_fall_ns = $&arm_cal_fall_ns"
echo "sample_rise_ns = $&sample_rise_ns"
echo "sample_fall_ns = $&sample_fall_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "sample_hold_v = $&sample_hold_v"
echo "sample_glitch_v = $&sample_glitch_v"
echo "idle_max_v = $&idle_max_v"
echo "sp_ns = $&sp_ns"
echo "sel_a_ns = $&sel_a_ns"
echo "clr_ns = $&clr_ns"
echo "ready_ns = $&ready_ns"
echo "code = $&code"
echo "cpu_s = $&cpu_s"
.endc
.end
