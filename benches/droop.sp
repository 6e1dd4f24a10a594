* CICAR held correction through a 100 us power-down
* ----------------------------------------------------------------------
* droop.sp                drift of the held correction of one slice
* ----------------------------------------------------------------------
.include $ROOT/cells/cicar_slice.spice
.include $ROOT/benches/blocks/slice_fixture.sp

* ---- timing -----------------------------------------------------------
* Train A: two fires under integrator reset, then 128 calibration decisions
* against 18 mV in series with INP, then a trip ramp (fires 131 to 178).
* The bias is then off for 100 us with every integrator switch open and
* the clock stopped. Train B starts 600 ns after the bias returns and
* ramps again (fires 2 to 65). Both ramps step about 0.25 mV a fire, which
* bounds the resolution of drift_mv.
.param tper = 8n
.param ta   = 40n
.param tpd  = {ta + 180*tper}
.param tpu  = {tpd + 100u}
.param tb   = {tpu + 600n}
.param cx   = 0.85
.param hz   = {0.5/cx}
.param a1 = {ta + 131*tper} e1 = {ta + 178*tper} lo1 = -6m hi1 = 6m
.param a2 = {tb + 2*tper}   e2 = {tb + 65*tper}  lo2 = -8m hi2 = 8m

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
VEN  enraw 0 PWL(0 {vdd} {tpd} {vdd} {tpd+0.1n} 0 {tpu} 0 {tpu+0.1n} {vdd})
XBEN enraw 0 0 vddd vddd biasen sky130_fd_sc_hd__buf_1
XBIA biasen vbn vddb 0 cicar_bias
* wire estimate, VBN to three slices
CVBN vbn 0 30f

* ---- clocks and phases ------------------------------------------------
* Each train is a counted pulse source, so nothing switches in power-down.
VCKA clk  clkb PULSE(0 {vdd} {ta}      100p 100p 3.9n {tper} 180)
VCKB clkb 0    PULSE(0 {vdd} {tb}      100p 100p 3.9n {tper} 67)
VPCH pclk 0    PULSE(0 {vdd} {ta+2*tper+1.3n} 100p 100p 2.5n {tper} 128)
VPDM dclk 0    PULSE(0 {vdd} {ta+2*tper+4.3n} 100p 100p 3.3n {tper} 128)
VCLA cclk cclkb PULSE(0 {vdd} {ta+4.2n} 100p 100p 3.3n {tper} 180)
VCLB cclkb 0   PULSE(0 {vdd} {tb+4.2n} 100p 100p 3.3n {tper} 67)
VRST rstp 0 PWL(0 {vdd} {ta+2*tper+2n} {vdd} {ta+2*tper+2.1n} 0)
VSCA selcal 0 PWL(0 0 {ta-3n} 0 {ta-2.9n} {vdd} {ta+129*tper+7.9n} {vdd} {ta+129*tper+8n} 0)
VSLA sela 0 PWL(0 0 {a1-3n} 0 {a1-2.9n} {vdd} {e1+5n} {vdd} {e1+5.1n} 0
+ {a2-3n} 0 {a2-2.9n} {vdd} {e2+5n} {vdd} {e2+5.1n} 0)
VSMP samp 0 PWL(0 {vdd} {a1-2.5n} {vdd} {a1-2.4n} 0 {e1+5.5n} 0 {e1+5.6n} {vdd}
+ {a2-2.5n} {vdd} {a2-2.4n} 0 {e2+5.5n} 0 {e2+5.6n} {vdd})
VBPP bpp 0 PWL(0 {vcm} {a1-1.6n} {vcm} {a1-1.5n} {vcm+hz*lo1} {e1} {vcm+hz*hi1}
+ {e1+6.5n} {vcm+hz*hi1} {e1+6.6n} {vcm}
+ {a2-1.6n} {vcm} {a2-1.5n} {vcm+hz*lo2} {e2} {vcm+hz*hi2} {e2+6.5n} {vcm+hz*hi2} {e2+6.6n} {vcm})
VBPN bpn 0 PWL(0 {vcm} {a1-1.6n} {vcm} {a1-1.5n} {vcm-hz*lo1} {e1} {vcm-hz*hi1}
+ {e1+6.5n} {vcm-hz*hi1} {e1+6.6n} {vcm}
+ {a2-1.6n} {vcm} {a2-1.5n} {vcm-hz*lo2} {e2} {vcm-hz*hi2} {e2+6.5n} {vcm-hz*hi2} {e2+6.6n} {vcm})

* ---- slice ------------------------------------------------------------
XC clk selcal sela pclk dclk cclk rstp samp latch armcal arma pchg pdmp clrc clr rsti sampt samptb vddd 0 slice_controls
XF latch armcal arma pchg pdmp clrc clr rsti sampt samptb bpp bpn vbn vrefp vrefn vcm q1a q0a
+ vdda vddd 0 slice_fixture vos=18m

* Gear integration: with trapezoidal steps of a nanosecond the comparator
* resolves sub-millivolt inputs wrongly at ss.
.option method=gear

.control
set num_threads=1
save v(xf.inps) v(xf.xn) v(q1a) v(q0a) v(xf.xs.cd0) v(xf.xs.intp) v(xf.xs.intn)
tran 1n 102.7u 0 20n

let tper = 8e-9
let ta = 40e-9
let tpd = ta + 180*tper
let tpu = tpd + 100e-6
let tb = tpu + 600e-9
let vin = v(xf.inps) - v(xf.xn)
let vint = v(xf.xs.intp) - v(xf.xs.intn)

* decisions until the correction first passes the forced 18 mV
let tfrom = ta + 2*tper
let tto = ta + 130*tper
meas tran tflip when v(xf.xs.cd0)=0.9 rise=1 from=$&tfrom to=$&tto
let ncal = floor((tflip - tfrom)/tper) + 1

* trip before power-down
let tfrom = ta + 131*tper
let tto = ta + 179*tper
meas tran tlo when v(q0a)=0.9 rise=last from=$&tfrom to=$&tto
meas tran thi when v(q1a)=0.9 rise=1 from=$&tfrom to=$&tto
let flo = ta + floor((tlo-ta)/tper)*tper
let fhi = ta + floor((thi-ta)/tper)*tper
meas tran xlo find vin at=$&flo
meas tran xhi find vin at=$&fhi
let trip1 = (xlo + xhi)/2
let gap1 = (fhi - flo)/tper

* trip after power-up
let tfrom = tb + 2*tper
let tto = tb + 66*tper
meas tran tlo when v(q0a)=0.9 rise=last from=$&tfrom to=$&tto
meas tran thi when v(q1a)=0.9 rise=1 from=$&tfrom to=$&tto
let flo = tb + floor((tlo-tb)/tper)*tper
let fhi = tb + floor((thi-tb)/tper)*tper
meas tran xlo find vin at=$&flo
meas tran xhi find vin at=$&fhi
let trip2 = (xlo + xhi)/2
let gap2 = (fhi - flo)/tper

* a clean ramp has its first D1 exactly one fire after its last D0
if abs(gap1 - 1) > 0.5 | abs(gap2 - 1) > 0.5
  echo "error: decision stream changed sign more than once in a ramp"
  quit 1
end

meas tran vheld find vint at=$&tpd
meas tran vback find vint at=$&tpu
let held = vheld*1000
let back = vback*1000
let t1 = trip1*1000
let t2 = trip2*1000
let drift = abs(trip2 - trip1)*1000
echo "decisions_18mv = $&ncal"
echo "integrator_held_mv = $&held"
echo "integrator_back_mv = $&back"
echo "trip_before_mv = $&t1"
echo "trip_after_mv = $&t2"
echo "drift_mv = $&drift"
.endc
.end
