* ----------------------------------------------------------------------
* harness.spice     Mode-change harness around the whole converter
* ----------------------------------------------------------------------
* As benches/harness.spice, except that every source is the deck's own:
* VDDA, VDDD, VDDIO, VREFP (refp_s), VREFN (refn_s), VVCM (vcm_s), VCLK
* (clk_s), VCLKON (clkon_s), VRST (rst_s), VEN (en_s), VCALEN (cal_s)
* and the input pins vinp and vinn behind their 50 ohm.

* ----------------------------------------------------------------------
* References
* ----------------------------------------------------------------------
RREFP  refp_s vrefp 10
RREFN  refn_s vrefn 10
RVCM   vcm_s  vcm   10

* ----------------------------------------------------------------------
* Clock through a host clock gate and kit clock buffers
* ----------------------------------------------------------------------
* The gate latches CLKON while the clock is low, so the host stops and
* restarts CLK low and without a runt pulse.
XCLKON clkon_s 0 0 vddio vddio clk_on sky130_fd_sc_hd__buf_2
XCLKG  clk_s clk_on 0 0 vddio vddio clk_g sky130_fd_sc_hd__dlclkp_1
XCLK1  clk_g 0 0 vddio vddio clk_b sky130_fd_sc_hd__clkbuf_4
XCLK2  clk_b 0 0 vddio vddio clk   sky130_fd_sc_hd__clkbuf_8

* ----------------------------------------------------------------------
* Static pins through kit buffers
* ----------------------------------------------------------------------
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
* Codes, strobes, clears, arms and every latch output, as in the other
* whole-converter benches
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

* Pins, mode outputs of the control, packets and the held correction
.save v(clk) v(en) v(rst_n) v(cal_en) v(vdda) v(vddd) i(vdda)
.save v(xdut.bias_en) v(xdut.rsti) v(xdut.latch) v(xdut.arm_cal) v(xdut.pchg) v(xdut.pdmp)
.save v(xdut.xcore.xslice1.intp) v(xdut.xcore.xslice1.intn)
.save v(xdut.xcore.xslice2.intp) v(xdut.xcore.xslice2.intn)
.save v(xdut.xcore.xslice3.intp) v(xdut.xcore.xslice3.intn)
