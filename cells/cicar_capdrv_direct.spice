* ----------------------------------------------------------------------
* cicar_capdrv_direct.spice reference-switch driver without a preset
* ----------------------------------------------------------------------

* The N lines and the dummy units never take a preset, so their drivers
* leave out the selection of cicar_capdrv. Break-before-make, the output
* stage and the choice of high-Vt PMOS are the same.
.subckt cicar_capdrv_direct D1 SAMPLE H HB L LB VDDA VSSA drive=1
.param wn={max(2*drive,0.42)} wp={max(4*drive,0.42)}

* decision
xdn    D1B    D1      VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
xdp    D1B    D1      VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ balanced with xdn

* break-before-make
xhn1   HI     SAMPLE  VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ NOR3, parallel pull-down
xhn2   HI     D1B     VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ NOR3, parallel pull-down
xhn3   HI     L       VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ NOR3, parallel pull-down
xhp1   hp1    SAMPLE  VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NOR3, three in series
xhp2   hp2    D1B     hp1    VDDA  sky130_fd_pr__pfet_01v8_hvt w=2.6     l=0.15  ad=0.754   as=0.754   pd=5.78   ps=5.78   $ NOR3, three in series
xhp3   HI     L       hp2    VDDA  sky130_fd_pr__pfet_01v8_hvt w=2.6     l=0.15  ad=0.754   as=0.754   pd=5.78   ps=5.78   $ NOR3, feedback nearest the output
xln1   LI     SAMPLE  VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ NOR3, parallel pull-down
xln2   LI     D1      VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ NOR3, parallel pull-down
xln3   LI     H       VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ NOR3, parallel pull-down
xlp1   lp1    SAMPLE  VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NOR3, three in series
xlp2   lp2    D1      lp1    VDDA  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NOR3, three in series
xlp3   LI     H       lp2    VDDA  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NOR3, feedback nearest the output

* output inverters
xhbn   HB     HI      VSSA   VSSA  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ as in cicar_capdrv
xhbp   HB     HI      VDDA   VDDA  sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ as in cicar_capdrv
xhhn   H      HB      VSSA   VSSA  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ as in cicar_capdrv
xhhp   H      HB      VDDA   VDDA  sky130_fd_pr__pfet_01v8_hvt w={1.3*wp} l=0.15 ad={1.3*wp*0.29} as={1.3*wp*0.29} pd={2*(1.3*wp+0.29)} ps={2*(1.3*wp+0.29)} $ as in cicar_capdrv
xlbn   LB     LI      VSSA   VSSA  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ as in cicar_capdrv
xlbp   LB     LI      VDDA   VDDA  sky130_fd_pr__pfet_01v8_hvt w={1.3*wp} l=0.15 ad={1.3*wp*0.29} as={1.3*wp*0.29} pd={2*(1.3*wp+0.29)} ps={2*(1.3*wp+0.29)} $ as in cicar_capdrv
xlln   L      LB      VSSA   VSSA  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ as in cicar_capdrv
xllp   L      LB      VDDA   VDDA  sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ as in cicar_capdrv

.ends cicar_capdrv_direct
