* CICAR slice correction range, integrator driven to each end
* ----------------------------------------------------------------------
* range.sp                correction range of one slice
* ----------------------------------------------------------------------
.include $ROOT/cells/cicar_slice.spice
.include $ROOT/benches/blocks/slice_fixture.sp

* ---- timing -----------------------------------------------------------
* Fire k is the LATCH edge at t0 + k*tper. Each trip search opens the
* top-plate switch, steps the bottom plates to the start of the window and
* ramps them while the comparator fires once per period into latch A.
.param tper = 8n
.param t0   = 40n
.param cx   = 0.85
.param zs = 6   ze = 53   za = -12m  zb = 12m
.param ps = 64  pe = 123  pa = -80m  pb = -20m
.param ns = 134 ne = 193  na = 20m   nb = 80m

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

* ---- clocks and phases ------------------------------------------------
VCLK clk  0 PULSE(0 {vdd} {t0}      100p 100p 3.9n {tper})
VPCH pclk 0 0
VPDM dclk 0 0
VCLR cclk 0 PULSE(0 {vdd} {t0+4.2n} 100p 100p 3.3n {tper})
VSCA selcal 0 0
VRST rstp 0 0

* latch A listens only during the three ramps
VSLA sela 0 PWL(0 0
+ {t0+zs*tper-3n} 0 {t0+zs*tper-2.9n} {vdd} {t0+ze*tper+5n} {vdd} {t0+ze*tper+5.1n} 0
+ {t0+ps*tper-3n} 0 {t0+ps*tper-2.9n} {vdd} {t0+pe*tper+5n} {vdd} {t0+pe*tper+5.1n} 0
+ {t0+ns*tper-3n} 0 {t0+ns*tper-2.9n} {vdd} {t0+ne*tper+5n} {vdd} {t0+ne*tper+5.1n} 0)

* top plates shorted except during the ramps
VSMP samp 0 PWL(0 {vdd}
+ {t0+zs*tper-2.5n} {vdd} {t0+zs*tper-2.4n} 0 {t0+ze*tper+5.5n} 0 {t0+ze*tper+5.6n} {vdd}
+ {t0+ps*tper-2.5n} {vdd} {t0+ps*tper-2.4n} 0 {t0+pe*tper+5.5n} 0 {t0+pe*tper+5.6n} {vdd}
+ {t0+ns*tper-2.5n} {vdd} {t0+ns*tper-2.4n} 0 {t0+ne*tper+5.5n} 0 {t0+ne*tper+5.6n} {vdd})

* bottom plates, differential ramp around VCM
.param hz = {0.5/cx}
VBPP bpp 0 PWL(0 {vcm}
+ {t0+zs*tper-1.6n} {vcm} {t0+zs*tper-1.5n} {vcm+hz*za} {t0+ze*tper} {vcm+hz*zb} {t0+ze*tper+6.5n} {vcm+hz*zb} {t0+ze*tper+6.6n} {vcm}
+ {t0+ps*tper-1.6n} {vcm} {t0+ps*tper-1.5n} {vcm+hz*pa} {t0+pe*tper} {vcm+hz*pb} {t0+pe*tper+6.5n} {vcm+hz*pb} {t0+pe*tper+6.6n} {vcm}
+ {t0+ns*tper-1.6n} {vcm} {t0+ns*tper-1.5n} {vcm+hz*na} {t0+ne*tper} {vcm+hz*nb} {t0+ne*tper+6.5n} {vcm+hz*nb} {t0+ne*tper+6.6n} {vcm})
VBPN bpn 0 PWL(0 {vcm}
+ {t0+zs*tper-1.6n} {vcm} {t0+zs*tper-1.5n} {vcm-hz*za} {t0+ze*tper} {vcm-hz*zb} {t0+ze*tper+6.5n} {vcm-hz*zb} {t0+ze*tper+6.6n} {vcm}
+ {t0+ps*tper-1.6n} {vcm} {t0+ps*tper-1.5n} {vcm-hz*pa} {t0+pe*tper} {vcm-hz*pb} {t0+pe*tper+6.5n} {vcm-hz*pb} {t0+pe*tper+6.6n} {vcm}
+ {t0+ns*tper-1.6n} {vcm} {t0+ns*tper-1.5n} {vcm-hz*na} {t0+ne*tper} {vcm-hz*nb} {t0+ne*tper+6.5n} {vcm-hz*nb} {t0+ne*tper+6.6n} {vcm})

* ---- slice ------------------------------------------------------------
XC clk selcal sela pclk dclk cclk rstp samp latch armcal arma pchg pdmp clrc clr rsti sampt vddd 0 slice_controls
XF latch armcal arma pchg pdmp clrc clr rsti sampt bpp bpn vbn vrefp vrefn vcm q1a q0a
+ vdda vddd 0 slice_fixture vos=0

* ---- integrator drive -------------------------------------------------
* The integrator nodes are held through 1 kohm at VCM, then at each end of
* their range (VREFP and VREFN), with the packets blocked.
VFP fp 0 PWL(0 {vcm} {t0+(ze+1)*tper} {vcm} {t0+(ze+1)*tper+0.1n} {vrefp}
+ {t0+(pe+1)*tper} {vrefp} {t0+(pe+1)*tper+0.1n} {vrefn})
VFN fn 0 PWL(0 {vcm} {t0+(ze+1)*tper} {vcm} {t0+(ze+1)*tper+0.1n} {vrefn}
+ {t0+(pe+1)*tper} {vrefn} {t0+(pe+1)*tper+0.1n} {vrefp})
RFP fp xf.xs.intp 1k
RFN fn xf.xs.intn 1k

* Gear integration: with trapezoidal steps of a nanosecond the comparator
* resolves sub-millivolt inputs wrongly at ss.
.option method=gear

.control
set num_threads=1
save v(xf.inps) v(xf.xn) v(q1a) v(q0a) i(VDDA) i(VDDB)
tran 1n 1.6u

let tper = 8e-9
let t0 = 40e-9
let vin = v(xf.inps) - v(xf.xn)

* trip of one ramp: last D0 decision and first D1 decision bracket it
let k0 = 6
let k1 = 54
let tfrom = t0 + k0*tper
let tto = t0 + k1*tper
meas tran tlo when v(q0a)=0.9 rise=last from=$&tfrom to=$&tto
meas tran thi when v(q1a)=0.9 rise=1 from=$&tfrom to=$&tto
let flo = t0 + floor((tlo-t0)/tper)*tper
let fhi = t0 + floor((thi-t0)/tper)*tper
meas tran xlo find vin at=$&flo
meas tran xhi find vin at=$&fhi
let tripz = (xlo + xhi)/2
let gapz = (fhi - flo)/tper

let k0 = 64
let k1 = 124
let tfrom = t0 + k0*tper
let tto = t0 + k1*tper
meas tran tlo when v(q0a)=0.9 rise=last from=$&tfrom to=$&tto
meas tran thi when v(q1a)=0.9 rise=1 from=$&tfrom to=$&tto
let flo = t0 + floor((tlo-t0)/tper)*tper
let fhi = t0 + floor((thi-t0)/tper)*tper
meas tran xlo find vin at=$&flo
meas tran xhi find vin at=$&fhi
let tripp = (xlo + xhi)/2
let gapp = (fhi - flo)/tper

let k0 = 134
let k1 = 194
let tfrom = t0 + k0*tper
let tto = t0 + k1*tper
meas tran tlo when v(q0a)=0.9 rise=last from=$&tfrom to=$&tto
meas tran thi when v(q1a)=0.9 rise=1 from=$&tfrom to=$&tto
let flo = t0 + floor((tlo-t0)/tper)*tper
let fhi = t0 + floor((thi-t0)/tper)*tper
meas tran xlo find vin at=$&flo
meas tran xhi find vin at=$&fhi
let tripn = (xlo + xhi)/2
let gapn = (fhi - flo)/tper

* A clean ramp has its first D1 exactly one fire after its last D0. One
* fire between them may set neither output: its input lies inside the
* comparator's metastable window of the trip, and the trip is then that
* fire's input, the midpoint of its two neighbours. A larger gap means
* undecided fires away from the trip, and a negative one means the
* decisions changed sign more than once.
if gapz < 0.5 | gapz > 2.5 | gapp < 0.5 | gapp > 2.5 | gapn < 0.5 | gapn > 2.5
  echo "error: a ramp's decisions changed sign more than once or left fires undecided away from the trip"
  quit 1
end
let undecided = gapz + gapp + gapn - 3
echo "undecided_fires = $&undecided"

let up = abs(tripp - tripz)*1000
let down = abs(tripn - tripz)*1000
let rng = up
if down < up
  let rng = down
end
let tz = tripz*1000
let tp = tripp*1000
let tn = tripn*1000
meas tran islice avg i(VDDA) from=80n to=440n
meas tran ibias avg i(VDDB) from=80n to=440n
let isl = -islice*1e6
let ibs = -ibias*1e6
echo "trip_zero_mv = $&tz"
echo "trip_high_mv = $&tp"
echo "trip_low_mv = $&tn"
echo "range_mv = $&rng"
echo "slice_ua = $&isl"
echo "bias_ua = $&ibs"
.endc
.end
