* ----------------------------------------------------------------------
* cicar_calint.spice      passive switched-capacitor offset integrator
* ----------------------------------------------------------------------
* D1 (comparator read positive) charges the P packet to VREFN and the N
* packet to VREFP, so INTP falls, INTN rises and the aux pair pulls the
* preamp output back: the loop is negative feedback.
.subckt cicar_calint D1 D0 PCHG PDMP RST VREFP VREFN VCM INTP INTN VDDA VSSA

* ---- packet selection --------------------------------------------------
XG1P H1B PCHG VDDA VDDA   sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow rise, packet charge goes to VREFP
XG1Q H1B D1 VDDA VDDA     sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XG1P
XG1N H1B PCHG G1S VSSA    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND(PCHG, D1), minimum
XG1M G1S D1 VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND(PCHG, D1), minimum
XI1P H1 H1B VDDA VDDA     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter, minimum
XI1N H1 H1B VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow fall, packet charge goes to VREFN
XG0P H0B PCHG VDDA VDDA   sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XG1P
XG0Q H0B D0 VDDA VDDA     sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XG1P
XG0N H0B PCHG G0S VSSA    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND(PCHG, D0), minimum
XG0M G0S D0 VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND(PCHG, D0), minimum
XI0P H0 H0B VDDA VDDA     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter, minimum
XI0N H0 H0B VSSA VSSA     sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XI1N
XIDP PDMPB PDMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter, minimum
XIDN PDMPB PDMP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter, minimum
XIRP RSTB RST VDDA VDDA   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter, minimum
XIRN RSTB RST VSSA VSSA   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter, minimum

* ---- packet charge switches --------------------------------------------
* Kept short because their channel charge lands on the 20 fF packet. They
* never touch the integrator, so their leakage does not matter.
XPLP CSP H1 VREFN VSSA    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ P packet to VREFN on D1, 3 kohm at ss
XPHP CSP H0B VREFP VDDA   sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ P packet to VREFP on D0, settles in 2 ns at ss
XPLN CSN H0 VREFN VSSA    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ N packet to VREFN on D0
XPHN CSN H1B VREFP VDDA   sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ N packet to VREFP on D1

* ---- packet and integrator capacitors ----------------------------------
XCSP CSP VSSA             sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF packet
XCSN CSN VSSA             sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ matches XCSP
XCIP INTP VSSA            sky130_fd_pr__cap_mim_m3_1 w=21 l=28.915 m=6 $ 7.39 pF, 370 packets at tt, ratio sets the step
XCIN INTN VSSA            sky130_fd_pr__cap_mim_m3_1 w=21 l=28.915 m=6 $ matches XCIP

* ---- dump switches -----------------------------------------------------
* Mid-rail transmission gates are LVT: a standard-Vt pair at 0.9 V does not
* turn on at 1.62 V and -40 C. With the gate off and both ends near 0.9 V
* the channel leaks in the fA range, far below the junctions.
XDPN CSP PDMP INTP VSSA   sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ packet share settles well inside the dump at ss
XDPP CSP PDMPB INTP VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ packet share settles well inside the dump at ss
XDNN CSN PDMP INTN VSSA   sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ matches XDPN
XDNP CSN PDMPB INTN VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ matches XDPP

* ---- reset switches ----------------------------------------------------
XRPN INTP RST VCM VSSA    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ integrator reset tau under 0.2 us at ss
XRPP INTP RSTB VCM VDDA   sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ integrator reset tau under 0.2 us at ss
XRNN INTN RST VCM VSSA    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XRPN
XRNP INTN RSTB VCM VDDA   sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XRPP

.ends cicar_calint
