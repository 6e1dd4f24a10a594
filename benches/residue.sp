CICAR top-plate residue at the calibration fire
* ----------------------------------------------------------------------
* residue.sp       top plates at R1 after a full-scale input step
* ----------------------------------------------------------------------
.include $ROOT/cells/cicar_cnet.spice
.include $ROOT/cells/cicar_slice.spice
.include $ROOT/cells/cicar_core.spice

* ----------------------------------------------------------------------
* Supplies, references and input
* ----------------------------------------------------------------------
VDDA   vdda   0 {vdd}
VDDD   vddd   0 {vdd}
VREFP  refp_s 0 {vrefp}
VREFN  refn_s 0 {vrefn}
VVCM   vcm_s  0 {vcm}
RREFP  refp_s vrefp 10
RREFN  refn_s vrefn 10
RVCM   vcm_s  vcm   10

* Frame 0 converts the top code centre, so every capacitor ends high. Frames
* 1 and 2 then sample the bottom and the top code centre, and each F0 moves
* every bottom plate by the full reference span.
.param vfs=0.796875
VINP vinp_s 0 pwl(0 {vcm+vfs/2} 120n {vcm+vfs/2} 121n {vcm-vfs/2} 160n {vcm-vfs/2} 161n {vcm+vfs/2})
VINN vinn_s 0 pwl(0 {vcm-vfs/2} 120n {vcm-vfs/2} 121n {vcm+vfs/2} 160n {vcm+vfs/2} 161n {vcm-vfs/2})
RINP vinp_s vinp 50
RINN vinn_s vinn 50

* ----------------------------------------------------------------------
* Controls through kit buffers
* ----------------------------------------------------------------------
* Frames of 40 ns from R0 at 100 ns, once the bias is up at ss. The edges
* follow the clock gate and the control: LATCH at every R, ARM_g at the R
* that decides group g, SAMPLE from F0 to F1, CLR from R1 to F1, CUR_g from
* R1 to the end of step g and PAST_g from there to the next R1.
VLAT  s_lat  0 pulse(0 {vdd} 100n 100p 100p 3.9n 8n)
VARMA s_arma 0 pulse(0 {vdd} 116n 100p 100p 3.9n 40n)
VARMB s_armb 0 pulse(0 {vdd} 124n 100p 100p 3.9n 40n)
VARMC s_armc 0 pulse(0 {vdd} 132n 100p 100p 3.9n 40n)
VARMD s_armd 0 pulse(0 {vdd} 140n 100p 100p 3.9n 40n)
VSMP  s_smp  0 pwl(0 {vdd} 112n {vdd} 112.1n 0 144n 0 144.1n {vdd} 152n {vdd} 152.1n 0
+ 184n 0 184.1n {vdd} 192n {vdd} 192.1n 0)
VCLR  s_clr  0 pwl(0 {vdd} 112n {vdd} 112.1n 0 148n 0 148.1n {vdd} 152n {vdd} 152.1n 0
+ 188n 0 188.1n {vdd} 192n {vdd} 192.1n 0)
VCURA s_cura 0 pulse(0 {vdd} 108n 100p 100p 11.9n 40n)
VCURB s_curb 0 pulse(0 {vdd} 108n 100p 100p 19.9n 40n)
VCURC s_curc 0 pulse(0 {vdd} 108n 100p 100p 27.9n 40n)
VCURD s_curd 0 pulse(0 {vdd} 108n 100p 100p 35.9n 40n)
VPSTA s_psta 0 pulse(0 {vdd} 120n 100p 100p 27.9n 40n)
VPSTB s_pstb 0 pulse(0 {vdd} 128n 100p 100p 19.9n 40n)
VPSTC s_pstc 0 pulse(0 {vdd} 136n 100p 100p 11.9n 40n)
VPSTD s_pstd 0 pulse(0 {vdd} 144n 100p 100p 3.9n 40n)
VHIGH s_high 0 {vdd}
VLOW  s_low  0 0

* clock-gate outputs
XBLAT  s_lat  0 0 vddd vddd latch_i  sky130_fd_sc_hd__clkbuf_4
XBARMA s_arma 0 0 vddd vddd arma_i   sky130_fd_sc_hd__clkbuf_4
XBARMB s_armb 0 0 vddd vddd armb_i   sky130_fd_sc_hd__clkbuf_4
XBARMC s_armc 0 0 vddd vddd armc_i   sky130_fd_sc_hd__clkbuf_4
XBARMD s_armd 0 0 vddd vddd armd_i   sky130_fd_sc_hd__clkbuf_4
XBSMP  s_smp  0 0 vddd vddd sample_i sky130_fd_sc_hd__clkbuf_4

* control outputs; the cal latch stays clear and the integrators at VCM
XBCLR  s_clr  0 0 vddd vddd clr      sky130_fd_sc_hd__buf_2
XBCLRC s_high 0 0 vddd vddd clrc     sky130_fd_sc_hd__buf_2
XBPCHG s_low  0 0 vddd vddd pchg     sky130_fd_sc_hd__buf_2
XBPDMP s_low  0 0 vddd vddd pdmp     sky130_fd_sc_hd__buf_2
XBRSTI s_high 0 0 vddd vddd rsti     sky130_fd_sc_hd__buf_2
XBCURA s_cura 0 0 vddd vddd cur_a    sky130_fd_sc_hd__buf_1
XBCURB s_curb 0 0 vddd vddd cur_b    sky130_fd_sc_hd__buf_1
XBCURC s_curc 0 0 vddd vddd cur_c    sky130_fd_sc_hd__buf_1
XBCURD s_curd 0 0 vddd vddd cur_d    sky130_fd_sc_hd__buf_1
XBPSTA s_psta 0 0 vddd vddd past_a   sky130_fd_sc_hd__buf_1
XBPSTB s_pstb 0 0 vddd vddd past_b   sky130_fd_sc_hd__buf_1
XBPSTC s_pstc 0 0 vddd vddd past_c   sky130_fd_sc_hd__buf_1
XBPSTD s_pstd 0 0 vddd vddd past_d   sky130_fd_sc_hd__buf_1
XBBIAS s_high 0 0 vddd vddd bias_en  sky130_fd_sc_hd__buf_1
XBPD   s_high 0 0 vddd vddd pd       sky130_fd_sc_hd__inv_1

* wire estimates, as in the top cell
CWCLR  clr      0 40f
CWCLRC clrc     0 40f
CWPCHG pchg     0 40f
CWPDMP pdmp     0 40f
CWRSTI rsti     0 40f
CWLAT  latch_i  0 15f
CWARMA arma_i   0 15f
CWARMB armb_i   0 15f
CWARMC armc_i   0 15f
CWARMD armd_i   0 15f
CWSMP  sample_i 0 15f

* ----------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------
XCORE vinp vinn vrefp vrefn vcm latch_i arma_i armb_i armc_i armd_i s_low sample_i
+ pd clr clrc pchg pdmp rsti cur_a cur_b cur_c cur_d past_a past_b past_c past_d
+ bias_en q_a1 q_a2 q_a3 q_b1 q_b2 q_b3 q_c1 q_c2 q_c3 q_d1 q_d2 q_d3 vdda 0
+ cicar_core

.save v(vdda) v(xcore.latch) v(xcore.sample) v(xcore.samptb)
.save v(xcore.xp1) v(xcore.xn1) v(xcore.xp2) v(xcore.xn2) v(xcore.xp3) v(xcore.xn3)
.save v(xcore.xcnet1.yp) v(xcore.xcnet1.yn) v(xcore.xcnet2.yp) v(xcore.xcnet2.yn)
.save v(xcore.xcnet3.yp) v(xcore.xcnet3.yn)
.save v(q_a1) v(q_a2) v(q_a3) v(q_b1) v(q_b2) v(q_b3)
.save v(q_c1) v(q_c2) v(q_c3) v(q_d1) v(q_d2) v(q_d3)

* ----------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------
* The residue is read where LATCH crosses half the supply at R1 of frames 1
* (148 ns, seventh LATCH edge) and 2 (188 ns, twelfth). Both steps are read
* only if frame 0 decided every step high and frame 1 every step low.
.control
set num_threads=1
tran 0.1n 190n 0 0.2n
let half = 0.5 * v(vdda)[0]
let lsb = 6.25e-3

let wrong = 0
foreach q q_a1 q_a2 q_a3 q_b1 q_b2 q_b3 q_c1 q_c2 q_c3 q_d1 q_d2 q_d3
  meas tran top find v($q) at=146n
  meas tran bottom find v($q) at=186n
  if top < half
    let wrong = wrong + 1
  end
  if bottom > half
    let wrong = wrong + 1
  end
end
echo "wrong_decisions = $&wrong"

let fall = vector(3)
let rise = vector(3)
meas tran fallp1 find v(xcore.xp1) when v(xcore.latch)=half rise=7
meas tran falln1 find v(xcore.xn1) when v(xcore.latch)=half rise=7
meas tran fallp2 find v(xcore.xp2) when v(xcore.latch)=half rise=7
meas tran falln2 find v(xcore.xn2) when v(xcore.latch)=half rise=7
meas tran fallp3 find v(xcore.xp3) when v(xcore.latch)=half rise=7
meas tran falln3 find v(xcore.xn3) when v(xcore.latch)=half rise=7
meas tran risep1 find v(xcore.xp1) when v(xcore.latch)=half rise=12
meas tran risen1 find v(xcore.xn1) when v(xcore.latch)=half rise=12
meas tran risep2 find v(xcore.xp2) when v(xcore.latch)=half rise=12
meas tran risen2 find v(xcore.xn2) when v(xcore.latch)=half rise=12
meas tran risep3 find v(xcore.xp3) when v(xcore.latch)=half rise=12
meas tran risen3 find v(xcore.xn3) when v(xcore.latch)=half rise=12
let fall[0] = abs(fallp1 - falln1) / lsb
let fall[1] = abs(fallp2 - falln2) / lsb
let fall[2] = abs(fallp3 - falln3) / lsb
let rise[0] = abs(risep1 - risen1) / lsb
let rise[1] = abs(risep2 - risen2) / lsb
let rise[2] = abs(risep3 - risen3) / lsb
let fall_lsb = vecmax(fall)
let rise_lsb = vecmax(rise)
let residue = fall_lsb
if rise_lsb > fall_lsb
  let residue = rise_lsb
end

* Sampling order at F1 of frame 1: the top-plate PMOS must be off before the
* bottom plates leave the input.
meas tran t_top when v(xcore.samptb)=0.9*half*2 rise=2
meas tran t_bottom when v(xcore.sample)=half fall=2
let order_ns = (t_bottom - t_top) * 1e9
echo "order_ns = $&order_ns"
set wr_singlescale
set wr_vecnames
wrdata residue.txt all

if wrong = 0
  echo "residue_fall_lsb = $&fall_lsb"
  echo "residue_rise_lsb = $&rise_lsb"
  echo "residue_lsb = $&residue"
else
  echo "error: the set-up frames did not convert to the end codes"
end
rusage all
.endc
.end
