* ----------------------------------------------------------------------
* cicar_latch.spice       NAND slave latch with arm, clear and lockout
* ----------------------------------------------------------------------
* Each output has its own hold loop, so the cleared state (D1 = D0 = 0) is
* static. CP and CN drive the bottom NMOS of the set stacks, whose source
* is VSSA, so the comparator sees the same load whatever the stored state.
.subckt cicar_latch CP CN ARM CLR D1 D0 VDDA VSSA

* ---- clear inverter ----------------------------------------------------
XCP CLRB CLR VDDA VDDA    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives four hold gates
XCN CLRB CLR VSSA VSSA    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* ---- D1 side -----------------------------------------------------------
XS1A S1A CP VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ set stack of three, doubled width
XS1B S1B ARM S1A VSSA     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ set stack of three, doubled width
XS1C Q1B Q0B S1B VSSA     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lockout, D0 already set blocks D1
XH1A H1A D1 VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold, minimum
XH1B Q1B CLRB H1A VSSA    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold, minimum
XU1A U1 CP VDDA VDDA      sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up, only restores a cleared state
XU1B U1 ARM VDDA VDDA     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up, minimum
XU1C U1 Q0B VDDA VDDA     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up, minimum
XU1D Q1B D1 U1 VDDA       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, doubled width
XU1E Q1B CLRB U1 VDDA     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clears D1 through the series pair
XO1P D1 Q1B VDDA VDDA     sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the latch buffer
XO1N D1 Q1B VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ drives the latch buffer

* ---- D0 side -----------------------------------------------------------
XS0A S0A CN VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XS1A
XS0B S0B ARM S0A VSSA     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XS1B
XS0C Q0B Q1B S0B VSSA     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lockout, D1 already set blocks D0
XH0A H0A D0 VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XH1A
XH0B Q0B CLRB H0A VSSA    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XH1B
XU0A U0 CN VDDA VDDA      sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XU1A
XU0B U0 ARM VDDA VDDA     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XU1B
XU0C U0 Q1B VDDA VDDA     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XU1C
XU0D Q0B D0 U0 VDDA       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XU1D
XU0E Q0B CLRB U0 VDDA     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XU1E
XO0P D0 Q0B VDDA VDDA     sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ matches XO1P
XO0N D0 Q0B VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ matches XO1N

.ends cicar_latch
