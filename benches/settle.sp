CICAR top-plate settling and near-tie cases
* ----------------------------------------------------------------------
* settle.sp        worst steps, state-1 case and near-ties, one a frame
* ----------------------------------------------------------------------
.include $ROOT/cells/cicar_cnet.spice
.include $ROOT/cells/cicar_slice.spice
.include $ROOT/cells/cicar_core.spice
.include $ROOT/cells/cicar.spice
.include $ROOT/benches/harness.spice
.save v(xdut.xcore.xp1) v(xdut.xcore.xn1) v(xdut.xcore.xp2) v(xdut.xcore.xn2)
.save v(xdut.xcore.xp3) v(xdut.xcore.xn3) v(xdut.xcore.latch)

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* CAL_EN rises between the bias-good edge (170 ns) and the next, so READY
* follows the bias count and the record runs with fine background packets.
.param tclk_start=2n trst=10n ten=20n toff=10u tcal=182n
* Cases in LSB above the bottom of the range: 63.5, 128.5 and 192.5 move the
* top plates furthest, 64.5 is the state-1 case at the code-64 centre,
* 128.1, 144.1 and 132.1 sit 0.1 LSB above an a, b and c threshold, and
* 127.9, 143.9 and 131.9 as far below it. The first case is sampled at
* 174.5 ns, once the bias has started at ss, and one case follows a frame.
VINP vinp_s 0 pwl( 0 {vcm+(-0.403125)/2} 184.5n {vcm+(-0.403125)/2}
+ 185.5n {vcm+(+0.003125)/2} 224.5n {vcm+(+0.003125)/2} 225.5n {vcm+(+0.403125)/2}
+ 264.5n {vcm+(+0.403125)/2} 265.5n {vcm+(-0.396875)/2} 304.5n {vcm+(-0.396875)/2}
+ 305.5n {vcm+(+0.000625)/2} 344.5n {vcm+(+0.000625)/2} 345.5n {vcm+(+0.100625)/2}
+ 384.5n {vcm+(+0.100625)/2} 385.5n {vcm+(+0.025625)/2} 424.5n {vcm+(+0.025625)/2}
+ 425.5n {vcm+(-0.000625)/2} 464.5n {vcm+(-0.000625)/2} 465.5n {vcm+(+0.099375)/2}
+ 504.5n {vcm+(+0.099375)/2} 505.5n {vcm+(+0.024375)/2})
VINN vinn_s 0 pwl( 0 {vcm-(-0.403125)/2} 184.5n {vcm-(-0.403125)/2}
+ 185.5n {vcm-(+0.003125)/2} 224.5n {vcm-(+0.003125)/2} 225.5n {vcm-(+0.403125)/2}
+ 264.5n {vcm-(+0.403125)/2} 265.5n {vcm-(-0.396875)/2} 304.5n {vcm-(-0.396875)/2}
+ 305.5n {vcm-(+0.000625)/2} 344.5n {vcm-(+0.000625)/2} 345.5n {vcm-(+0.100625)/2}
+ 384.5n {vcm-(+0.100625)/2} 385.5n {vcm-(+0.025625)/2} 424.5n {vcm-(+0.025625)/2}
+ 425.5n {vcm-(-0.000625)/2} 464.5n {vcm-(-0.000625)/2} 465.5n {vcm-(+0.099375)/2}
+ 504.5n {vcm-(+0.099375)/2} 505.5n {vcm-(+0.024375)/2})
RINP vinp_s vinp 50
RINN vinn_s vinn 50

.control
set num_threads=1
tran 0.1n 0.6u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata settle.txt all
rusage all
.endc
.end
