* CICAR bias start-up from enable and from a supply ramp
* ----------------------------------------------------------------------
* startup.sp              settling of the constant-gm bias
* ----------------------------------------------------------------------
* Two copies of the bias, each loaded with three preamplifiers whose
* inputs sit at VCM. The settled quantity is the supply current of one
* preamplifier (main and aux tails). Its final value is the mean over the
* last 50 ns of the run.
*   enable: VDDA is up and BIAS_EN rises at 20 ns. The time counts from
*           the 50 percent point of BIAS_EN to the last exit from the
*           5 percent band.
*   ramp:   VDDA rises from 0 V to vdd in 1 us from 20 ns, with BIAS_EN
*           tied high through a buffer on the same supply. The time counts
*           from the end of the ramp to the last exit from the band, and
*           is zero if the current is already inside at the end.
* settle_ns is the longer of the two.
.include $ROOT/cells/cicar_preamp.spice

* ---- enable -----------------------------------------------------------
VDE  vdde 0 {vdd}
VDD1 vddd 0 {vdd}
VENE ene 0 PWL(0 0 20n 0 20.1n {vdd})
XBUE ene 0 0 vddd vddd bene sky130_fd_sc_hd__buf_1
XBIE bene vbne vdde 0 cicar_bias
* wire estimate, VBN to three slices
CVBE vbne 0 30f
VCME cme 0 {vcm}
RCME cme cmx 10
VAME vdde vdme 0
XPE1 cmx cmx ope1 one1 cmx cmx vbne vdme 0 cicar_preamp
XPE2 cmx cmx ope2 one2 cmx cmx vbne vdde 0 cicar_preamp
XPE3 cmx cmx ope3 one3 cmx cmx vbne vdde 0 cicar_preamp

* ---- supply ramp ------------------------------------------------------
VDR  vddr 0 PWL(0 0 20n 0 1.02u {vdd})
XBUR vddr 0 0 vddr vddr benr sky130_fd_sc_hd__buf_1
XBIR benr vbnr vddr 0 cicar_bias
* wire estimate, VBN to three slices
CVBR vbnr 0 30f
RCMR cme cmr 10
VAMR vddr vdmr 0
XPR1 cmr cmr opr1 onr1 cmr cmr vbnr vdmr 0 cicar_preamp
XPR2 cmr cmr opr2 onr2 cmr cmr vbnr vddr 0 cicar_preamp
XPR3 cmr cmr opr3 onr3 cmr cmr vbnr vddr 0 cicar_preamp

.control
set num_threads=1
save i(VAME) i(VAMR) v(bene) v(vbne) v(vbnr)
tran 0.5n 2.2u

let ie = i(VAME)
let ir = i(VAMR)
meas tran iefin avg ie from=2.15u to=2.2u
meas tran irfin avg ir from=2.15u to=2.2u
if iefin < 10u | irfin < 10u
  echo "error: bias stuck, final preamp current below 10 uA"
  quit 1
end

meas tran ten when v(bene)=0.9 rise=1
let deve = abs(ie/iefin - 1)
let devr = abs(ir/irfin - 1)
meas tran tse when deve=0.05 cross=last
meas tran tsr when devr=0.05 cross=last
let se = (tse - ten)*1e9
let sr = (tsr - 1.02e-6)*1e9
if sr < 0
  let sr = 0
end
let settle = se
if sr > se
  let settle = sr
end
let ief = iefin*1e6
let irf = irfin*1e6
echo "enable_final_ua = $&ief"
echo "ramp_final_ua = $&irf"
echo "enable_settle_ns = $&se"
echo "ramp_settle_ns = $&sr"
echo "settle_ns = $&settle"
.endc
.end
