* ----------------------------------------------------------------------
* cicar_cnet.spice         bridged capacitor network, both sides
* ----------------------------------------------------------------------

.subckt cicar_cnet VINP VINN VREFP VREFN VCM XP XN SAMPLE SAMPLEB TOPG
+ H_A1 HB_A1 L_A1 LB_A1 H_A2 HB_A2 L_A2 LB_A2 H_A3 HB_A3 L_A3 LB_A3
+ H_B1 HB_B1 L_B1 LB_B1 H_B2 HB_B2 L_B2 LB_B2 H_B3 HB_B3 L_B3 LB_B3
+ H_C1 HB_C1 L_C1 LB_C1 H_C2 HB_C2 L_C2 LB_C2 H_C3 HB_C3 L_C3 LB_C3
+ H_D1 HB_D1 L_D1 LB_D1 H_D2 HB_D2 L_D2 LB_D2 H_D3 HB_D3 L_D3 LB_D3
+ H_M HB_M L_M LB_M
+ VDDA VSSA

* Unit 2.6 x 2.6 um: Cu = 15.1 fF at tt (18.1 ss, 12.5 ff). Weights 64, 16, 4, 1 LSB
* for groups a, b (on X) and c, d (on Y); full scale 16 Cu, 256 LSB.
*
* Cp on Y at tt, 9.5 fF (AC run):
*   top-plate NMOS, off, junction and overlap                  3.5 fF
*   Y wire over 16 units with top-plate fringe                 6.0 fF
* Bridge Cb = (16 Cu + Cp)/15 = 16.77 fF. It is drawn 3.785 x 1.98 um so that its
* area and perimeter are both 1.109 times a unit's, which keeps Cb/Cu within 0.1
* percent over the cap corners (1.1083, 1.1078 and 1.1086 at tt, ss and ff). Its
* bottom plate is on X.
*
* X node at tt, before the preamp gate:
*   15 Cu direct 226.9, bridge in series with Y 15.7, switch 3.5, wire 12.0 = 258 fF
*   attenuation 242/258 = 0.94 (0.92 with a 6 fF preamp input)
*
* One cicar_capsw holds both sides of a capacitor position. Its gate lines H, HB,
* L and LB come from the cicar_capdrv of that position in the core.

* ----------------------------------------------------------------------
* Capacitors and switches
* ----------------------------------------------------------------------

* group a
xsa1  bpa1p bpa1n VINP VINN VREFP VREFN SAMPLE SAMPLEB H_A1 HB_A1 L_A1 LB_A1 VDDA VSSA cicar_capsw units=4
xca1p1 XP  bpa1p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca1p2 XP  bpa1p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca1p3 XP  bpa1p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca1p4 XP  bpa1p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca1n1 XN  bpa1n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca1n2 XN  bpa1n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca1n3 XN  bpa1n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca1n4 XN  bpa1n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xsa2  bpa2p bpa2n VINP VINN VREFP VREFN SAMPLE SAMPLEB H_A2 HB_A2 L_A2 LB_A2 VDDA VSSA cicar_capsw units=4
xca2p1 XP  bpa2p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca2p2 XP  bpa2p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca2p3 XP  bpa2p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca2p4 XP  bpa2p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca2n1 XN  bpa2n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca2n2 XN  bpa2n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca2n3 XN  bpa2n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca2n4 XN  bpa2n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xsa3  bpa3p bpa3n VINP VINN VREFP VREFN SAMPLE SAMPLEB H_A3 HB_A3 L_A3 LB_A3 VDDA VSSA cicar_capsw units=4
xca3p1 XP  bpa3p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca3p2 XP  bpa3p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca3p3 XP  bpa3p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca3p4 XP  bpa3p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca3n1 XN  bpa3n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca3n2 XN  bpa3n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca3n3 XN  bpa3n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xca3n4 XN  bpa3n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* group b
xsb1  bpb1p bpb1n VINP VINN VREFP VREFN SAMPLE SAMPLEB H_B1 HB_B1 L_B1 LB_B1 VDDA VSSA cicar_capsw units=1
xcb1p1 XP  bpb1p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcb1n1 XN  bpb1n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xsb2  bpb2p bpb2n VINP VINN VREFP VREFN SAMPLE SAMPLEB H_B2 HB_B2 L_B2 LB_B2 VDDA VSSA cicar_capsw units=1
xcb2p1 XP  bpb2p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcb2n1 XN  bpb2n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xsb3  bpb3p bpb3n VINP VINN VREFP VREFN SAMPLE SAMPLEB H_B3 HB_B3 L_B3 LB_B3 VDDA VSSA cicar_capsw units=1
xcb3p1 XP  bpb3p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcb3n1 XN  bpb3n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* group c
xsc1  bpc1p bpc1n VINP VINN VREFP VREFN SAMPLE SAMPLEB H_C1 HB_C1 L_C1 LB_C1 VDDA VSSA cicar_capsw units=4
xcc1p1 YP  bpc1p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc1p2 YP  bpc1p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc1p3 YP  bpc1p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc1p4 YP  bpc1p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc1n1 YN  bpc1n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc1n2 YN  bpc1n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc1n3 YN  bpc1n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc1n4 YN  bpc1n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xsc2  bpc2p bpc2n VINP VINN VREFP VREFN SAMPLE SAMPLEB H_C2 HB_C2 L_C2 LB_C2 VDDA VSSA cicar_capsw units=4
xcc2p1 YP  bpc2p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc2p2 YP  bpc2p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc2p3 YP  bpc2p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc2p4 YP  bpc2p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc2n1 YN  bpc2n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc2n2 YN  bpc2n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc2n3 YN  bpc2n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc2n4 YN  bpc2n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xsc3  bpc3p bpc3n VINP VINN VREFP VREFN SAMPLE SAMPLEB H_C3 HB_C3 L_C3 LB_C3 VDDA VSSA cicar_capsw units=4
xcc3p1 YP  bpc3p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc3p2 YP  bpc3p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc3p3 YP  bpc3p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc3p4 YP  bpc3p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc3n1 YN  bpc3n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc3n2 YN  bpc3n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc3n3 YN  bpc3n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcc3n4 YN  bpc3n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* group d
xsd1  bpd1p bpd1n VINP VINN VREFP VREFN SAMPLE SAMPLEB H_D1 HB_D1 L_D1 LB_D1 VDDA VSSA cicar_capsw units=1
xcd1p1 YP  bpd1p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcd1n1 YN  bpd1n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xsd2  bpd2p bpd2n VINP VINN VREFP VREFN SAMPLE SAMPLEB H_D2 HB_D2 L_D2 LB_D2 VDDA VSSA cicar_capsw units=1
xcd2p1 YP  bpd2p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcd2n1 YN  bpd2n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xsd3  bpd3p bpd3n VINP VINN VREFP VREFN SAMPLE SAMPLEB H_D3 HB_D3 L_D3 LB_D3 VDDA VSSA cicar_capsw units=1
xcd3p1 YP  bpd3p  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcd3n1 YN  bpd3n  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* dummy unit, parked low after sampling
xsm  bpmp bpmn VINP VINN VREFP VREFN SAMPLE SAMPLEB H_M HB_M L_M LB_M VDDA VSSA cicar_capsw units=1
xcmp1 YP  bpmp  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcmn1 YN  bpmn  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* ----------------------------------------------------------------------
* Bridges and top-plate switches
* ----------------------------------------------------------------------
* One switch per plate and no shorts across the pairs: at 0.31 kohm the
* NMOS resets a plate with tau 0.08 ns at ss, and less gate area on each
* plate means less charge injected when the switches open.
xbrp  YP  XP  sky130_fd_pr__cap_mim_m3_1 w=3.785 l=1.98
xbrn  YN  XN  sky130_fd_pr__cap_mim_m3_1 w=3.785 l=1.98
xtxp  XP  VCM TOPG VSSA cicar_topsw
xtyp  YP  VCM TOPG VSSA cicar_topsw
xtxn  XN  VCM TOPG VSSA cicar_topsw
xtyn  YN  VCM TOPG VSSA cicar_topsw

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
cwxp  XP  VSSA 12f
cwyp  YP  VSSA 6f
cwxn  XN  VSSA 12f
cwyn  YN  VSSA 6f
cwbpa1p bpa1p VSSA 2f
cwbpa1n bpa1n VSSA 2f
cwbpa2p bpa2p VSSA 2f
cwbpa2n bpa2n VSSA 2f
cwbpa3p bpa3p VSSA 2f
cwbpa3n bpa3n VSSA 2f
cwbpb1p bpb1p VSSA 1f
cwbpb1n bpb1n VSSA 1f
cwbpb2p bpb2p VSSA 1f
cwbpb2n bpb2n VSSA 1f
cwbpb3p bpb3p VSSA 1f
cwbpb3n bpb3n VSSA 1f
cwbpc1p bpc1p VSSA 2f
cwbpc1n bpc1n VSSA 2f
cwbpc2p bpc2p VSSA 2f
cwbpc2n bpc2n VSSA 2f
cwbpc3p bpc3p VSSA 2f
cwbpc3n bpc3n VSSA 2f
cwbpd1p bpd1p VSSA 1f
cwbpd1n bpd1n VSSA 1f
cwbpd2p bpd2p VSSA 1f
cwbpd2n bpd2n VSSA 1f
cwbpd3p bpd3p VSSA 1f
cwbpd3n bpd3n VSSA 1f
cwbpmp bpmp VSSA 1f
cwbpmn bpmn VSSA 1f
* each gate line runs between the two halves
cwh_a1 H_A1 VSSA 5f
cwhb_a1 HB_A1 VSSA 5f
cwl_a1 L_A1 VSSA 5f
cwlb_a1 LB_A1 VSSA 5f
cwh_a2 H_A2 VSSA 5f
cwhb_a2 HB_A2 VSSA 5f
cwl_a2 L_A2 VSSA 5f
cwlb_a2 LB_A2 VSSA 5f
cwh_a3 H_A3 VSSA 5f
cwhb_a3 HB_A3 VSSA 5f
cwl_a3 L_A3 VSSA 5f
cwlb_a3 LB_A3 VSSA 5f
cwh_b1 H_B1 VSSA 5f
cwhb_b1 HB_B1 VSSA 5f
cwl_b1 L_B1 VSSA 5f
cwlb_b1 LB_B1 VSSA 5f
cwh_b2 H_B2 VSSA 5f
cwhb_b2 HB_B2 VSSA 5f
cwl_b2 L_B2 VSSA 5f
cwlb_b2 LB_B2 VSSA 5f
cwh_b3 H_B3 VSSA 5f
cwhb_b3 HB_B3 VSSA 5f
cwl_b3 L_B3 VSSA 5f
cwlb_b3 LB_B3 VSSA 5f
cwh_c1 H_C1 VSSA 5f
cwhb_c1 HB_C1 VSSA 5f
cwl_c1 L_C1 VSSA 5f
cwlb_c1 LB_C1 VSSA 5f
cwh_c2 H_C2 VSSA 5f
cwhb_c2 HB_C2 VSSA 5f
cwl_c2 L_C2 VSSA 5f
cwlb_c2 LB_C2 VSSA 5f
cwh_c3 H_C3 VSSA 5f
cwhb_c3 HB_C3 VSSA 5f
cwl_c3 L_C3 VSSA 5f
cwlb_c3 LB_C3 VSSA 5f
cwh_d1 H_D1 VSSA 5f
cwhb_d1 HB_D1 VSSA 5f
cwl_d1 L_D1 VSSA 5f
cwlb_d1 LB_D1 VSSA 5f
cwh_d2 H_D2 VSSA 5f
cwhb_d2 HB_D2 VSSA 5f
cwl_d2 L_D2 VSSA 5f
cwlb_d2 LB_D2 VSSA 5f
cwh_d3 H_D3 VSSA 5f
cwhb_d3 HB_D3 VSSA 5f
cwl_d3 L_D3 VSSA 5f
cwlb_d3 LB_D3 VSSA 5f
cwh_m H_M VSSA 5f
cwhb_m HB_M VSSA 5f
cwl_m L_M VSSA 5f
cwlb_m LB_M VSSA 5f
cwsp  SAMPLE  VSSA 20f
cwsn  SAMPLEB VSSA 20f
cwtg  TOPG    VSSA 6f

.ends cicar_cnet
