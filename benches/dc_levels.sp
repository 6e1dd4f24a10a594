CICAR sixteen DC levels at code centres
* ----------------------------------------------------------------------
* dc_levels.sp     one DC level a frame, read after the bias settles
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
* Level i is sampled at 454.5 ns + i x 40 ns and applied 30 ns before, while the
* previous conversion runs with its input switches open. Codes
* 3 20 47 63 64 79 100 127 128 143 170 191 192 207 234 252
VINP vinp_s 0 pwl( 0 {vcm+(-0.778125)/2} 464.5n {vcm+(-0.778125)/2} 465.5n {vcm+(-0.671875)/2}
+ 504.5n {vcm+(-0.671875)/2} 505.5n {vcm+(-0.503125)/2} 544.5n {vcm+(-0.503125)/2} 545.5n
+ {vcm+(-0.403125)/2} 584.5n {vcm+(-0.403125)/2} 585.5n {vcm+(-0.396875)/2} 624.5n
+ {vcm+(-0.396875)/2} 625.5n {vcm+(-0.303125)/2} 664.5n {vcm+(-0.303125)/2} 665.5n
+ {vcm+(-0.171875)/2} 704.5n {vcm+(-0.171875)/2} 705.5n {vcm+(-0.003125)/2} 744.5n
+ {vcm+(-0.003125)/2} 745.5n {vcm+(+0.003125)/2} 784.5n {vcm+(+0.003125)/2} 785.5n
+ {vcm+(+0.096875)/2} 824.5n {vcm+(+0.096875)/2} 825.5n {vcm+(+0.265625)/2} 864.5n
+ {vcm+(+0.265625)/2} 865.5n {vcm+(+0.396875)/2} 904.5n {vcm+(+0.396875)/2} 905.5n
+ {vcm+(+0.403125)/2} 944.5n {vcm+(+0.403125)/2} 945.5n {vcm+(+0.496875)/2} 984.5n
+ {vcm+(+0.496875)/2} 985.5n {vcm+(+0.665625)/2} 1024.5n {vcm+(+0.665625)/2} 1025.5n
+ {vcm+(+0.778125)/2})
VINN vinn_s 0 pwl( 0 {vcm-(-0.778125)/2} 464.5n {vcm-(-0.778125)/2} 465.5n {vcm-(-0.671875)/2}
+ 504.5n {vcm-(-0.671875)/2} 505.5n {vcm-(-0.503125)/2} 544.5n {vcm-(-0.503125)/2} 545.5n
+ {vcm-(-0.403125)/2} 584.5n {vcm-(-0.403125)/2} 585.5n {vcm-(-0.396875)/2} 624.5n
+ {vcm-(-0.396875)/2} 625.5n {vcm-(-0.303125)/2} 664.5n {vcm-(-0.303125)/2} 665.5n
+ {vcm-(-0.171875)/2} 704.5n {vcm-(-0.171875)/2} 705.5n {vcm-(-0.003125)/2} 744.5n
+ {vcm-(-0.003125)/2} 745.5n {vcm-(+0.003125)/2} 784.5n {vcm-(+0.003125)/2} 785.5n
+ {vcm-(+0.096875)/2} 824.5n {vcm-(+0.096875)/2} 825.5n {vcm-(+0.265625)/2} 864.5n
+ {vcm-(+0.265625)/2} 865.5n {vcm-(+0.396875)/2} 904.5n {vcm-(+0.396875)/2} 905.5n
+ {vcm-(+0.403125)/2} 944.5n {vcm-(+0.403125)/2} 945.5n {vcm-(+0.496875)/2} 984.5n
+ {vcm-(+0.496875)/2} 985.5n {vcm-(+0.665625)/2} 1024.5n {vcm-(+0.665625)/2} 1025.5n
+ {vcm-(+0.778125)/2})
RINP vinp_s vinp 50
RINN vinn_s vinn 50

.control
set num_threads=1
tran 0.1n 1.12u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata dc_levels.txt v(vinp) v(vinn) v(xdut.sample) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dvalid) v(ready) v(xdut.clr) v(xdut.xcore.arm_a) v(xdut.xcore.arm_b) v(xdut.xcore.arm_c) v(xdut.xcore.arm_d) v(xdut.q_a1) v(xdut.xcore.d0_a1) v(xdut.q_a2) v(xdut.xcore.d0_a2) v(xdut.q_a3) v(xdut.xcore.d0_a3) v(xdut.q_b1) v(xdut.xcore.d0_b1) v(xdut.q_b2) v(xdut.xcore.d0_b2) v(xdut.q_b3) v(xdut.xcore.d0_b3) v(xdut.q_c1) v(xdut.xcore.d0_c1) v(xdut.q_c2) v(xdut.xcore.d0_c2) v(xdut.q_c3) v(xdut.xcore.d0_c3) v(xdut.q_d1) v(xdut.xcore.d0_d1) v(xdut.q_d2) v(xdut.xcore.d0_d2) v(xdut.q_d3) v(xdut.xcore.d0_d3)
.endc
.end
