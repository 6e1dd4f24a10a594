* ----------------------------------------------------------------------
* cicar_preamp.spice      resistively loaded preamplifier with aux pair
* ----------------------------------------------------------------------
* The main pair is three fingers of the aux device and each aux half-tail
* is two bias units, so both pairs run near one current density and the
* integrator-to-input gain holds over corners. The main tail is one wide
* device: against the narrow bias unit it runs a little lighter at ss and
* heavier at ff, which offsets the packet's own drift across corners.
* The output must forget the top-plate swing of the sampling edge before
* R2, so the loads are low and the current high for a time constant near
* 0.35 ns at ss with the drawn wiring.
.subckt cicar_preamp INP INN OUTP OUTN AUXP AUXN VBN VDDA VSSA

* ---- loads ------------------------------------------------------------
XRP VDDA OUTP VSSA     sky130_fd_pr__res_high_po   w=0.69 l=12.43   $ 6.3 kohm, gain near 6
XRN VDDA OUTN VSSA     sky130_fd_pr__res_high_po   w=0.69 l=12.43   $ matches XRP

* ---- main pair --------------------------------------------------------
XM1A OUTN INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=6    l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.5 um2 a finger for a 3.6 mV offset sigma, short for a light top plate
XM1B OUTN INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=6    l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ second finger of XM1A
XM1C OUTN INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=6    l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ third finger of XM1A
XM2A OUTP INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=6    l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XM1A
XM2B OUTP INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=6    l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XM1A
XM2C OUTP INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=6    l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XM1A
XMT TAIL VBN VSSA VSSA  sky130_fd_pr__nfet_01v8_lvt w=24   l=1    ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about twelve bias units, 120 uA at tt

* ---- aux pair ---------------------------------------------------------
XA1 OUTN AUXP SA VSSA   sky130_fd_pr__nfet_01v8_lvt w=6    l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one main finger at a finger current
XA2 OUTP AUXN SB VSSA   sky130_fd_pr__nfet_01v8_lvt w=6    l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XA1
XRD SA SB VSSA          sky130_fd_pr__res_high_po   w=0.69 l=13.28 $ 6.7 kohm degeneration, 0.15 input per integrator volt
XTA1 SA VBN VSSA VSSA   sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit, a quarter of the aux tail
XTA2 SA VBN VSSA VSSA   sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit
XTB1 SB VBN VSSA VSSA   sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XTA1
XTB2 SB VBN VSSA VSSA   sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XTA1

.ends cicar_preamp
