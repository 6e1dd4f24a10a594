* CICAR preamplifier gain, bandwidth, headroom and aux gain
* ----------------------------------------------------------------------
* slice_preamp.sp         preamplifier with its comparator as load
* ----------------------------------------------------------------------
* The input pair is driven differentially from VCM through 50 ohm and the
* outputs load the comparator in precharge. tau_ns is 1/(2 pi f3dB).
* aux_gain is the input-referred correction per volt of differential
* integrator voltage at zero; corr_200mv_mv and corr_end_mv are the
* corrections at 0.2 V and at 0.8 V (integrator ends).

* ---- supplies ---------------------------------------------------------
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}
VEN  enraw 0 {vdd}
XBEN enraw 0 0 vddd vddd biasen sky130_fd_sc_hd__buf_1
XBIA biasen vbn vddb 0 cicar_bias

* ---- inputs -----------------------------------------------------------
VCMS vcms 0 {vcm}
VIP  vip vcms DC 0 AC 0.5
VIN  vin vcms DC 0 AC -0.5
RIP  vip inp 50
RIN  vin inn 50
VAP  auxp vcms DC 0
VAN  auxn vcms DC 0

* ---- preamplifier and load --------------------------------------------
XPRE inp inn outp outn auxp auxn vbn vdda 0 cicar_preamp
* wire estimates, preamplifier to comparator
CWP outp 0 2f
CWN outn 0 2f
VCKL ckl 0 0
XCMP outp outn ckl cp cn vdda 0 cicar_comp

.control
set num_threads=1
op
let ipre = -i(VDDA)*1e6
let ibias = -i(VDDB)*1e6
let tail = v(xpre.tail)
let auxs = v(xpre.sa)
let ocm = (v(outp)+v(outn))/2
echo "preamp_ua = $&ipre"
echo "bias_ua = $&ibias"
echo "tail_v = $&tail"
echo "aux_tail_v = $&auxs"
echo "output_cm_v = $&ocm"

ac dec 40 1meg 100g
let vo = v(outp)-v(outn)
let mag = abs(vo)
let g0 = mag[0]
let g3 = g0/sqrt(2)
meas ac f3db when mag=$&g3 fall=1
let tau = 1e9/(2*3.14159265*f3db)
echo "gain = $&g0"
echo "tau_ns = $&tau"

* input-referred correction of the aux pair: input that nulls the output
dc VIP -0.1 0.1 0.0002
let vd = v(outp)-v(outn)
let vi = v(inp)-v(inn)
meas dc vn0 find vi when vd=0
set vn0 = "$&vn0"
alter VAP dc=0.005
alter VAN dc=-0.005
dc VIP -0.1 0.1 0.0002
let vd = v(outp)-v(outn)
let vi = v(inp)-v(inn)
meas dc vn1 find vi when vd=0
set vn1 = "$&vn1"
alter VAP dc=0.1
alter VAN dc=-0.1
dc VIP -0.1 0.1 0.0002
let vd = v(outp)-v(outn)
let vi = v(inp)-v(inn)
meas dc vn2 find vi when vd=0
set vn2 = "$&vn2"
alter VAP dc=0.4
alter VAN dc=-0.4
dc VIP -0.1 0.1 0.0002
let vd = v(outp)-v(outn)
let vi = v(inp)-v(inn)
meas dc vn3 find vi when vd=0
set vn3 = "$&vn3"
let k = ($vn0 - $vn1)/0.01
let c2 = ($vn0 - $vn2)*1000
let c3 = ($vn0 - $vn3)*1000
echo "aux_gain = $&k"
echo "corr_200mv_mv = $&c2"
echo "corr_end_mv = $&c3"
.endc
.end
