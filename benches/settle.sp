CICAR top-plate settling and near-tie cases
* ----------------------------------------------------------------------
* settle.sp        worst steps, state-1 case and near-ties, one a frame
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
* Cases in LSB above the bottom of the range: 63.5, 128.5 and 192.5 move the
* top plates furthest, 64.5 is the state-1 case at the code-64 centre, and
* 128.1, 144.1 and 132.1 sit 0.1 LSB above an a, b and c threshold.
VINP vinp_s 0 pwl( 0 {vcm+(-0.403125)/2} 464.5n {vcm+(-0.403125)/2} 465.5n {vcm+(+0.003125)/2}
+ 504.5n {vcm+(+0.003125)/2} 505.5n {vcm+(+0.403125)/2} 544.5n {vcm+(+0.403125)/2} 545.5n
+ {vcm+(-0.396875)/2} 584.5n {vcm+(-0.396875)/2} 585.5n {vcm+(+0.000625)/2} 624.5n
+ {vcm+(+0.000625)/2} 625.5n {vcm+(+0.100625)/2} 664.5n {vcm+(+0.100625)/2} 665.5n
+ {vcm+(+0.025625)/2})
VINN vinn_s 0 pwl( 0 {vcm-(-0.403125)/2} 464.5n {vcm-(-0.403125)/2} 465.5n {vcm-(+0.003125)/2}
+ 504.5n {vcm-(+0.003125)/2} 505.5n {vcm-(+0.403125)/2} 544.5n {vcm-(+0.403125)/2} 545.5n
+ {vcm-(-0.396875)/2} 584.5n {vcm-(-0.396875)/2} 585.5n {vcm-(+0.000625)/2} 624.5n
+ {vcm-(+0.000625)/2} 625.5n {vcm-(+0.100625)/2} 664.5n {vcm-(+0.100625)/2} 665.5n
+ {vcm-(+0.025625)/2})
RINP vinp_s vinp 50
RINN vinn_s vinn 50

.control
set num_threads=1
tran 0.1n 0.76u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(vinp) v(vinn) v(xdut.sample) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dvalid) v(ready) v(xdut.clr) v(xdut.xcore.arm_a) v(xdut.xcore.arm_b) v(xdut.xcore.arm_c) v(xdut.xcore.arm_d) v(xdut.q_a1) v(xdut.xcore.d0_a1) v(xdut.q_a2) v(xdut.xcore.d0_a2) v(xdut.q_a3) v(xdut.xcore.d0_a3) v(xdut.q_b1) v(xdut.xcore.d0_b1) v(xdut.q_b2) v(xdut.xcore.d0_b2) v(xdut.q_b3) v(xdut.xcore.d0_b3) v(xdut.q_c1) v(xdut.xcore.d0_c1) v(xdut.q_c2) v(xdut.xcore.d0_c2) v(xdut.q_c3) v(xdut.xcore.d0_c3) v(xdut.q_d1) v(xdut.xcore.d0_d1) v(xdut.q_d2) v(xdut.xcore.d0_d2) v(xdut.q_d3) v(xdut.xcore.d0_d3) v(xdut.xcore.xp1) v(xdut.xcore.xn1) v(xdut.xcore.xp2) v(xdut.xcore.xn2) v(xdut.xcore.xp3) v(xdut.xcore.xn3)
.endc
.end
