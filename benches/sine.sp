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
* CAL_EN rises between the bias-good edge (170 ns) and the next, so READY
* follows the bias count and the record runs with fine background packets.
.param tclk_start=2n trst=10n ten=20n toff=10u tcal=182n
* -0.5 dBFS differential sine, 7 cycles in 64 conversions of 40 ns
.param fin=2.734375e6 amp=0.3776
VINP vinp_s 0 sin({vcm} {amp} {fin} 0 0 0)
VINN vinn_s 0 sin({vcm} {-amp} {fin} 0 0 0)
RINP vinp_s vinp 50
RINN vinn_s vinn 50

* VDDA, the supply branches of the core and LATCH, for power by block
.save v(vdda) i(vdda) v(xdut.xcore.latch)
.save @r.xdut.xcore.rsampling[i] @r.xdut.xcore.rdrivers[i] @r.xdut.xcore.rdone[i]
.save @r.xdut.xcore.rclock[i] @r.xdut.xcore.rslices[i] @r.xdut.xcore.rbias[i]
.save @r.xdut.xcore.rcnets[i] @r.xdut.xcore.rdecoupling[i]

.control
set num_threads=1
tran 0.1n 2.76u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata sine.txt all

* Power over the 64 frames of the record, from its first sampling instant
* after 160 ns. The post takes the same window for the blocks.
let half = 0.5 * v(vdda)[0]
meas tran tfirst when v(xdut.sample)=half fall=1 td=160n
let tlast = tfirst + 64 * 40n
meas tran idda avg i(vdda) from=$&tfirst to=$&tlast
meas tran vdda avg v(vdda) from=$&tfirst to=$&tlast
let power_mw = -idda*vdda*1e3
echo "power_mw = $&power_mw"
rusage all
.endc
.end
