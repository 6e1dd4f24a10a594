* ----------------------------------------------------------------------
* cicar_core.spice         C-nets, slices, bias, done gates and drivers
* ----------------------------------------------------------------------

.subckt cicar_core VINP VINN VREFP VREFN VCM LATCH_I ARM_A_I ARM_B_I ARM_C_I ARM_D_I ARM_CAL_I
+ SAMPLE_I PD CLR CLRC PCHG PDMP RSTI CUR_A CUR_B CUR_C CUR_D PAST_A PAST_B PAST_C PAST_D BIAS_EN
+ Q_A1 Q_A2 Q_A3 Q_B1 Q_B2 Q_B3 Q_C1 Q_C2 Q_C3 Q_D1 Q_D2 Q_D3
+ VDDA VSSA

* ----------------------------------------------------------------------
* Supply branches
* ----------------------------------------------------------------------
* Every block reaches VDDA through a 10 mohm resistor named for it, so the
* testbenches read each block's current as @r...[i]. Nothing else may sit on
* VDDA. A 0 V source in each branch moved the operating point the converter
* starts from, and whole-converter runs then stalled in their first steps.
RCLOCK      VDDA  VDD_CLOCK       0.01
RSAMPLING   VDDA  VDD_SAMPLING    0.01
RDECOUPLING VDDA  VDD_DECOUPLING  0.01
RBIAS       VDDA  VDD_BIAS        0.01
RSLICES     VDDA  VDD_SLICES      0.01
RDONE       VDDA  VDD_DONE        0.01
RDRIVERS    VDDA  VDD_DRIVERS     0.01
RCNETS      VDDA  VDD_CNETS       0.01

* ----------------------------------------------------------------------
* Clock drivers
* ----------------------------------------------------------------------
* LATCH clocks three comparators (about 60 fF with wire), each ARM five latch
* inputs across three slices.
XDLATCH LATCH_I   LATCH   VDD_CLOCK VSSA cicar_buf wn=4 wp=8
XDARMA  ARM_A_I   ARM_A   VDD_CLOCK VSSA cicar_buf wn=1 wp=2
XDARMB  ARM_B_I   ARM_B   VDD_CLOCK VSSA cicar_buf wn=1 wp=2
XDARMC  ARM_C_I   ARM_C   VDD_CLOCK VSSA cicar_buf wn=1 wp=2
XDARMD  ARM_D_I   ARM_D   VDD_CLOCK VSSA cicar_buf wn=1 wp=2
XDARMK  ARM_CAL_I ARM_CAL VDD_CLOCK VSSA cicar_buf wn=1 wp=2

* ----------------------------------------------------------------------
* Sampling drivers
* ----------------------------------------------------------------------
* The top plates open first at the sampling instant. TOPG falls below VCM
* about 0.3 ns after SAMPT at ss, and the bottom-plate SAMPLE falls after
* nine more small stages. At F0 the delay only costs top-plate reset time, so
* XDS10 lets SAMPLE rise two stages after SAMPLE_I. PD holds the top plates
* on VCM while powered down.
XDTNOR  SAMPLE_I PD   VSSA VSSA VDD_SAMPLING VDD_SAMPLING SAMPTN sky130_fd_sc_hd__nor2_4
XDTOP   SAMPTN   SAMPT   VDD_SAMPLING VSSA cicar_inv wn=4  wp=8
XDTOPG  SAMPT    TOPG    VCM VDD_SAMPLING VSSA cicar_topdrv
XDS1    SAMPLE_I SMP1    VDD_SAMPLING VSSA cicar_inv wn=1  wp=2
XDS2    SMP1     SMP2    VDD_SAMPLING VSSA cicar_inv wn=1  wp=2
XDS3    SMP2     SMP3    VDD_SAMPLING VSSA cicar_inv wn=1  wp=2
XDS4    SMP3     SMP4    VDD_SAMPLING VSSA cicar_inv wn=1  wp=2
XDS5    SMP4     SMP5    VDD_SAMPLING VSSA cicar_inv wn=1  wp=2
XDS6    SMP5     SMP6    VDD_SAMPLING VSSA cicar_inv wn=1  wp=2
XDS7    SMP6     SMP7    VDD_SAMPLING VSSA cicar_inv wn=1  wp=2
XDS8    SMP7     SMP8    VDD_SAMPLING VSSA cicar_inv wn=1  wp=2
XDS9    SMP8     SMP9    VDD_SAMPLING VSSA cicar_inv wn=1  wp=2
XDS10   SMP9 SMP1 VSSA VSSA VDD_SAMPLING VDD_SAMPLING SMP10 sky130_fd_sc_hd__nand2_1

* The switch cells are sized by their capacitors, so SAMPLE carries 233 um
* of input NMOS and 21 driver inputs, and SAMPLEB 465 um of input PMOS at
* L = 0.35, each with about 210 fF of wire. The last stages follow that
* load. XDS11 is wider than its load needs because it slows the NAND, which
* holds SAMPLE's F1 fall 0.71 ns after SAMPLE_I at tt and 1.00 ns at ss,
* 0.32 and 0.44 ns after TOPG passes VCM. A narrower XDS11 moves SAMPLE
* earlier and eats into that order.
XDS11   SMP10    SMP11   VDD_SAMPLING VSSA cicar_inv wn=7  wp=14 $ loads SMP10 to set the F1 delay
XDSMP   SMP11    SAMPLE  VDD_SAMPLING VSSA cicar_inv wn=12 wp=24 $ SAMPLE falls in 0.18 ns at tt, 0.19 ns at ss
XDS12   SMP11    SMP12   VDD_SAMPLING VSSA cicar_inv wn=4  wp=8  $ fanout 5 into XDSMPB
XDSMPB  SMP12    SAMPLEB VDD_SAMPLING VSSA cicar_inv wn=20 wp=40 $ SAMPLEB rises in 0.26 ns at tt, 0.41 ns at ss

* ----------------------------------------------------------------------
* Reference and common-mode decoupling
* ----------------------------------------------------------------------
* About 21 pF each on VREFP and VREFN against 10 ohm sources. L = 2 um keeps the
* channel resistance under an ohm over 120 fingers. VREFN uses a PMOS with its
* channel at VDDA because an NMOS gate at 0.5 V is not inverted at ss.
XCREFP VSSA VREFP VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=2 m=120 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 21 pF gate oxide
XCREFN VDD_DECOUPLING VREFN VDD_DECOUPLING VDD_DECOUPLING sky130_fd_pr__pfet_01v8 w=10 l=2 m=120 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 21 pF gate oxide
* VCM at 0.9 V inverts neither device type at ss, so it is decoupled with MIM
XCVCM  VCM VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5 $ about 10 pF

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
XBIAS BIAS_EN VBN VDD_BIAS VSSA cicar_bias

* ----------------------------------------------------------------------
* Quantizer slices
* ----------------------------------------------------------------------
* Slice k compares C-net k. XN goes to INP, so a high OUTP means the input is
* above the threshold and D1 keeps its capacitor high. D1 of every step latch
* goes to control as Q.
XSLICE1 XN1 XP1 VBN LATCH ARM_A ARM_B ARM_C ARM_D ARM_CAL CLR CLRC PCHG PDMP RSTI
+ VREFP VREFN VCM Q_A1 D0_A1 Q_B1 D0_B1 Q_C1 D0_C1 Q_D1 D0_D1 VDD_SLICES VSSA cicar_slice
XSLICE2 XN2 XP2 VBN LATCH ARM_A ARM_B ARM_C ARM_D ARM_CAL CLR CLRC PCHG PDMP RSTI
+ VREFP VREFN VCM Q_A2 D0_A2 Q_B2 D0_B2 Q_C2 D0_C2 Q_D2 D0_D2 VDD_SLICES VSSA cicar_slice
XSLICE3 XN3 XP3 VBN LATCH ARM_A ARM_B ARM_C ARM_D ARM_CAL CLR CLRC PCHG PDMP RSTI
+ VREFP VREFN VCM Q_A3 D0_A3 Q_B3 D0_B3 Q_C3 D0_C3 Q_D3 D0_D3 VDD_SLICES VSSA cicar_slice

* ----------------------------------------------------------------------
* Done gates
* ----------------------------------------------------------------------
* Group a needs no done gate. Its cell sees every decided input high.
XDONE_A VDD_DONE VSSA VDD_DONE VSSA VDD_DONE VSSA VDD_DONE CUR_A PAST_A PRE_A VDD_DONE VSSA cicar_done
XDONE_B Q_A1 D0_A1 Q_A2 D0_A2 Q_A3 D0_A3 PAST_A CUR_B PAST_B PRE_B VDD_DONE VSSA cicar_done
XDONE_C Q_B1 D0_B1 Q_B2 D0_B2 Q_B3 D0_B3 PAST_B CUR_C PAST_C PRE_C VDD_DONE VSSA cicar_done
XDONE_D Q_C1 D0_C1 Q_C2 D0_C2 Q_C3 D0_C3 PAST_C CUR_D PAST_D PRE_D VDD_DONE VSSA cicar_done

* ----------------------------------------------------------------------
* Capacitor drivers
* ----------------------------------------------------------------------
* Position k of group g is preset in C-nets k to 3 only, so it has one driver
* for the C-nets with the preset (P lines) and one for those without (N lines),
* which follows the decision alone. drive follows the number of C-nets on the
* lines.
* group a
XDRV_A1P Q_A1 D0_A1 PRE_A SAMPLE H_A1P HB_A1P L_A1P LB_A1P VDD_DRIVERS VSSA cicar_capdrv drive=1
XDRV_A2P Q_A2 D0_A2 PRE_A SAMPLE H_A2P HB_A2P L_A2P LB_A2P VDD_DRIVERS VSSA cicar_capdrv drive=0.7
XDRV_A2N Q_A2 SAMPLE H_A2N HB_A2N L_A2N LB_A2N VDD_DRIVERS VSSA cicar_capdrv_direct drive=0.4
XDRV_A3P Q_A3 D0_A3 PRE_A SAMPLE H_A3P HB_A3P L_A3P LB_A3P VDD_DRIVERS VSSA cicar_capdrv drive=0.4
XDRV_A3N Q_A3 SAMPLE H_A3N HB_A3N L_A3N LB_A3N VDD_DRIVERS VSSA cicar_capdrv_direct drive=0.7
* group b
XDRV_B1P Q_B1 D0_B1 PRE_B SAMPLE H_B1P HB_B1P L_B1P LB_B1P VDD_DRIVERS VSSA cicar_capdrv drive=1
XDRV_B2P Q_B2 D0_B2 PRE_B SAMPLE H_B2P HB_B2P L_B2P LB_B2P VDD_DRIVERS VSSA cicar_capdrv drive=0.7
XDRV_B2N Q_B2 SAMPLE H_B2N HB_B2N L_B2N LB_B2N VDD_DRIVERS VSSA cicar_capdrv_direct drive=0.4
XDRV_B3P Q_B3 D0_B3 PRE_B SAMPLE H_B3P HB_B3P L_B3P LB_B3P VDD_DRIVERS VSSA cicar_capdrv drive=0.4
XDRV_B3N Q_B3 SAMPLE H_B3N HB_B3N L_B3N LB_B3N VDD_DRIVERS VSSA cicar_capdrv_direct drive=0.7
* group c
XDRV_C1P Q_C1 D0_C1 PRE_C SAMPLE H_C1P HB_C1P L_C1P LB_C1P VDD_DRIVERS VSSA cicar_capdrv drive=1
XDRV_C2P Q_C2 D0_C2 PRE_C SAMPLE H_C2P HB_C2P L_C2P LB_C2P VDD_DRIVERS VSSA cicar_capdrv drive=0.7
XDRV_C2N Q_C2 SAMPLE H_C2N HB_C2N L_C2N LB_C2N VDD_DRIVERS VSSA cicar_capdrv_direct drive=0.4
XDRV_C3P Q_C3 D0_C3 PRE_C SAMPLE H_C3P HB_C3P L_C3P LB_C3P VDD_DRIVERS VSSA cicar_capdrv drive=0.4
XDRV_C3N Q_C3 SAMPLE H_C3N HB_C3N L_C3N LB_C3N VDD_DRIVERS VSSA cicar_capdrv_direct drive=0.7
* group d
XDRV_D1P Q_D1 D0_D1 PRE_D SAMPLE H_D1P HB_D1P L_D1P LB_D1P VDD_DRIVERS VSSA cicar_capdrv drive=1
XDRV_D2P Q_D2 D0_D2 PRE_D SAMPLE H_D2P HB_D2P L_D2P LB_D2P VDD_DRIVERS VSSA cicar_capdrv drive=0.7
XDRV_D2N Q_D2 SAMPLE H_D2N HB_D2N L_D2N LB_D2N VDD_DRIVERS VSSA cicar_capdrv_direct drive=0.4
XDRV_D3P Q_D3 D0_D3 PRE_D SAMPLE H_D3P HB_D3P L_D3P LB_D3P VDD_DRIVERS VSSA cicar_capdrv drive=0.4
XDRV_D3N Q_D3 SAMPLE H_D3N HB_D3N L_D3N LB_D3N VDD_DRIVERS VSSA cicar_capdrv_direct drive=0.7
* dummy units, always low after sampling, so only their low lines are driven
XDRV_M SAMPLE L_M LB_M VDD_DRIVERS VSSA cicar_capdrv_dummy drive=1

* ----------------------------------------------------------------------
* Capacitor networks
* ----------------------------------------------------------------------
* C-net j takes the P lines of positions k <= j.
XCNET1 VINP VINN VREFP VREFN VCM XP1 XN1 SAMPLE SAMPLEB TOPG
+ H_A1P HB_A1P L_A1P LB_A1P H_A2N HB_A2N L_A2N LB_A2N H_A3N HB_A3N L_A3N LB_A3N
+ H_B1P HB_B1P L_B1P LB_B1P H_B2N HB_B2N L_B2N LB_B2N H_B3N HB_B3N L_B3N LB_B3N
+ H_C1P HB_C1P L_C1P LB_C1P H_C2N HB_C2N L_C2N LB_C2N H_C3N HB_C3N L_C3N LB_C3N
+ H_D1P HB_D1P L_D1P LB_D1P H_D2N HB_D2N L_D2N LB_D2N H_D3N HB_D3N L_D3N LB_D3N
+ VSSA VDD_CNETS L_M LB_M
+ VDD_CNETS VSSA cicar_cnet
XCNET2 VINP VINN VREFP VREFN VCM XP2 XN2 SAMPLE SAMPLEB TOPG
+ H_A1P HB_A1P L_A1P LB_A1P H_A2P HB_A2P L_A2P LB_A2P H_A3N HB_A3N L_A3N LB_A3N
+ H_B1P HB_B1P L_B1P LB_B1P H_B2P HB_B2P L_B2P LB_B2P H_B3N HB_B3N L_B3N LB_B3N
+ H_C1P HB_C1P L_C1P LB_C1P H_C2P HB_C2P L_C2P LB_C2P H_C3N HB_C3N L_C3N LB_C3N
+ H_D1P HB_D1P L_D1P LB_D1P H_D2P HB_D2P L_D2P LB_D2P H_D3N HB_D3N L_D3N LB_D3N
+ VSSA VDD_CNETS L_M LB_M
+ VDD_CNETS VSSA cicar_cnet
XCNET3 VINP VINN VREFP VREFN VCM XP3 XN3 SAMPLE SAMPLEB TOPG
+ H_A1P HB_A1P L_A1P LB_A1P H_A2P HB_A2P L_A2P LB_A2P H_A3P HB_A3P L_A3P LB_A3P
+ H_B1P HB_B1P L_B1P LB_B1P H_B2P HB_B2P L_B2P LB_B2P H_B3P HB_B3P L_B3P LB_B3P
+ H_C1P HB_C1P L_C1P LB_C1P H_C2P HB_C2P L_C2P LB_C2P H_C3P HB_C3P L_C3P LB_C3P
+ H_D1P HB_D1P L_D1P LB_D1P H_D2P HB_D2P L_D2P LB_D2P H_D3P HB_D3P L_D3P LB_D3P
+ VSSA VDD_CNETS L_M LB_M
+ VDD_CNETS VSSA cicar_cnet

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
* SAMPLE and SAMPLEB run past 39 switch cells and 21 drivers, TOPG past 12
* top-plate switches. Driver lines cross the C-nets they serve.
CWSMP  SAMPLE  VSSA 150f
CWSMPB SAMPLEB VSSA 150f
CWTOPG TOPG    VSSA 60f
CWLAT  LATCH   VSSA 40f
CWH_A1P H_A1P VSSA 30f
CWHB_A1P HB_A1P VSSA 30f
CWL_A1P L_A1P VSSA 30f
CWLB_A1P LB_A1P VSSA 30f
CWH_A2P H_A2P VSSA 20f
CWHB_A2P HB_A2P VSSA 20f
CWL_A2P L_A2P VSSA 20f
CWLB_A2P LB_A2P VSSA 20f
CWH_A2N H_A2N VSSA 10f
CWHB_A2N HB_A2N VSSA 10f
CWL_A2N L_A2N VSSA 10f
CWLB_A2N LB_A2N VSSA 10f
CWH_A3P H_A3P VSSA 10f
CWHB_A3P HB_A3P VSSA 10f
CWL_A3P L_A3P VSSA 10f
CWLB_A3P LB_A3P VSSA 10f
CWH_A3N H_A3N VSSA 20f
CWHB_A3N HB_A3N VSSA 20f
CWL_A3N L_A3N VSSA 20f
CWLB_A3N LB_A3N VSSA 20f
CWH_B1P H_B1P VSSA 30f
CWHB_B1P HB_B1P VSSA 30f
CWL_B1P L_B1P VSSA 30f
CWLB_B1P LB_B1P VSSA 30f
CWH_B2P H_B2P VSSA 20f
CWHB_B2P HB_B2P VSSA 20f
CWL_B2P L_B2P VSSA 20f
CWLB_B2P LB_B2P VSSA 20f
CWH_B2N H_B2N VSSA 10f
CWHB_B2N HB_B2N VSSA 10f
CWL_B2N L_B2N VSSA 10f
CWLB_B2N LB_B2N VSSA 10f
CWH_B3P H_B3P VSSA 10f
CWHB_B3P HB_B3P VSSA 10f
CWL_B3P L_B3P VSSA 10f
CWLB_B3P LB_B3P VSSA 10f
CWH_B3N H_B3N VSSA 20f
CWHB_B3N HB_B3N VSSA 20f
CWL_B3N L_B3N VSSA 20f
CWLB_B3N LB_B3N VSSA 20f
CWH_C1P H_C1P VSSA 30f
CWHB_C1P HB_C1P VSSA 30f
CWL_C1P L_C1P VSSA 30f
CWLB_C1P LB_C1P VSSA 30f
CWH_C2P H_C2P VSSA 20f
CWHB_C2P HB_C2P VSSA 20f
CWL_C2P L_C2P VSSA 20f
CWLB_C2P LB_C2P VSSA 20f
CWH_C2N H_C2N VSSA 10f
CWHB_C2N HB_C2N VSSA 10f
CWL_C2N L_C2N VSSA 10f
CWLB_C2N LB_C2N VSSA 10f
CWH_C3P H_C3P VSSA 10f
CWHB_C3P HB_C3P VSSA 10f
CWL_C3P L_C3P VSSA 10f
CWLB_C3P LB_C3P VSSA 10f
CWH_C3N H_C3N VSSA 20f
CWHB_C3N HB_C3N VSSA 20f
CWL_C3N L_C3N VSSA 20f
CWLB_C3N LB_C3N VSSA 20f
CWH_D1P H_D1P VSSA 30f
CWHB_D1P HB_D1P VSSA 30f
CWL_D1P L_D1P VSSA 30f
CWLB_D1P LB_D1P VSSA 30f
CWH_D2P H_D2P VSSA 20f
CWHB_D2P HB_D2P VSSA 20f
CWL_D2P L_D2P VSSA 20f
CWLB_D2P LB_D2P VSSA 20f
CWH_D2N H_D2N VSSA 10f
CWHB_D2N HB_D2N VSSA 10f
CWL_D2N L_D2N VSSA 10f
CWLB_D2N LB_D2N VSSA 10f
CWH_D3P H_D3P VSSA 10f
CWHB_D3P HB_D3P VSSA 10f
CWL_D3P L_D3P VSSA 10f
CWLB_D3P LB_D3P VSSA 10f
CWH_D3N H_D3N VSSA 20f
CWHB_D3N HB_D3N VSSA 20f
CWL_D3N L_D3N VSSA 20f
CWLB_D3N LB_D3N VSSA 20f
CWL_M L_M VSSA 30f
CWLB_M LB_M VSSA 30f

.ends cicar_core
