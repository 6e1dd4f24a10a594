CICAR pin modes: CAL_EN toggled, EN mid-frame, RST_N with CLK stopped
* ----------------------------------------------------------------------
* pins.sp          calibration, enable and reset mode changes
* ----------------------------------------------------------------------
.include $ROOT/cells/cicar_cnet.spice
.include $ROOT/cells/cicar_slice.spice
.include $ROOT/cells/cicar_core.spice
.include $ROOT/cells/cicar.spice
.include $ROOT/benches/modes/harness.spice

* ----------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------
* CAL_EN is low at bias-good, so READY follows the bias count and DVALID
* marks codes. Calibration then runs, is switched off for four frames and
* on again. EN falls in the third step of a frame that has charged a
* packet, the converter parks with CLK running, and wakes at ten2 with the
* correction held. EN falls again, CLK is stopped, RST_N is pulsed while
* CLK stands, and after CLK restarts the converter wakes from reset at
* ten3. The input moves to a new code during each power-down, so every
* wake must write fresh codes. Clock edges lie at 2.5 ns + k 8 ns, and no
* pin moves within 2 ns of one.
.param trst=13n ten=21n
.param tcal_on=590n tcal_off=700n tcal_on2=860n
.param toff=950n tin1=1000n ten2=1090n
.param toff2=1326n tclk_off=1380n trst_low=1400n tin2=1420n trst_high=1470n
.param tclk_on=1504n ten3=1511n tstop=1.82u
.csparam tstop={tstop}

* Code centres 100, 170 and 47
.param lsb={1.6/256}
.param va={(-0.8+100.5*lsb)/2} vb={(-0.8+170.5*lsb)/2} vc={(-0.8+47.5*lsb)/2}

* ----------------------------------------------------------------------
* Supplies, references and clock
* ----------------------------------------------------------------------
VDDA   vdda   0 {vdd}
VDDD   vddd   0 {vdd}
VDDIO  vddio  0 {vdd}
VREFP  refp_s 0 {vrefp}
VREFN  refn_s 0 {vrefn}
VVCM   vcm_s  0 {vcm}
VCLK   clk_s  0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
VCLKON clkon_s 0 pwl(0 {vdd} {tclk_off} {vdd} {tclk_off+0.2n} 0 {tclk_on} 0 {tclk_on+0.2n} {vdd})

* ----------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------
VRST   rst_s 0 pwl(0 0 {trst} 0 {trst+0.2n} {vdd} {trst_low} {vdd} {trst_low+0.2n} 0
+ {trst_high} 0 {trst_high+0.2n} {vdd})
VEN    en_s  0 pwl(0 0 {ten} 0 {ten+0.2n} {vdd} {toff} {vdd} {toff+0.2n} 0
+ {ten2} 0 {ten2+0.2n} {vdd} {toff2} {vdd} {toff2+0.2n} 0 {ten3} 0 {ten3+0.2n} {vdd})
VCALEN cal_s 0 pwl(0 0 {tcal_on} 0 {tcal_on+0.2n} {vdd} {tcal_off} {vdd} {tcal_off+0.2n} 0
+ {tcal_on2} 0 {tcal_on2+0.2n} {vdd})

VINP vinp_s 0 pwl(0 {vcm+va} {tin1} {vcm+va} {tin1+1n} {vcm+vb} {tin2} {vcm+vb} {tin2+1n} {vcm+vc})
VINN vinn_s 0 pwl(0 {vcm-va} {tin1} {vcm-va} {tin1+1n} {vcm-vb} {tin2} {vcm-vb} {tin2+1n} {vcm-vc})
RINP vinp_s vinp 50
RINN vinn_s vinn 50

.control
set num_threads=1
tran 0.1n $&tstop 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata modes_pins.txt all
rusage all
.endc
.end
