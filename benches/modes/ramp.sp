CICAR supply ramp with EN high, then inputs beyond full scale
* ----------------------------------------------------------------------
* ramp.sp          start-up from a supply ramp and over-range codes
* ----------------------------------------------------------------------
.include $ROOT/cells/cicar_cnet.spice
.include $ROOT/cells/cicar_slice.spice
.include $ROOT/cells/cicar_core.spice
.include $ROOT/cells/cicar.spice
.include $ROOT/benches/modes/harness.spice

* ----------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------
* VDDA, VDDD and the host supply rise from 0 V in 1 us. References, VCM
* and the input follow the same ramp, and EN, CAL_EN and the clock gate
* are tied to the host supply. RST_N is held low from power-up and
* released after the ramp. The input sits at the centre of code 143,
* then 0.85 V above and 0.85 V below the differential full scale, each
* step just after a sampling instant.
.param tramp=1u trst=1053n tin1=1310n tin2=1430n tstop=1.6u
.csparam tstop={tstop}
.param lsb={1.6/256}
.param va={(-0.8+143.5*lsb)/2} vover=0.425

* ----------------------------------------------------------------------
* Supplies, references and clock
* ----------------------------------------------------------------------
VDDA   vdda   0 pwl(0 0 {tramp} {vdd})
VDDD   vddd   0 pwl(0 0 {tramp} {vdd})
VDDIO  vddio  0 pwl(0 0 {tramp} {vdd})
VREFP  refp_s 0 pwl(0 0 {tramp} {vrefp})
VREFN  refn_s 0 pwl(0 0 {tramp} {vrefn})
VVCM   vcm_s  0 pwl(0 0 {tramp} {vcm})
VCLK   clk_s  0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
VCLKON clkon_s 0 pwl(0 0 {tramp} {vdd})

* ----------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------
VRST   rst_s 0 pwl(0 0 {trst} 0 {trst+0.2n} {vdd})
VEN    en_s  0 pwl(0 0 {tramp} {vdd})
VCALEN cal_s 0 pwl(0 0 {tramp} {vdd})

VINP vinp_s 0 pwl(0 0 {tramp} {vcm+va} {tin1} {vcm+va} {tin1+1n} {vcm+vover}
+ {tin2} {vcm+vover} {tin2+1n} {vcm-vover})
VINN vinn_s 0 pwl(0 0 {tramp} {vcm-va} {tin1} {vcm-va} {tin1+1n} {vcm-vover}
+ {tin2} {vcm-vover} {tin2+1n} {vcm+vover})
RINP vinp_s vinp 50
RINN vinn_s vinn 50

.control
set num_threads=1
tran 0.1n $&tstop 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata modes_ramp.txt all
rusage all
.endc
.end
