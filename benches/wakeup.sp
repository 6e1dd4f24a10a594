CICAR wake-up from power-down
* ----------------------------------------------------------------------
* wakeup.sp        EN to the first code within one code
* ----------------------------------------------------------------------
.include $ROOT/cells/cicar_cnet.spice
.include $ROOT/cells/cicar_slice.spice
.include $ROOT/cells/cicar_core.spice
.include $ROOT/cells/cicar.spice
.include $ROOT/benches/harness.spice

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* Reset with calibration off and EN low, so the converter sits powered down
* with the reset correction held. EN rises at 100 ns. The input is the centre
* of code 127.
.param tclk_start=2n trst=10n ten=100n toff=10u tcal=2u
.param vhalf={(-0.8+127.5*0.00625)/2}
VINP vinp_s 0 {vcm+vhalf}
VINN vinn_s 0 {vcm-vhalf}
RINP vinp_s vinp 50
RINN vinn_s vinn 50

.control
set num_threads=1
tran 0.1n 1.0u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(vinp) v(vinn) v(xdut.sample) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dvalid) v(ready)
.endc
.end
