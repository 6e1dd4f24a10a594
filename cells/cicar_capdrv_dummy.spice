* ----------------------------------------------------------------------
* cicar_capdrv_dummy.spice low-line driver of the dummy units
* ----------------------------------------------------------------------

* The dummy units switch only between the input and VREFN (VREFP on the N
* side), so a delayed complement of SAMPLE drives their low lines.
.subckt cicar_capdrv_dummy SAMPLE L LB VDDA VSSA drive=1
.param wn={max(2*drive,0.42)} wp={max(4*drive,0.42)}
xin    LI     SAMPLE  VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ stands in for the NOR3 of cicar_capdrv
xip    LI     SAMPLE  VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=0.7   l=0.15  ad=0.203  as=0.203  pd=1.98   ps=1.98   $ as strong as its three 2 um PMOS in series
xlbn   LB     LI      VSSA   VSSA  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ as in cicar_capdrv
xlbp   LB     LI      VDDA   VDDA  sky130_fd_pr__pfet_01v8_hvt w={1.3*wp} l=0.15 ad={1.3*wp*0.29} as={1.3*wp*0.29} pd={2*(1.3*wp+0.29)} ps={2*(1.3*wp+0.29)} $ as in cicar_capdrv
xlln   L      LB      VSSA   VSSA  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ as in cicar_capdrv
xllp   L      LB      VDDA   VDDA  sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ as in cicar_capdrv
.ends cicar_capdrv_dummy
