* ----------------------------------------------------------------------
* cicar_preamp.spice      resistively loaded preamplifier with aux pair
* ----------------------------------------------------------------------
* The main pair is three fingers of the aux device and each aux half-tail
* is one bias unit, so both pairs run near one current density and the
* integrator-to-input gain holds over corners. The main tail is one wide
* device: against the narrow bias unit it runs a little lighter at ss and
* heavier at ff, which offsets the packet's own drift so that the step per
* decision stays within 0.35 to 0.4 mV.
.subckt cicar_preamp INP INN OUTP OUTN AUXP AUXN VBN VDDA VSSA

* ---- loads ------------------------------------------------------------
XRP VDDA OUTP VSSA     sky130_fd_pr__res_high_po   w=0.69 l=26   $ 12.5 kohm, gain 5.7 with tau near 0.15 ns
XRN VDDA OUTN VSSA     sky130_fd_pr__res_high_po   w=0.69 l=26   $ matches XRP

* ---- main pair --------------------------------------------------------
XM1A OUTN INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 um2 a finger for a 3.5 mV offset sigma
XM1B OUTN INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second finger of XM1A
XM1C OUTN INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58 $ third finger of XM1A
XM2A OUTP INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XM1A
XM2B OUTP INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XM1A
XM2C OUTP INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XM1A
XMT TAIL VBN VSSA VSSA  sky130_fd_pr__nfet_01v8_lvt w=12   l=1    ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about six bias units, 60 uA at tt

* ---- aux pair ---------------------------------------------------------
XA1 OUTN AUXP SA VSSA   sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one main finger at a finger current
XA2 OUTP AUXN SB VSSA   sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XA1
XRD SA SB VSSA          sky130_fd_pr__res_high_po   w=0.69 l=27.7 $ 13.3 kohm degeneration, 0.15 input per integrator volt
XTA SA VBN VSSA VSSA    sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit, half of the aux tail
XTB SB VBN VSSA VSSA    sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XTA

.ends cicar_preamp
