* CICAR calibration step per decision at reset
* ----------------------------------------------------------------------
* slice_step.sp           input-referred step of the offset integrator
* ----------------------------------------------------------------------
* A slice with 10 mV in series with INP leaves integrator reset and takes
* six decisions, all one way. The differential integrator step of the
* first decision, times the aux gain of a separate preamplifier (its output
* per aux volt over its output per input volt), is the input-referred step
* at reset.
.include $ROOT/cells/cicar_slice.spice
.include $ROOT/benches/blocks/slice_fixture.sp

.param tper = 8n
.param t0   = 40n

* ---- supplies and references ------------------------------------------
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}
VRP  vrp  0 {vrefp}
VRN  vrn  0 {vrefn}
VCMS vcms 0 {vcm}
RRP  vrp  vrefp 10
RRN  vrn  vrefn 10
RCM  vcms vcm   10

* ---- bias -------------------------------------------------------------
VEN  enraw 0 {vdd}
XBEN enraw 0 0 vddd vddd biasen sky130_fd_sc_hd__buf_1
XBIA biasen vbn vddb 0 cicar_bias
* wire estimate, VBN to three slices
CVBN vbn 0 30f

* ---- slice ------------------------------------------------------------
VCLK clk  0 PULSE(0 {vdd} {t0}      100p 100p 3.9n {tper})
* packet phases start with the first calibration fire, so nothing is dumped
* while the integrator is held in reset
VPCH pclk 0 PULSE(0 {vdd} {t0+2*tper+1.3n} 100p 100p 2.5n {tper})
VPDM dclk 0 PULSE(0 {vdd} {t0+2*tper+4.3n} 100p 100p 3.3n {tper})
VCLR cclk 0 PULSE(0 {vdd} {t0+4.2n} 100p 100p 3.3n {tper})
VRST rstp 0 PWL(0 {vdd} {t0+2*tper+2n} {vdd} {t0+2*tper+2.1n} 0)
VHI  hi 0 {vdd}
VSCA selcal 0 PWL(0 0 {t0-3n} 0 {t0-2.9n} {vdd})
XC clk selcal 0 pclk dclk cclk rstp hi latch armcal arma pchg pdmp clrc clr rsti sampt vddd 0 slice_controls
XF latch armcal arma pchg pdmp clrc clr rsti sampt vcm vcm vbn vrefp vrefn vcm q1a q0a
+ vdda vddd 0 slice_fixture vos=10m

* ---- aux gain ---------------------------------------------------------
VIP  vip vcms DC 0
VAP  auxp vcms DC 0
VAN  auxn vcms DC 0
XPRE vip vcms outp outn auxp auxn vbn vdda 0 cicar_preamp
CWP outp 0 2f
CWN outn 0 2f
VCKL ckl 0 0
XCMP outp outn ckl cp cn vdda 0 cicar_comp

* Gear integration: with trapezoidal steps of a nanosecond the comparator
* resolves sub-millivolt inputs wrongly at ss.
.option method=gear

.control
set num_threads=1
* aux gain from four operating points: output per aux volt over output per input volt
alter VAP dc=0.005
alter VAN dc=-0.005
op
let o1 = v(outp)-v(outn)
set o1 = "$&o1"
alter VAP dc=-0.005
alter VAN dc=0.005
op
let o2 = v(outp)-v(outn)
set o2 = "$&o2"
alter VAP dc=0
alter VAN dc=0
alter VIP dc=0.001
op
let o3 = v(outp)-v(outn)
set o3 = "$&o3"
alter VIP dc=-0.001
op
let o4 = v(outp)-v(outn)
set o4 = "$&o4"
alter VIP dc=0
let kk = (($o1 - $o2)/0.02)/(($o3 - $o4)/0.002)
set k = "$&kk"

tran 0.2n 110n
let vint = v(xf.xs.intp) - v(xf.xs.intn)
let tb = 40e-9 + 2*8e-9 + 3.9e-9
let ta = tb + 8e-9
let tc = ta + 8e-9
meas tran v0 find vint at=$&tb
meas tran v1 find vint at=$&ta
meas tran v2 find vint at=$&tc
let d1 = abs(v1 - v0)*1000
let d2 = abs(v2 - v1)*1000
let step = d1*$k
echo "aux_gain = $k"
echo "integrator_step_mv = $&d1"
echo "integrator_step2_mv = $&d2"
echo "step_mv = $&step"
.endc
.end
