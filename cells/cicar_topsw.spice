* ----------------------------------------------------------------------
* cicar_topsw.spice        top-plate switch to VCM
* ----------------------------------------------------------------------

.subckt cicar_topsw X VCM TOPG VSSA

* TOPG is boosted to about 0.85 (VDDA + VCM) by cicar_topdrv, so an NMOS
* passes VCM at every corner. Standard Vt, because an off switch must not
* leak while its plate swings from about 0.1 V to 1.75 V at 85 C.
xmn    X      TOPG   VCM    VSSA  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 0.31 kohm at ss -40 C, tau 0.08 ns on a top plate

.ends cicar_topsw
