* ----------------------------------------------------------------------
* slice_fixture.sp        slice sources, loads and control gates
* ----------------------------------------------------------------------

* ---- control gates ----------------------------------------------------
* Kit gates on VDDD form the slice controls from free-running phases and
* the segment selects, which change only while CLK is low. One set drives
* every slice of a testbench, as the core's drivers do. The top plates open
* during every clear, as they do between F1 and F0 in the converter, because
* the bootstrapped switch gate is only boosted after an open phase.
.subckt slice_controls CLK SELCAL SELA PCHGCLK PDMPCLK CLRCLK RSTP SAMPTP
+ LATCH ARMCAL ARMA PCHG PDMP CLRC CLR RSTI SAMPT VDDD VSS
XGL  CLK VSS VSS VDDD VDDD LATCHG               sky130_fd_sc_hd__clkbuf_4
XGAC CLK SELCAL VSS VSS VDDD VDDD ARMCALG       sky130_fd_sc_hd__and2_1
XGAA CLK SELA VSS VSS VDDD VDDD ARMAG           sky130_fd_sc_hd__and2_1
XGPC PCHGCLK SELCAL VSS VSS VDDD VDDD PCHG      sky130_fd_sc_hd__and2_1
XGPD PDMPCLK SELCAL VSS VSS VDDD VDDD PDMPG     sky130_fd_sc_hd__and2_1
XGCC CLRCLK SELCAL VSS VSS VDDD VDDD CLRCG      sky130_fd_sc_hd__or2b_1
XGCL CLRCLK SELA VSS VSS VDDD VDDD CLRG         sky130_fd_sc_hd__or2b_1
XGRS RSTP VSS VSS VDDD VDDD RSTI                sky130_fd_sc_hd__buf_1
XGST CLRCLK SAMPTP VSS VSS VDDD VDDD SAMPT      sky130_fd_sc_hd__and2b_1

* drivers as in the converter
XDL  LATCHG  LATCH  VDDD VSS cicar_buf wn=4 wp=8
XDAC ARMCALG ARMCAL VDDD VSS cicar_buf wn=1 wp=2
XDAA ARMAG   ARMA   VDDD VSS cicar_buf wn=1 wp=2
XBPD PDMPG VSS VSS VDDD VDDD PDMP               sky130_fd_sc_hd__buf_8
XBCC CLRCG VSS VSS VDDD VDDD CLRC               sky130_fd_sc_hd__buf_8
XBCL CLRG  VSS VSS VDDD VDDD CLR                sky130_fd_sc_hd__buf_8
.ends slice_controls

* ---- slice with its sources and loads ----------------------------------
* Each top-plate node carries the C-net's X capacitance, driven from a
* 50 ohm bottom-plate source, and the C-net's top-plate switch to VCM with
* its bootstrapped gate driver. VOS sits in series with INP. Every
* step-latch output drives its latch buffer through 50 fF of wire.
.subckt slice_fixture LATCH ARMCAL ARMA PCHG PDMP CLRC CLR RSTI SAMPT BPP BPN
+ VBN VREFP VREFN VCM Q1A Q0A VDDA VDDD VSS vos=0
XS INPS XN VBN LATCH ARMA VSS VSS VSS ARMCAL CLR CLRC PCHG PDMP RSTI VREFP VREFN VCM
+ D1A D0A D1B D0B D1C D0C D1D D0D VDDA VSS cicar_slice

* top-plate nodes
RBP BPP BPPI 50
RBN BPN BPNI 50
XCXP XP BPPI  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN XN BPNI  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XTSP XP VCM TOPG VSS cicar_topsw
XTSN XN VCM TOPG VSS cicar_topsw
XTD  SAMPT TOPG VCM VDDA VSS cicar_topdrv
* the other ten switches of the core and the route
CTG  TOPG VSS 120f
VOFF INPS XP DC {vos}

* latch buffers
XL1A D1A Q1A VDDD VSS cicar_buf
XL0A D0A Q0A VDDD VSS cicar_buf
XL1B D1B Q1B VDDD VSS cicar_buf
XL0B D0B Q0B VDDD VSS cicar_buf
XL1C D1C Q1C VDDD VSS cicar_buf
XL0C D0C Q0C VDDD VSS cicar_buf
XL1D D1D Q1D VDDD VSS cicar_buf
XL0D D0D Q0D VDDD VSS cicar_buf
* wire estimates, latch to buffer
CW1A D1A VSS 50f
CW0A D0A VSS 50f
CW1B D1B VSS 50f
CW0B D0B VSS 50f
CW1C D1C VSS 50f
CW0C D0C VSS 50f
CW1D D1D VSS 50f
CW0D D0D VSS 50f
.ends slice_fixture

* ---- slice with a ramped series source ---------------------------------
* As slice_fixture, with the series source following VRAMP against VSS, so
* that one run can sweep the input while the top plates are shorted. The
* VCVS works in this fixture but broke a whole-core testbench, so it is
* kept out of the core's decks.
.subckt slice_fixture_ramp LATCH ARMCAL ARMA PCHG PDMP CLRC CLR RSTI SAMPT BPP BPN
+ VBN VREFP VREFN VCM Q1A Q0A VDDA VDDD VSS VRAMP
XS INPS XN VBN LATCH ARMA VSS VSS VSS ARMCAL CLR CLRC PCHG PDMP RSTI VREFP VREFN VCM
+ D1A D0A D1B D0B D1C D0C D1D D0D VDDA VSS cicar_slice

* top-plate nodes
RBP BPP BPPI 50
RBN BPN BPNI 50
XCXP XP BPPI  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN XN BPNI  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XTSP XP VCM TOPG VSS cicar_topsw
XTSN XN VCM TOPG VSS cicar_topsw
XTD  SAMPT TOPG VCM VDDA VSS cicar_topdrv
* the other ten switches of the core and the route
CTG  TOPG VSS 120f
EOFF INPS XP VRAMP VSS 1

* latch buffers
XL1A D1A Q1A VDDD VSS cicar_buf
XL0A D0A Q0A VDDD VSS cicar_buf
XL1B D1B Q1B VDDD VSS cicar_buf
XL0B D0B Q0B VDDD VSS cicar_buf
XL1C D1C Q1C VDDD VSS cicar_buf
XL0C D0C Q0C VDDD VSS cicar_buf
XL1D D1D Q1D VDDD VSS cicar_buf
XL0D D0D Q0D VDDD VSS cicar_buf
* wire estimates, latch to buffer
CW1A D1A VSS 50f
CW0A D0A VSS 50f
CW1B D1B VSS 50f
CW0B D0B VSS 50f
CW1C D1C VSS 50f
CW0C D0C VSS 50f
CW1D D1D VSS 50f
CW0D D0D VSS 50f
.ends slice_fixture_ramp
