CICAR burst: convert, power down with a correction held, wake
* ----------------------------------------------------------------------
* burst.sp         power-down current and wake-up in one run
* ----------------------------------------------------------------------
.include $ROOT/cells/cicar_cnet.spice
.include $ROOT/cells/cicar_slice.spice
.include $ROOT/cells/cicar_core.spice
.include $ROOT/cells/cicar.spice
.include $ROOT/benches/harness.spice

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* CAL_EN rises between the bias-good edge (170 ns) and the next, so READY
* follows the bias count and about five fine packets leave a correction on
* the integrators. EN then falls with CLK running, and the VDDA current is
* averaged once the stop has settled. EN rises again at ten2, and the run
* ends after the fourth DVALID that the wake can give (the first comes
* 0.18 us after EN, once the bias count has run).
.param tclk_start=2n trst=10n ten=20n tcal=182n toff=400n ten2=600n
.param tidd1=500n tidd2=600n tstop=1.0u
.csparam tidd1={tidd1} tidd2={tidd2} tstop={tstop}
.param vhalf={(-0.8+127.5*0.00625)/2}
VINP vinp_s 0 {vcm+vhalf}
VINN vinn_s 0 {vcm-vhalf}
RINP vinp_s vinp 50
RINN vinn_s vinn 50

.save v(xdut.pdmp) v(xdut.pchg) v(xdut.rsti) v(xdut.bias_en) i(vdda)
.save v(xdut.xcore.xslice1.intp) v(xdut.xcore.xslice1.intn)
.save v(xdut.xcore.xslice2.intp) v(xdut.xcore.xslice2.intn)
.save v(xdut.xcore.xslice3.intp) v(xdut.xcore.xslice3.intn)

.control
set num_threads=1
tran 0.1n $&tstop 0 0.5n
meas tran idda avg i(vdda) from=$&tidd1 to=$&tidd2
let idd_ua = -idda*1e6
echo "idd_ua = $&idd_ua"
meas tran held1 find v(xdut.xcore.xslice1.intp) at=$&tidd2
meas tran held2 find v(xdut.xcore.xslice1.intn) at=$&tidd2
let held_mv = (held1 - held2)*1e3
echo "held_mv = $&held_mv"
set wr_singlescale
set wr_vecnames
wrdata burst.txt all
rusage all
.endc
.end
