CICAR sixteen DC levels at code centres
* ----------------------------------------------------------------------
* dc_levels.sp     one DC level a frame from the bias start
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
* Level i is sampled at 174.5 ns + i x 40 ns, once the bias has started at
* ss, and applied 30 ns before, while the previous conversion runs with its
* input switches open. Codes
* 3 20 47 63 64 79 100 127 128 143 170 191 192 207 234 252
VINP vinp_s 0 pwl( 0 {vcm+(-0.778125)/2} 184.5n {vcm+(-0.778125)/2}
+ 185.5n {vcm+(-0.671875)/2} 224.5n {vcm+(-0.671875)/2} 225.5n {vcm+(-0.503125)/2}
+ 264.5n {vcm+(-0.503125)/2} 265.5n {vcm+(-0.403125)/2} 304.5n {vcm+(-0.403125)/2}
+ 305.5n {vcm+(-0.396875)/2} 344.5n {vcm+(-0.396875)/2} 345.5n {vcm+(-0.303125)/2}
+ 384.5n {vcm+(-0.303125)/2} 385.5n {vcm+(-0.171875)/2} 424.5n {vcm+(-0.171875)/2}
+ 425.5n {vcm+(-0.003125)/2} 464.5n {vcm+(-0.003125)/2} 465.5n {vcm+(+0.003125)/2}
+ 504.5n {vcm+(+0.003125)/2} 505.5n {vcm+(+0.096875)/2} 544.5n {vcm+(+0.096875)/2}
+ 545.5n {vcm+(+0.265625)/2} 584.5n {vcm+(+0.265625)/2} 585.5n {vcm+(+0.396875)/2}
+ 624.5n {vcm+(+0.396875)/2} 625.5n {vcm+(+0.403125)/2} 664.5n {vcm+(+0.403125)/2}
+ 665.5n {vcm+(+0.496875)/2} 704.5n {vcm+(+0.496875)/2} 705.5n {vcm+(+0.665625)/2}
+ 744.5n {vcm+(+0.665625)/2} 745.5n {vcm+(+0.778125)/2})
VINN vinn_s 0 pwl( 0 {vcm-(-0.778125)/2} 184.5n {vcm-(-0.778125)/2}
+ 185.5n {vcm-(-0.671875)/2} 224.5n {vcm-(-0.671875)/2} 225.5n {vcm-(-0.503125)/2}
+ 264.5n {vcm-(-0.503125)/2} 265.5n {vcm-(-0.403125)/2} 304.5n {vcm-(-0.403125)/2}
+ 305.5n {vcm-(-0.396875)/2} 344.5n {vcm-(-0.396875)/2} 345.5n {vcm-(-0.303125)/2}
+ 384.5n {vcm-(-0.303125)/2} 385.5n {vcm-(-0.171875)/2} 424.5n {vcm-(-0.171875)/2}
+ 425.5n {vcm-(-0.003125)/2} 464.5n {vcm-(-0.003125)/2} 465.5n {vcm-(+0.003125)/2}
+ 504.5n {vcm-(+0.003125)/2} 505.5n {vcm-(+0.096875)/2} 544.5n {vcm-(+0.096875)/2}
+ 545.5n {vcm-(+0.265625)/2} 584.5n {vcm-(+0.265625)/2} 585.5n {vcm-(+0.396875)/2}
+ 624.5n {vcm-(+0.396875)/2} 625.5n {vcm-(+0.403125)/2} 664.5n {vcm-(+0.403125)/2}
+ 665.5n {vcm-(+0.496875)/2} 704.5n {vcm-(+0.496875)/2} 705.5n {vcm-(+0.665625)/2}
+ 744.5n {vcm-(+0.665625)/2} 745.5n {vcm-(+0.778125)/2})
RINP vinp_s vinp 50
RINN vinn_s vinn 50

* ----------------------------------------------------------------------
* Saved nodes
* ----------------------------------------------------------------------
* The twelve top plates, for the plate range figures
.save v(xdut.xcore.xp1) v(xdut.xcore.xn1) v(xdut.xcore.xp2) v(xdut.xcore.xn2)
.save v(xdut.xcore.xp3) v(xdut.xcore.xn3)
.save v(xdut.xcore.xcnet1.yp) v(xdut.xcore.xcnet1.yn) v(xdut.xcore.xcnet2.yp)
.save v(xdut.xcore.xcnet2.yn) v(xdut.xcore.xcnet3.yp) v(xdut.xcore.xcnet3.yn)

.control
set num_threads=1
tran 0.1n 0.84u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata dc_levels.txt all
rusage all
.endc
.end
