CICAR power-down current
* ----------------------------------------------------------------------
* powerdown.sp     VDDA current after EN falls, CLK running
* ----------------------------------------------------------------------
.include $ROOT/cells/cicar_cnet.spice
.include $ROOT/cells/cicar_slice.spice
.include $ROOT/cells/cicar_core.spice
.include $ROOT/cells/cicar.spice
.include $ROOT/benches/harness.spice

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* EN is high from 20 ns to 300 ns, so the converter runs a few frames and then
* stops mid-frame. The current is averaged over the last 100 ns.
.param tclk_start=2n trst=10n ten=20n toff=300n tcal=1n
VINP vinp_s 0 {vcm+0.1}
VINN vinn_s 0 {vcm-0.1}
RINP vinp_s vinp 50
RINN vinn_s vinn 50

.control
set num_threads=1
tran 0.1n 0.55u 0 0.5n
meas tran idda avg i(vdda) from=0.45u to=0.55u
let idd_ua = -idda*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
