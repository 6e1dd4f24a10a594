* ----------------------------------------------------------------------
* cicar_comp.spice        StrongARM comparator, fully precharged
* ----------------------------------------------------------------------
.subckt cicar_comp INP INN CLK OUTP OUTN VDDA VSSA

* ---- input pair and clocked tail ---------------------------------------
XMT TAIL CLK VSSA VSSA    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges the pair quickly at LATCH
XI1 DP INP TAIL VSSA      sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 fF gate, a light preamp load
XI2 DN INN TAIL VSSA      sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XI1

* ---- regenerative pair -------------------------------------------------
XN1 XP XN DP VSSA         sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the input width, keeps regeneration fast
XN2 XN XP DN VSSA         sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XN1
XP1 XP XN VDDA VDDA       sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the losing side back high
XP2 XN XP VDDA VDDA       sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XP1

* ---- precharge ---------------------------------------------------------
* The tail is precharged too, so no node carries the last decision into the next one.
XR1 XP CLK VDDA VDDA      sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, resets within the 4 ns low half
XR2 XN CLK VDDA VDDA      sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XR1
XR3 DP CLK VDDA VDDA      sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XR1
XR4 DN CLK VDDA VDDA      sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XR1
XR5 TAIL CLK VDDA VDDA    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XR1

* ---- output inverters --------------------------------------------------
XOP OUTP XP VDDA VDDA     sky130_fd_pr__pfet_01v8 w=1.8  l=0.25 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ drives five latches, 0.25 um long against 57 nA/um off at ff
XON OUTP XP VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ holds OUTP low in precharge
XOQ OUTN XN VDDA VDDA     sky130_fd_pr__pfet_01v8 w=1.8  l=0.25 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ matches XOP
XOR OUTN XN VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ matches XON

.ends cicar_comp
