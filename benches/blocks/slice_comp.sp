* CICAR comparator decision time at 2.7 mV
* ----------------------------------------------------------------------
* slice_comp.sp           comparator and slice decision times
* ----------------------------------------------------------------------
* comp_ns:  the comparator alone, 2.7 mV at its inputs from 12.5 kohm
*           sources at the preamplifier output level, loaded with the five
*           latches of a slice; LATCH 50 percent to OUTP or OUTN 50 percent.
* slice_ns: 2.7 mV in series with the slice input, integrator in reset;
*           LATCH 50 percent to the comparator output inside the slice.
* Both are the slower of the two input signs.
.include $ROOT/cells/cicar_slice.spice
.include $ROOT/benches/blocks/slice_fixture.sp

.param tper = 8n
.param t0   = 20n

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

* ---- clock ------------------------------------------------------------
VCLK clk  0 PULSE(0 {vdd} {t0}      100p 100p 3.9n {tper})
VCLR cclk 0 PULSE(0 {vdd} {t0+4.2n} 100p 100p 3.3n {tper})
XGL  clk 0 0 vddd vddd latch sky130_fd_sc_hd__clkbuf_4

* ---- comparator alone -------------------------------------------------
* source level: the preamplifier output common mode at this corner
XPRF vcm vcm prp prn vcm vcm vbn vdda 0 cicar_preamp
ECMP cmp 0 VALUE={(v(prp)+v(prn))/2}
VDP  inpp cmp 1.35m
VDN  innn cmp -1.35m
RSP  inpp cip 12.5k
RSN  innn cin 12.5k
XCMP cip cin latch cop con vdda 0 cicar_comp
XLA cop con 0 vdd cla1 cla0 vdda 0 cicar_latch
XLB cop con 0 vdd clb1 clb0 vdda 0 cicar_latch
XLC cop con 0 vdd clc1 clc0 vdda 0 cicar_latch
XLD cop con 0 vdd cld1 cld0 vdda 0 cicar_latch
XLE cop con latch 0 cle1 cle0 vdda 0 cicar_latch
* wire estimates, comparator to latches
CWCP cop 0 6f
CWCN con 0 6f
VDDL vdd 0 {vdd}

* ---- slice, both signs ------------------------------------------------
XC clk 0 0 0 0 cclk vdd vdd slatch armcal arma pchg pdmp clrc clr rsti sampt vddd 0 slice_controls
XFP slatch armcal arma pchg pdmp clrc clr rsti sampt vcm vcm vbn vrefp vrefn vcm q1p q0p vdda vddd 0 slice_fixture vos=2.7m
XFN slatch armcal arma pchg pdmp clrc clr rsti sampt vcm vcm vbn vrefp vrefn vcm q1n q0n vdda vddd 0 slice_fixture vos=-2.7m

* Gear integration: with trapezoidal steps of a nanosecond the comparator
* resolves sub-millivolt inputs wrongly at ss.
.option method=gear

.control
set num_threads=1
tran 0.02n 60n

* fourth fire, after the bias and the input have settled
set tf = 44e-9
set tto = 48e-9
meas tran tlat when v(latch)=0.9 rise=1 from=$tf
meas tran tcp when v(cop)=0.9 rise=1 from=$tf to=$tto
meas tran tslat when v(slatch)=0.9 rise=1 from=$tf
meas tran tsp when v(xfp.xs.cp)=0.9 rise=1 from=$tf to=$tto
meas tran tsn when v(xfn.xs.cn)=0.9 rise=1 from=$tf to=$tto
let dcp = (tcp - tlat)*1e9
let dsp = (tsp - tslat)*1e9
let dsn = (tsn - tslat)*1e9
set cpos = "$&dcp"
set spos = "$&dsp"
set sneg = "$&dsn"
alter VDP dc=-1.35m
alter VDN dc=1.35m
tran 0.02n 60n
meas tran tlat2 when v(latch)=0.9 rise=1 from=$tf
meas tran tcn when v(con)=0.9 rise=1 from=$tf to=$tto

let cneg = (tcn - tlat2)*1e9
let comp = $cpos
if cneg > $cpos
  let comp = cneg
end
let slice = $spos
if $sneg > $spos
  let slice = $sneg
end
echo "comp_ns = $&comp"
echo "slice_ns = $&slice"
.endc
.end
