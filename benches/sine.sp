CICAR sine record near fs/10
* ----------------------------------------------------------------------
* sine.sp          64 coherent conversions at fin = 7/64 fs
* ----------------------------------------------------------------------
.include $ROOT/cells/cicar_cnet.spice
.include $ROOT/cells/cicar_slice.spice
.include $ROOT/cells/cicar_core.spice
.include $ROOT/cells/cicar.spice
.include $ROOT/benches/harness.spice

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
.param tclk_start=2n trst=10n ten=20n toff=10u tcal=1n
* -0.5 dBFS differential sine, 7 cycles in 64 conversions of 40 ns
.param fin=2.734375e6 amp=0.3776
VINP vinp_s 0 sin({vcm} {amp} {fin} 0 0 0)
VINN vinn_s 0 sin({vcm} {-amp} {fin} 0 0 0)
RINP vinp_s vinp 50
RINN vinn_s vinn 50

.save v(vdda) i(vdda)

.control
set num_threads=1
tran 0.1n 2.76u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata sine.txt all
meas tran idda avg i(vdda) from=0.1745u to=2.7345u
meas tran vdda avg v(vdda) from=0.1745u to=2.7345u
let power_mw = -idda*vdda*1e3
echo "power_mw = $&power_mw"
rusage all
.endc
.end
