* ----------------------------------------------------------------------
* harness.spice     Whole-converter supplies, references, clock, pins
* ----------------------------------------------------------------------
* Expects .param tclk_start trst ten toff tcal from the bench, and ten2 for a
* second enable.
.param ten2=20u

* ----------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------
VDDA   vdda   0 {vdd}
VDDD   vddd   0 {vdd}
VDDIO  vddio  0 {vdd}
VREFP  refp_s 0 {vrefp}
VREFN  refn_s 0 {vrefn}
VVCM   vcm_s  0 {vcm}
RREFP  refp_s vrefp 10
RREFN  refn_s vrefn 10
RVCM   vcm_s  vcm   10

* ----------------------------------------------------------------------
* Clock through kit clock buffers
* ----------------------------------------------------------------------
VCLK   clk_s 0 pulse(0 {vdd} {tclk_start} 100p 100p 3.9n 8n)
XCLK1  clk_s 0 0 vddio vddio clk_b sky130_fd_sc_hd__clkbuf_4
XCLK2  clk_b 0 0 vddio vddio clk   sky130_fd_sc_hd__clkbuf_8

* ----------------------------------------------------------------------
* Static pins through kit buffers
* ----------------------------------------------------------------------
VRST   rst_s 0 pwl(0 0 {trst} 0 {trst+0.2n} {vdd})
VEN    en_s  0 pwl(0 0 {ten} 0 {ten+0.2n} {vdd} {toff} {vdd} {toff+0.2n} 0
+ {ten2} 0 {ten2+0.2n} {vdd})
VCALEN cal_s 0 pwl(0 0 {tcal} 0 {tcal+0.2n} {vdd})
XRST   rst_s 0 0 vddio vddio rst_n  sky130_fd_sc_hd__buf_2
XEN    en_s  0 0 vddio vddio en     sky130_fd_sc_hd__buf_2
XCALEN cal_s 0 0 vddio vddio cal_en sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Converter and its output load
* ----------------------------------------------------------------------
XDUT vdda 0 vddd 0 vinp vinn vrefp vrefn vcm clk en rst_n cal_en
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dvalid ready cicar
CL0 dout0 0 10f
CL1 dout1 0 10f
CL2 dout2 0 10f
CL3 dout3 0 10f
CL4 dout4 0 10f
CL5 dout5 0 10f
CL6 dout6 0 10f
CL7 dout7 0 10f
CLV dvalid 0 10f
CLR ready 0 10f

* ----------------------------------------------------------------------
* Saved nodes
* ----------------------------------------------------------------------
* Codes, strobes, clears, arms and every latch output, for the code,
* stray-edge and overlap figures.
.save v(vinp) v(vinn) v(xdut.sample) v(dvalid) v(ready) v(xdut.clr) v(xdut.clrc)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(xdut.xcore.arm_a) v(xdut.xcore.arm_b) v(xdut.xcore.arm_c) v(xdut.xcore.arm_d)
.save v(xdut.q_a1) v(xdut.q_a2) v(xdut.q_a3) v(xdut.q_b1) v(xdut.q_b2) v(xdut.q_b3)
.save v(xdut.q_c1) v(xdut.q_c2) v(xdut.q_c3) v(xdut.q_d1) v(xdut.q_d2) v(xdut.q_d3)
.save v(xdut.xcore.d0_a1) v(xdut.xcore.d0_a2) v(xdut.xcore.d0_a3)
.save v(xdut.xcore.d0_b1) v(xdut.xcore.d0_b2) v(xdut.xcore.d0_b3)
.save v(xdut.xcore.d0_c1) v(xdut.xcore.d0_c2) v(xdut.xcore.d0_c3)
.save v(xdut.xcore.d0_d1) v(xdut.xcore.d0_d2) v(xdut.xcore.d0_d3)
.save v(xdut.xcore.xslice1.cd1) v(xdut.xcore.xslice1.cd0)
.save v(xdut.xcore.xslice2.cd1) v(xdut.xcore.xslice2.cd0)
.save v(xdut.xcore.xslice3.cd1) v(xdut.xcore.xslice3.cd0)
