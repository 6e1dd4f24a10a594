* ----------------------------------------------------------------------
* cicar_bias.spice        constant-gm reference with start-up and enable
* ----------------------------------------------------------------------
.subckt cicar_bias BIAS_EN VBN VDDA VSSA

* ---- enable inverter --------------------------------------------------
XIP ENB BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, minimum
XIN ENB BIAS_EN VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, minimum

* ---- beta multiplier --------------------------------------------------
* Two units in parallel on one resistor of half the value: twice the
* current at the same density, so VBN charges the tails of the three
* preamplifiers as fast as one unit charged tails of half the area.
XM1A VBN VBN VSSA VSSA    sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA/um, the unit the preamp tails copy
XM1B VBN VBN VSSA VSSA    sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit
XM2A VBP VBN NS   VSSA    sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4 against M1
XM2B VBP VBN NS   VSSA    sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second unit
XM3A VBN VBP VDDA VDDA    sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT, a long std PMOS needs 1.2 V at ss
XM3B VBN VBP VDDA VDDA    sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit
XM4A VBP VBP VDDA VDDA    sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches M3
XM4B VBP VBP VDDA VDDA    sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit
XRB NS VSSA VSSA          sky130_fd_pr__res_high_po   w=0.69 l=10.22 $ half the unit's 21.6 um resistor, gm of M1 near 1/RB

* ---- power-down switches ----------------------------------------------
XPN VBN ENB VSSA VSSA     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds VBN at VSSA, tails off
XPP VBP BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the PMOS mirror off

* ---- start-up ---------------------------------------------------------
XS1 KICK ENB VDDA VDDA    sky130_fd_pr__pfet_01v8     w=0.42 l=16   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA while enabled
XS2 KICK VBN VSSA VSSA    sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers XS1 once VBN is up
XS3 KICK ENB VSSA VSSA    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start-up off while disabled
XS4 VBP KICK VBN VSSA     sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ injects into both diodes until VBN rises

.ends cicar_bias
