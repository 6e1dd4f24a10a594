* CICAR held correction through a 100 us power-down
* ----------------------------------------------------------------------
* droop.sp                drift of the held correction of one slice
* ----------------------------------------------------------------------
.include $ROOT/cells/cicar_slice.spice
.include $ROOT/benches/blocks/slice_fixture.sp

* ---- timing -----------------------------------------------------------
* Fire k of a train is the LATCH edge at its start plus k*tper, with the
* phases in the converter's order: packet charge 4.3 ns after the fire,
* cal and step latch clear at 8.2 ns, packet dump at 12.2 ns.
* Train A: two fires under integrator reset, 128 calibration decisions
* against 18 mV in series with INP (fires 2 to 129), then a trip ramp
* (fires 131 to 181). The bias is then off for 100 us with every
* integrator switch open and the clock stopped. Train B starts 600 ns
* after the bias returns and ramps again (fires 2 to 68). Both ramps step
* 0.24 mV a fire, which bounds the resolution of drift_mv.
.param tper = 16n
.param ta   = 40n
.param na   = 183
.param nb   = 70
.param tpd  = {ta + na*tper}
.param tpu  = {tpd + 100u}
.param tb   = {tpu + 600n}
.param cx   = 0.85
.param hz   = {0.5/cx}
.param a1 = {ta + 131*tper} e1 = {ta + 181*tper} lo1 = -6m hi1 = 6m
.param a2 = {tb + 2*tper}   e2 = {tb + 68*tper}  lo2 = -8m hi2 = 8m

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
* Every phase is a counted pulse source, so nothing switches in power-down.
VCKA clk   clkb  PULSE(0 {vdd} {ta}            100p 100p 3.9n {tper} {na})
VCKB clkb  0     PULSE(0 {vdd} {tb}            100p 100p 3.9n {tper} {nb})
VPCH pclk  0     PULSE(0 {vdd} {ta+2*tper+4.3n}  100p 100p 3.5n {tper} 128)
VPDM dclk  0     PULSE(0 {vdd} {ta+2*tper+12.2n} 100p 100p 3.3n {tper} 128)
VCLA cclk  cclkb PULSE(0 {vdd} {ta+8.2n}       100p 100p 3.3n {tper} {na})
VCLB cclkb 0     PULSE(0 {vdd} {tb+8.2n}       100p 100p 3.3n {tper} {nb})
VRST rstp  0     PWL(0 {vdd} {ta+2*tper+2n} {vdd} {ta+2*tper+2.1n} 0)

* Packets stop once the last decision is dumped.
VSCA selcal 0 PWL(0 0 {ta-3n} 0 {ta-2.9n} {vdd} {ta+130*tper-0.1n} {vdd} {ta+130*tper} 0)

* Latch A and the top plates stay on until the last ramp fire's latch is
* cleared, because near the trip the comparator can resolve after CLK falls.
VSLA sela 0 PWL(0 0 {a1-3n} 0 {a1-2.9n} {vdd} {e1+8.2n} {vdd} {e1+8.3n} 0
+ {a2-3n} 0 {a2-2.9n} {vdd} {e2+8.2n} {vdd} {e2+8.3n} 0)
VSMP samp 0 PWL(0 {vdd} {a1-2.5n} {vdd} {a1-2.4n} 0 {e1+8.5n} 0 {e1+8.6n} {vdd}
+ {a2-2.5n} {vdd} {a2-2.4n} 0 {e2+8.5n} 0 {e2+8.6n} {vdd})

* bottom plates, differential ramp around VCM
VBPP bpp 0 PWL(0 {vcm} {a1-1.6n} {vcm} {a1-1.5n} {vcm+hz*lo1} {e1} {vcm+hz*hi1}
+ {e1+9.5n} {vcm+hz*hi1} {e1+9.6n} {vcm}
+ {a2-1.6n} {vcm} {a2-1.5n} {vcm+hz*lo2} {e2} {vcm+hz*hi2} {e2+9.5n} {vcm+hz*hi2} {e2+9.6n} {vcm})
VBPN bpn 0 PWL(0 {vcm} {a1-1.6n} {vcm} {a1-1.5n} {vcm-hz*lo1} {e1} {vcm-hz*hi1}
+ {e1+9.5n} {vcm-hz*hi1} {e1+9.6n} {vcm}
+ {a2-1.6n} {vcm} {a2-1.5n} {vcm-hz*lo2} {e2} {vcm-hz*hi2} {e2+9.5n} {vcm-hz*hi2} {e2+9.6n} {vcm})

* ---- slice ------------------------------------------------------------
XC clk selcal sela pclk dclk cclk rstp samp latch armcal arma pchg pdmp clrc clr rsti sampt vddd 0 slice_controls
XF latch armcal arma pchg pdmp clrc clr rsti sampt bpp bpn vbn vrefp vrefn vcm q1a q0a
+ vdda vddd 0 slice_fixture vos=18m

* Gear integration: with trapezoidal steps of a nanosecond the comparator
* resolves sub-millivolt inputs wrongly at ss.
.option method=gear

.control
set num_threads=1
save v(vddd) v(clk) v(xf.inps) v(xf.xn) v(q1a) v(q0a) v(xf.xs.cd1) v(xf.xs.cd0) v(xf.xs.intp) v(xf.xs.intn)
tran 1n 104.7u 0 20n

* These must match the .param lines above.
let tper = 16e-9
let ta = 40e-9
let na = 183
let nb = 70
let tpd = ta + na*tper
let tpu = tpd + 100e-6
let tb = tpu + 600e-9
let strobe = 4.3e-9
let lead = 0.2e-9

let vin = v(xf.inps) - v(xf.xn)
let vint = v(xf.xs.intp) - v(xf.xs.intn)
let qboth = (v(q1a) + v(q0a) - abs(v(q1a) - v(q0a)))/2
let vsup = 0
meas tran vsup find v(vddd) at=1n
if vsup < 1
  echo "error: VDDD not read"
  quit 1
end
let th = vsup/2

* ---- clock check ------------------------------------------------------
* A schedule edited above but not here would put every window below on
* the wrong fires, so the first, last and next CLK edges are checked.
let ck1 = -1
let ck2 = -1
let ck3 = -1
let nc = na + 1
meas tran ck1 when v(clk)=$&th rise=1
meas tran ck2 when v(clk)=$&th rise=$&na
meas tran ck3 when v(clk)=$&th rise=$&nc
if abs(ck1 - ta) > 1n | abs(ck2 - ta - (na - 1)*tper) > 1n | abs(ck3 - tb) > 1n
  echo "error: CLK edges do not follow the schedule of the control section"
  quit 1
end

* ---- calibration decisions --------------------------------------------
* The cal latch is read as its packet charge starts. A fire that sets
* neither output counts as the first change, as in the calreach bench.
let ncal = -1
let first = 0
let k = 0
while k < 128
  let when = ta + (2 + k)*tper + strobe
  let c1 = -10
  let c0 = -10
  meas tran c1 find v(xf.xs.cd1) at=$&when
  meas tran c0 find v(xf.xs.cd0) at=$&when
  if c1 < -1 | c0 < -1
    echo "error: cal latch not read at decision $&k"
    quit 1
  end
  if c1 > th & c0 > th
    echo "error: cal latch set both ways at decision $&k"
    quit 1
  end
  let dec = 0
  if c1 > th
    let dec = 1
  end
  if c0 > th
    let dec = -1
  end
  if k eq 0
    if dec eq 0
      echo "error: first calibration decision undecided"
      quit 1
    end
    let first = dec
  end
  if ncal < 0 & dec ne first
    let ncal = k + 1
  end
  let k = k + 1
end
if ncal < 0
  echo "error: calibration decisions never changed sign in 128 fires"
  quit 1
end

* ---- trip before power-down -------------------------------------------
* The last D0 and the first D1 bracket the trip. Both latch outputs are
* read over the whole period, and a failed measure keeps its -1.
let tlo1 = -1
let thi1 = -1
let xlo1 = 1
let xhi1 = 1
let tfrom = ta + 131*tper
let tto = ta + (na - 1)*tper
meas tran tlo1 when v(q0a)=$&th rise=last from=$&tfrom to=$&tto
meas tran thi1 when v(q1a)=$&th rise=1 from=$&tfrom to=$&tto
let both1 = 10
meas tran both1 max qboth from=$&tfrom to=$&tto
let flo = ta + floor((tlo1 - ta)/tper)*tper - lead
let fhi = ta + floor((thi1 - ta)/tper)*tper - lead
meas tran xlo1 find vin at=$&flo
meas tran xhi1 find vin at=$&fhi
let trip1 = (xlo1 + xhi1)/2
let gap1 = floor((fhi - flo)/tper + 0.5)

* ---- trip after power-up ----------------------------------------------
let tlo2 = -1
let thi2 = -1
let xlo2 = 1
let xhi2 = 1
let tfrom = tb + 2*tper
let tto = tb + (nb - 1)*tper
meas tran tlo2 when v(q0a)=$&th rise=last from=$&tfrom to=$&tto
meas tran thi2 when v(q1a)=$&th rise=1 from=$&tfrom to=$&tto
let both2 = 10
meas tran both2 max qboth from=$&tfrom to=$&tto
let flo = tb + floor((tlo2 - tb)/tper)*tper - lead
let fhi = tb + floor((thi2 - tb)/tper)*tper - lead
meas tran xlo2 find vin at=$&flo
meas tran xhi2 find vin at=$&fhi
let trip2 = (xlo2 + xhi2)/2
let gap2 = floor((fhi - flo)/tper + 0.5)

* ---- ramp checks ------------------------------------------------------
* A clean ramp has its first D1 exactly one fire after its last D0. One
* fire between them may set neither output: its input lies inside the
* comparator's metastable window of the trip, and the trip is then that
* fire's input, the midpoint of its two neighbours.
if tlo1 < 0 | thi1 < 0 | tlo2 < 0 | thi2 < 0
  echo "error: a ramp has no D0 or no D1 decision"
  quit 1
end
if gap1 < 0.5 | gap1 > 2.5 | gap2 < 0.5 | gap2 > 2.5
  echo "error: a ramp's decisions changed sign more than once or left fires undecided away from the trip"
  quit 1
end
if both1 > th | both2 > th
  echo "error: latch A set both ways in a ramp"
  quit 1
end
if abs(xlo1) > 0.1 | abs(xhi1) > 0.1 | abs(xlo2) > 0.1 | abs(xhi2) > 0.1
  echo "error: a ramp input was not read"
  quit 1
end
let undecided = gap1 + gap2 - 2

* ---- figures ----------------------------------------------------------
let vheld = 10
let vback = 10
meas tran vheld find vint at=$&tpd
meas tran vback find vint at=$&tpu
if abs(vheld) > 2 | abs(vback) > 2
  echo "error: integrator not read"
  quit 1
end
let held = vheld*1000
let back = vback*1000
let t1 = trip1*1000
let t2 = trip2*1000
let drift = abs(trip2 - trip1)*1000
echo "decisions_18mv = $&ncal"
echo "undecided_fires = $&undecided"
echo "integrator_held_mv = $&held"
echo "integrator_back_mv = $&back"
echo "trip_before_mv = $&t1"
echo "trip_after_mv = $&t2"
echo "drift_mv = $&drift"
rusage all
.endc
.end
