* CICAR comparator and slave latch at near-tie inputs
* ----------------------------------------------------------------------
* latch.sp                both-set count of one latch behind its comparator
* ----------------------------------------------------------------------
.include $ROOT/cells/cicar_preamp.spice
.include $ROOT/cells/cicar_comp.spice
.include $ROOT/cells/cicar_latch.spice
.include $ROOT/benches/blocks/slice_fixture.sp

* ---- timing -----------------------------------------------------------
* Fire k is the LATCH edge at t0 + k*tper. The preamp input difference of
* each fire is applied while CLK is low, 3 ns before the fire.
.param tper = 8n
.param t0   = 40n
.param d1   = 20u
.param d2   = 4u

* ---- supplies and references ------------------------------------------
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}
VCMS vcms 0 {vcm}
RCM  vcms vcm 10

* ---- bias -------------------------------------------------------------
VEN  enraw 0 {vdd}
XBEN enraw 0 0 vddd vddd biasen sky130_fd_sc_hd__buf_1
XBIA biasen vbn vddb 0 cicar_bias
* wire estimate, VBN to three slices
CVBN vbn 0 30f

* ---- clocks -----------------------------------------------------------
* The latch is held clear through the operating point and armed from the
* first fire on.
VCLK clk  0 PULSE(0 {vdd} {t0}      100p 100p 3.9n {tper})
VCLR cclk 0 PULSE(0 {vdd} {t0+4.2n} 100p 100p 3.3n {tper})
VSLA sela 0 PWL(0 0 {t0-3n} 0 {t0-2.9n} {vdd})
XC clk 0 sela 0 0 cclk 0 0 latch armcal arma pchg pdmp clrc clr rsti sampt vddd 0 slice_controls

* ---- input ------------------------------------------------------------
* Differences 0, +d1, -d1, 0, +d2, -d2, repeated four times, split evenly
* between the two top-plate nodes, each a C-net's X capacitance behind
* 50 ohm. Through the preamp gain of about 5, d2 puts about 20 uV on the
* comparator and d1 about 100 uV.
.param h1 = {d1/2}
.param h2 = {d2/2}
VIP ip 0 PWL(
+ 0 {vcm} {t0+1*tper-3n} {vcm} {t0+1*tper-2.9n} {vcm+h1} {t0+2*tper-3n} {vcm+h1} {t0+2*tper-2.9n} {vcm-h1}
+ {t0+3*tper-3n} {vcm-h1} {t0+3*tper-2.9n} {vcm} {t0+4*tper-3n} {vcm} {t0+4*tper-2.9n} {vcm+h2} {t0+5*tper-3n} {vcm+h2} {t0+5*tper-2.9n} {vcm-h2}
+ {t0+6*tper-3n} {vcm-h2} {t0+6*tper-2.9n} {vcm} {t0+7*tper-3n} {vcm} {t0+7*tper-2.9n} {vcm+h1} {t0+8*tper-3n} {vcm+h1} {t0+8*tper-2.9n} {vcm-h1}
+ {t0+9*tper-3n} {vcm-h1} {t0+9*tper-2.9n} {vcm} {t0+10*tper-3n} {vcm} {t0+10*tper-2.9n} {vcm+h2} {t0+11*tper-3n} {vcm+h2} {t0+11*tper-2.9n} {vcm-h2}
+ {t0+12*tper-3n} {vcm-h2} {t0+12*tper-2.9n} {vcm} {t0+13*tper-3n} {vcm} {t0+13*tper-2.9n} {vcm+h1} {t0+14*tper-3n} {vcm+h1} {t0+14*tper-2.9n} {vcm-h1}
+ {t0+15*tper-3n} {vcm-h1} {t0+15*tper-2.9n} {vcm} {t0+16*tper-3n} {vcm} {t0+16*tper-2.9n} {vcm+h2} {t0+17*tper-3n} {vcm+h2} {t0+17*tper-2.9n} {vcm-h2}
+ {t0+18*tper-3n} {vcm-h2} {t0+18*tper-2.9n} {vcm} {t0+19*tper-3n} {vcm} {t0+19*tper-2.9n} {vcm+h1} {t0+20*tper-3n} {vcm+h1} {t0+20*tper-2.9n} {vcm-h1}
+ {t0+21*tper-3n} {vcm-h1} {t0+21*tper-2.9n} {vcm} {t0+22*tper-3n} {vcm} {t0+22*tper-2.9n} {vcm+h2} {t0+23*tper-3n} {vcm+h2} {t0+23*tper-2.9n} {vcm-h2})
VIN in 0 PWL(
+ 0 {vcm} {t0+1*tper-3n} {vcm} {t0+1*tper-2.9n} {vcm-h1} {t0+2*tper-3n} {vcm-h1} {t0+2*tper-2.9n} {vcm+h1}
+ {t0+3*tper-3n} {vcm+h1} {t0+3*tper-2.9n} {vcm} {t0+4*tper-3n} {vcm} {t0+4*tper-2.9n} {vcm-h2} {t0+5*tper-3n} {vcm-h2} {t0+5*tper-2.9n} {vcm+h2}
+ {t0+6*tper-3n} {vcm+h2} {t0+6*tper-2.9n} {vcm} {t0+7*tper-3n} {vcm} {t0+7*tper-2.9n} {vcm-h1} {t0+8*tper-3n} {vcm-h1} {t0+8*tper-2.9n} {vcm+h1}
+ {t0+9*tper-3n} {vcm+h1} {t0+9*tper-2.9n} {vcm} {t0+10*tper-3n} {vcm} {t0+10*tper-2.9n} {vcm-h2} {t0+11*tper-3n} {vcm-h2} {t0+11*tper-2.9n} {vcm+h2}
+ {t0+12*tper-3n} {vcm+h2} {t0+12*tper-2.9n} {vcm} {t0+13*tper-3n} {vcm} {t0+13*tper-2.9n} {vcm-h1} {t0+14*tper-3n} {vcm-h1} {t0+14*tper-2.9n} {vcm+h1}
+ {t0+15*tper-3n} {vcm+h1} {t0+15*tper-2.9n} {vcm} {t0+16*tper-3n} {vcm} {t0+16*tper-2.9n} {vcm-h2} {t0+17*tper-3n} {vcm-h2} {t0+17*tper-2.9n} {vcm+h2}
+ {t0+18*tper-3n} {vcm+h2} {t0+18*tper-2.9n} {vcm} {t0+19*tper-3n} {vcm} {t0+19*tper-2.9n} {vcm-h1} {t0+20*tper-3n} {vcm-h1} {t0+20*tper-2.9n} {vcm+h1}
+ {t0+21*tper-3n} {vcm+h1} {t0+21*tper-2.9n} {vcm} {t0+22*tper-3n} {vcm} {t0+22*tper-2.9n} {vcm-h2} {t0+23*tper-3n} {vcm-h2} {t0+23*tper-2.9n} {vcm+h2})
RIP ip xp 50
RIN in xn 50
XCXP xp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN xn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- preamp, comparator and latches -----------------------------------
* Integrator inputs at VCM, zero correction. The comparator carries the
* five latches of a slice; the four others stay cleared and unarmed.
XPRE xp xn prp prn vcm vcm vbn vdda 0 cicar_preamp
XCMP prp prn latch cp cn vdda 0 cicar_comp
XLT  cp cn arma clr d1 d0 vdda 0 cicar_latch
XLB  cp cn 0 vdda lb1 lb0 vdda 0 cicar_latch
XLC  cp cn 0 vdda lc1 lc0 vdda 0 cicar_latch
XLD  cp cn 0 vdda ld1 ld0 vdda 0 cicar_latch
XLE  cp cn 0 vdda le1 le0 vdda 0 cicar_latch
XO1  d1 q1 vddd 0 cicar_buf
XO0  d0 q0 vddd 0 cicar_buf

* ---- wire estimates ---------------------------------------------------
CWPP prp 0 2f
CWPN prn 0 2f
CWCP cp  0 6f
CWCN cn  0 6f
CW1  d1  0 50f
CW0  d0  0 50f

.option method=gear

.control
set num_threads=1
save v(vdda) v(d1) v(d0) v(cp) v(cn) v(latch) v(clr)
tran 10p 233n 0 10p

* a fire counts when the lower of D1 and D0 passes half the supply
* between its LATCH edge and the clear that follows
let half = 0.5*v(vdda)[0]
let lower = (v(d1) + v(d0) - abs(v(d1) - v(d0)))/2
let bothset = 0
let k = 0
while k < 24
  let ta = 40e-9 + k*8e-9
  let tb = ta + 4.2e-9
  meas tran peak max lower from=$&ta to=$&tb
  if peak > half
    let bothset = bothset + 1
  end
  let k = k + 1
end
echo "bothset = $&bothset"
rusage all
.endc
.end
