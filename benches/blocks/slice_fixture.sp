* ----------------------------------------------------------------------
* slice_fixture.sp        slice sources, loads and control gates
* ----------------------------------------------------------------------

* ---- bench top-plate switch --------------------------------------------
* LVT transmission gate from a top-plate node to VCM, standing in for the
* C-net's own switch.
.subckt bench_topsw X VCM ON ONB VDDA VSSA
XN X ON VCM VSSA   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP X ONB VCM VDDA  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_topsw

* ---- control gates ----------------------------------------------------
* Kit gates on VDDD form the slice controls from free-running phases and
* the segment selects, which change only while CLK is low. One set drives
* every slice of a testbench, as the core's drivers do.
.subckt slice_controls CLK SELCAL SELA PCHGCLK PDMPCLK CLRCLK RSTP SAMPTP
+ LATCH ARMCAL ARMA PCHG PDMP CLRC CLR RSTI SAMPT SAMPTB VDDD VSS
XGL  CLK VSS VSS VDDD VDDD LATCH                sky130_fd_sc_hd__clkbuf_4
XGAC CLK SELCAL VSS VSS VDDD VDDD ARMCAL        sky130_fd_sc_hd__and2_1
XGAA CLK SELA VSS VSS VDDD VDDD ARMA            sky130_fd_sc_hd__and2_1
XGPC PCHGCLK SELCAL VSS VSS VDDD VDDD PCHG      sky130_fd_sc_hd__and2_1
XGPD PDMPCLK SELCAL VSS VSS VDDD VDDD PDMP      sky130_fd_sc_hd__and2_1
XGCC CLRCLK SELCAL VSS VSS VDDD VDDD CLRC       sky130_fd_sc_hd__or2b_1
XGCL CLRCLK SELA VSS VSS VDDD VDDD CLR          sky130_fd_sc_hd__or2b_1
XGRS RSTP VSS VSS VDDD VDDD RSTI                sky130_fd_sc_hd__buf_1
XGST SAMPTP VSS VSS VDDD VDDD SAMPT             sky130_fd_sc_hd__buf_2
XGSB SAMPT VSS VSS VDDD VDDD SAMPTB             sky130_fd_sc_hd__inv_2
.ends slice_controls

* ---- slice with its sources and loads ----------------------------------
* Each top-plate node carries the C-net's X capacitance, driven from a
* 50 ohm bottom-plate source, and a switch to VCM. VOS sits in series with
* INP. Every step-latch output drives a kit buf_4 and 50 fF of wire.
.subckt slice_fixture LATCH ARMCAL ARMA PCHG PDMP CLRC CLR RSTI SAMPT SAMPTB BPP BPN
+ VBN VREFP VREFN VCM Q1A Q0A VDDA VDDD VSS vos=0
XS INPS XN VBN LATCH ARMA VSS VSS VSS ARMCAL CLR CLRC PCHG PDMP RSTI VREFP VREFN VCM
+ D1A D0A D1B D0B D1C D0C D1D D0D VDDA VSS cicar_slice
XTP BPP BPN XP XN INPS SAMPT SAMPTB VCM VDDA VSS slice_topplates vos={vos}
XL1A D1A VSS VSS VDDD VDDD Q1A sky130_fd_sc_hd__buf_4
XL0A D0A VSS VSS VDDD VDDD Q0A sky130_fd_sc_hd__buf_4
XL1B D1B VSS VSS VDDD VDDD Q1B sky130_fd_sc_hd__buf_4
XL0B D0B VSS VSS VDDD VDDD Q0B sky130_fd_sc_hd__buf_4
XL1C D1C VSS VSS VDDD VDDD Q1C sky130_fd_sc_hd__buf_4
XL0C D0C VSS VSS VDDD VDDD Q0C sky130_fd_sc_hd__buf_4
XL1D D1D VSS VSS VDDD VDDD Q1D sky130_fd_sc_hd__buf_4
XL0D D0D VSS VSS VDDD VDDD Q0D sky130_fd_sc_hd__buf_4
XW D1A D0A D1B D0B D1C D0C D1D D0D VSS slice_wires
.ends slice_fixture

* ---- slice with light loads on the unused steps -------------------------
* For the calibration testbench: steps B to D never switch there, so a kit
* buf_1 stands in for their buffers to save simulation time.
.subckt slice_fixture_cal LATCH ARMCAL ARMA PCHG PDMP CLRC CLR RSTI SAMPT SAMPTB BPP BPN
+ VBN VREFP VREFN VCM Q1A Q0A VDDA VDDD VSS vos=0
XS INPS XN VBN LATCH ARMA VSS VSS VSS ARMCAL CLR CLRC PCHG PDMP RSTI VREFP VREFN VCM
+ D1A D0A D1B D0B D1C D0C D1D D0D VDDA VSS cicar_slice
XTP BPP BPN XP XN INPS SAMPT SAMPTB VCM VDDA VSS slice_topplates vos={vos}
XL1A D1A VSS VSS VDDD VDDD Q1A sky130_fd_sc_hd__buf_4
XL0A D0A VSS VSS VDDD VDDD Q0A sky130_fd_sc_hd__buf_4
XL1B D1B VSS VSS VDDD VDDD Q1B sky130_fd_sc_hd__buf_1
XL0B D0B VSS VSS VDDD VDDD Q0B sky130_fd_sc_hd__buf_1
XL1C D1C VSS VSS VDDD VDDD Q1C sky130_fd_sc_hd__buf_1
XL0C D0C VSS VSS VDDD VDDD Q0C sky130_fd_sc_hd__buf_1
XL1D D1D VSS VSS VDDD VDDD Q1D sky130_fd_sc_hd__buf_1
XL0D D0D VSS VSS VDDD VDDD Q0D sky130_fd_sc_hd__buf_1
XW D1A D0A D1B D0B D1C D0C D1D D0D VSS slice_wires
.ends slice_fixture_cal

* ---- top-plate nodes --------------------------------------------------
.subckt slice_topplates BPP BPN XP XN INPS SAMPT SAMPTB VCM VDDA VSS vos=0
RBP BPP BPPI 50
RBN BPN BPNI 50
XCXP XP BPPI  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN XN BPNI  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XTSP XP VCM SAMPT SAMPTB VDDA VSS bench_topsw
XTSN XN VCM SAMPT SAMPTB VDDA VSS bench_topsw
VOFF INPS XP DC {vos}
.ends slice_topplates

* ---- wire estimates, latch to buffer ------------------------------------
.subckt slice_wires D1A D0A D1B D0B D1C D0C D1D D0D VSS
CW1A D1A VSS 50f
CW0A D0A VSS 50f
CW1B D1B VSS 50f
CW0B D0B VSS 50f
CW1C D1C VSS 50f
CW0C D0C VSS 50f
CW1D D1D VSS 50f
CW0D D0D VSS 50f
.ends slice_wires
