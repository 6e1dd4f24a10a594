* ----------------------------------------------------------------------
* cicar_capdrv.spice       reference-switch driver of one capacitor column
* ----------------------------------------------------------------------

* The gates of one capacitor position in up to three C-nets are driven here,
* once for every C-net that shares the same preset. drive scales the output
* inverters for the number of switch cells on the line. A PMOS that is off
* while powered down (latches clear, PRE and SAMPLE low) is high-Vt and 30
* percent wider, because an off standard PMOS at L = 0.15 leaks about
* 45 nA/um at ff and 85 C, against 0.1 nA/um for the high-Vt device.
.subckt cicar_capdrv D1 D0 PRE SAMPLE H HB L LB VDDA VSSA drive=1
.param wn={max(2*drive,0.42)} wp={max(4*drive,0.42)}

* ----------------------------------------------------------------------
* Selection
* ----------------------------------------------------------------------
* high = D1 or (PRE and not D0). D1 and D0 never rise together.
xd0n   D0B    D0      VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
xd0p   D0B    D0      VDDA   VDDA  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ balanced with xd0n
xgn1   GB     D1      VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ AOI21, single device of the pull-down
xgn2   GB     PRE     gn     VSSA  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ AOI21, two in series
xgn3   gn     D0B     VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ AOI21, two in series
xgp1   gp     D1      VDDA   VDDA  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ AOI21, series PMOS
xgp2   GB     PRE     gp     VDDA  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ AOI21, parallel pair under xgp1
xgp3   GB     D0B     gp     VDDA  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ AOI21, parallel pair under xgp1
xgin   G      GB      VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
xgip   G      GB      VDDA   VDDA  sky130_fd_pr__pfet_01v8_hvt     w=1.2  l=0.15  ad=0.348 as=0.348 pd=2.98   ps=2.98   $ balanced with xgin

* ----------------------------------------------------------------------
* Break-before-make
* ----------------------------------------------------------------------
* Each enable waits for the NMOS gate of the other side, which is the last
* signal to fall when that side turns off.
xhn1   HI     SAMPLE  VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ NOR3, parallel pull-down
xhn2   HI     GB      VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ NOR3, parallel pull-down
xhn3   HI     L       VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ NOR3, parallel pull-down
xhp1   hp1    SAMPLE  VDDA   VDDA  sky130_fd_pr__pfet_01v8     w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NOR3, three in series
xhp2   hp2    GB      hp1    VDDA  sky130_fd_pr__pfet_01v8_hvt     w=2.6     l=0.15  ad=0.754   as=0.754   pd=5.78   ps=5.78   $ NOR3, three in series
xhp3   HI     L       hp2    VDDA  sky130_fd_pr__pfet_01v8_hvt     w=2.6     l=0.15  ad=0.754   as=0.754   pd=5.78   ps=5.78   $ NOR3, feedback nearest the output
xln1   LI     SAMPLE  VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ NOR3, parallel pull-down
xln2   LI     G       VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ NOR3, parallel pull-down
xln3   LI     H       VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ NOR3, parallel pull-down
xlp1   lp1    SAMPLE  VDDA   VDDA  sky130_fd_pr__pfet_01v8     w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NOR3, three in series
xlp2   lp2    G       lp1    VDDA  sky130_fd_pr__pfet_01v8     w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NOR3, three in series
xlp3   LI     H       lp2    VDDA  sky130_fd_pr__pfet_01v8     w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NOR3, feedback nearest the output

* ----------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------
* The PMOS gate line is driven first and the NMOS gate line last.
xhbn   HB     HI      VSSA   VSSA  sky130_fd_pr__nfet_01v8  w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ three 10 um PMOS gates, about 45 fF
xhbp   HB     HI      VDDA   VDDA  sky130_fd_pr__pfet_01v8  w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ and 30 fF of wire, 120 ps at tt
xhhn   H      HB      VSSA   VSSA  sky130_fd_pr__nfet_01v8  w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ up to three 3 um NMOS and the feedback
xhhp   H      HB      VDDA   VDDA  sky130_fd_pr__pfet_01v8_hvt  w={1.3*wp} l=0.15 ad={1.3*wp*0.29} as={1.3*wp*0.29} pd={2*(1.3*wp+0.29)} ps={2*(1.3*wp+0.29)} $ balanced with xhhn
xlbn   LB     LI      VSSA   VSSA  sky130_fd_pr__nfet_01v8  w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ mirror of xhbn
xlbp   LB     LI      VDDA   VDDA  sky130_fd_pr__pfet_01v8_hvt  w={1.3*wp} l=0.15 ad={1.3*wp*0.29} as={1.3*wp*0.29} pd={2*(1.3*wp+0.29)} ps={2*(1.3*wp+0.29)} $ mirror of xhbp
xlln   L      LB      VSSA   VSSA  sky130_fd_pr__nfet_01v8  w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ mirror of xhhn
xllp   L      LB      VDDA   VDDA  sky130_fd_pr__pfet_01v8  w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ mirror of xhhp

.ends cicar_capdrv
