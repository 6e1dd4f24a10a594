* ----------------------------------------------------------------------
* cicar_latch.spice       NAND slave latch with arm, clear and lockout
* ----------------------------------------------------------------------
* Both the set and the hold path of an output pass through the other
* side's lockout device, so a set side is released as soon as the other
* side sets. D1 = D0 = 1 then pulls both internal nodes high, which makes
* it unstable, and two set inputs high together resolve like a
* cross-coupled pair to one side. CP and CN drive the bottom NMOS of the
* set stacks, so the comparator sees the same load whatever the state.
.subckt cicar_latch CP CN ARM CLR D1 D0 VDDA VSSA

* ---- clear inverter ----------------------------------------------------
XCP CLRB CLR VDDA VDDA    sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives four hold gates, long for leakage
XCN CLRB CLR VSSA VSSA    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* ---- D1 side -----------------------------------------------------------
XS1A S1A CP VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ set stack of three, doubled width
XS1B M1 ARM S1A VSSA      sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ set stack of three, doubled width
XH1A H1A D1 VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold, minimum
XH1B M1 CLRB H1A VSSA     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold, minimum
XL1  Q1B Q0B M1 VSSA      sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lockout shared by set and hold, D0 set releases D1
XU1A U1 CP VDDA VDDA      sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up, only restores a cleared state
XU1B U1 ARM VDDA VDDA     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up, minimum
XU1D Q1B D1 U1 VDDA       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, doubled width
XU1E Q1B CLRB U1 VDDA     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clears D1 through the series pair
XU1C Q1B Q0B VDDA VDDA    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ D0 set clears D1 directly, beats the hold
XO1P D1 Q1B VDDA VDDA     sky130_fd_pr__pfet_01v8 w=1.8  l=0.25 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ drives the latch buffer, long for leakage
XO1N D1 Q1B VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ drives the latch buffer

* ---- D0 side -----------------------------------------------------------
XS0A S0A CN VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XS1A
XS0B M0 ARM S0A VSSA      sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XS1B
XH0A H0A D0 VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XH1A
XH0B M0 CLRB H0A VSSA     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XH1B
XL0  Q0B Q1B M0 VSSA      sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XL1
XU0A U0 CN VDDA VDDA      sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XU1A
XU0B U0 ARM VDDA VDDA     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XU1B
XU0D Q0B D0 U0 VDDA       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XU1D
XU0E Q0B CLRB U0 VDDA     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XU1E
XU0C Q0B Q1B VDDA VDDA    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XU1C
XO0P D0 Q0B VDDA VDDA     sky130_fd_pr__pfet_01v8 w=1.8  l=0.25 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ matches XO1P
XO0N D0 Q0B VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ matches XO1N

.ends cicar_latch
