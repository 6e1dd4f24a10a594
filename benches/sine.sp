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

.save v(vinp) v(vinn) v(xdut.sample) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
.save v(dout6) v(dout7) v(dvalid) v(ready) v(vdda) i(vdda) v(xdut.clr) v(xdut.xcore.arm_a)
.save v(xdut.xcore.arm_b) v(xdut.xcore.arm_c) v(xdut.xcore.arm_d) v(xdut.q_a1)
.save v(xdut.xcore.d0_a1) v(xdut.q_a2) v(xdut.xcore.d0_a2) v(xdut.q_a3)
.save v(xdut.xcore.d0_a3) v(xdut.q_b1) v(xdut.xcore.d0_b1) v(xdut.q_b2)
.save v(xdut.xcore.d0_b2) v(xdut.q_b3) v(xdut.xcore.d0_b3) v(xdut.q_c1)
.save v(xdut.xcore.d0_c1) v(xdut.q_c2) v(xdut.xcore.d0_c2) v(xdut.q_c3)
.save v(xdut.xcore.d0_c3) v(xdut.q_d1) v(xdut.xcore.d0_d1) v(xdut.q_d2)
.save v(xdut.xcore.d0_d2) v(xdut.q_d3) v(xdut.xcore.d0_d3)

.control
set num_threads=1
tran 0.1n 2.95u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(vinp) v(vinn) v(xdut.sample) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dvalid) v(ready) v(xdut.clr) v(xdut.xcore.arm_a) v(xdut.xcore.arm_b) v(xdut.xcore.arm_c) v(xdut.xcore.arm_d) v(xdut.q_a1) v(xdut.xcore.d0_a1) v(xdut.q_a2) v(xdut.xcore.d0_a2) v(xdut.q_a3) v(xdut.xcore.d0_a3) v(xdut.q_b1) v(xdut.xcore.d0_b1) v(xdut.q_b2) v(xdut.xcore.d0_b2) v(xdut.q_b3) v(xdut.xcore.d0_b3) v(xdut.q_c1) v(xdut.xcore.d0_c1) v(xdut.q_c2) v(xdut.xcore.d0_c2) v(xdut.q_c3) v(xdut.xcore.d0_c3) v(xdut.q_d1) v(xdut.xcore.d0_d1) v(xdut.q_d2) v(xdut.xcore.d0_d2) v(xdut.q_d3) v(xdut.xcore.d0_d3)
meas tran idda avg i(vdda) from=0.37u to=2.93u
meas tran vdda avg v(vdda) from=0.37u to=2.93u
let power_mw = -idda*vdda*1e3
echo "power_mw = $&power_mw"
.endc
.end
