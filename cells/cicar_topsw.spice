* ----------------------------------------------------------------------
* cicar_topsw.spice        top-plate switch to VCM
* ----------------------------------------------------------------------

.subckt cicar_topsw X VCM ON ONB VDDA VSSA

* At ss and -40 C the LVT NMOS barely conducts at 0.9 V, so the PMOS sets the
* reset time constant and the NMOS is kept small.
xmn    X      ON     VCM    VSSA  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ helps at tt and ff, small injection
xmp    X      ONB    VCM    VDDA  sky130_fd_pr__pfet_01v8_lvt w=10    l=0.35  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 2.7 kohm at ss, X and Y reset in 8 ns

.ends cicar_topsw
