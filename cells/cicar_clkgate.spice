* ----------------------------------------------------------------------
* cicar_clkgate.spice    LATCH, ARM and SAMPLE formed from CLK
* ----------------------------------------------------------------------

.subckt cicar_clkgate CLK LEN SEL_A SEL_B SEL_C SEL_D SEL_CAL SP SQ
+ LATCH ARM_A ARM_B ARM_C ARM_D ARM_CAL SAMPLE VDDD VSSD

* ----------------------------------------------------------------------
* Gated clocks, output = CLK and enable
* ----------------------------------------------------------------------
* LATCH
Xna_l    nb_l    CLK     x_l     VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series, 1 um equivalent to drive the output inverter
Xnb_l    x_l     LEN     VSSD    VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ enable at the foot, settled before CLK rises
Xpa_l    nb_l    CLK     VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pulls the inverter input up at CLK fall, matched to the NMOS pair
Xpb_l    nb_l    LEN     VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ only turns the output off between enables
Xno_l    LATCH   nb_l    VSSD    VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives a core input buffer and 50 um of route
Xpo_l    LATCH   nb_l    VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice Xno for equal edges

* ARM_A
Xna_a    nb_a    CLK     x_a     VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xna_l
Xnb_a    x_a     SEL_A   VSSD    VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xnb_l
Xpa_a    nb_a    CLK     VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xpa_l
Xpb_a    nb_a    SEL_A   VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as Xpb_l
Xno_a    ARM_A   nb_a    VSSD    VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xno_l
Xpo_a    ARM_A   nb_a    VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as Xpo_l

* ARM_B
Xna_b    nb_b    CLK     x_b     VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xna_l
Xnb_b    x_b     SEL_B   VSSD    VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xnb_l
Xpa_b    nb_b    CLK     VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xpa_l
Xpb_b    nb_b    SEL_B   VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as Xpb_l
Xno_b    ARM_B   nb_b    VSSD    VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xno_l
Xpo_b    ARM_B   nb_b    VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as Xpo_l

* ARM_C
Xna_c    nb_c    CLK     x_c     VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xna_l
Xnb_c    x_c     SEL_C   VSSD    VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xnb_l
Xpa_c    nb_c    CLK     VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xpa_l
Xpb_c    nb_c    SEL_C   VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as Xpb_l
Xno_c    ARM_C   nb_c    VSSD    VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xno_l
Xpo_c    ARM_C   nb_c    VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as Xpo_l

* ARM_D
Xna_d    nb_d    CLK     x_d     VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xna_l
Xnb_d    x_d     SEL_D   VSSD    VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xnb_l
Xpa_d    nb_d    CLK     VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xpa_l
Xpb_d    nb_d    SEL_D   VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as Xpb_l
Xno_d    ARM_D   nb_d    VSSD    VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xno_l
Xpo_d    ARM_D   nb_d    VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as Xpo_l

* ARM_CAL
Xna_cal  nb_cal  CLK     x_cal   VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xna_l
Xnb_cal  x_cal   SEL_CAL VSSD    VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xnb_l
Xpa_cal  nb_cal  CLK     VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xpa_l
Xpb_cal  nb_cal  SEL_CAL VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as Xpb_l
Xno_cal  ARM_CAL nb_cal  VSSD    VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xno_l
Xpo_cal  ARM_CAL nb_cal  VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as Xpo_l

* ----------------------------------------------------------------------
* SAMPLE = (not CLK and SP) or (CLK and SQ) or (SP and SQ)
* ----------------------------------------------------------------------
* The SP.SQ term holds SAMPLE through R1, where the other two hand over.
Xnk      clkb    CLK     VSSD    VSSD  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one NAND input
Xpk      clkb    CLK     VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ CLKB rise starts the SAMPLE edge at F0

* n1 = not (clkb and SP)
Xn1a     n1      clkb    y1      VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series to pull one NAND3 input down fast
Xn1b     y1      SP      VSSD    VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as above
Xp1a     n1      clkb    VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pulls a NAND3 input up, as n2 does to end SAMPLE at F1
Xp1b     n1      SP      VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as above

* n2 = not (CLK and SQ)
Xn2a     n2      CLK     y2      VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xn1a
Xn2b     y2      SQ      VSSD    VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xn1b
Xp2a     n2      CLK     VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xp1a
Xp2b     n2      SQ      VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xp1b

* n3 = not (SP and SQ)
Xn3a     n3      SP      y3      VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xn1a
Xn3b     y3      SQ      VSSD    VSSD  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xn1b
Xp3a     n3      SP      VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xp1a
Xp3b     n3      SQ      VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as Xp1b

* SAMPLE = not (n1 and n2 and n3)
Xns1     SAMPLE  n2      z1      VSSD  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ three in series, 1.3 um equivalent; n2 at the top, it ends SAMPLE at F1
Xns2     z1      n1      z2      VSSD  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as Xns1
Xns3     z2      n3      VSSD    VSSD  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as Xns1
Xps1     SAMPLE  n1      VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ SAMPLE rise at F0 through a single device
Xps2     SAMPLE  n2      VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ SAMPLE rise from CLK and SQ
Xps3     SAMPLE  n3      VDDD    VDDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds SAMPLE through R1 only

.ends cicar_clkgate
