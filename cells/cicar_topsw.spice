* ----------------------------------------------------------------------
* cicar_topsw.spice        top-plate switch to VCM
* ----------------------------------------------------------------------

.subckt cicar_topsw X VCM ON ONB VDDA VSSA

* At ss and -40 C the LVT NMOS barely conducts at 0.9 V, so the PMOS sets the
* reset time constant and the NMOS is kept small. The PMOS is two fingers on
* a shared drain, which halves the junction on the top plate.
xmn    X      ON     VCM    VSSA  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ helps at tt and ff, small injection
xmp    X      ONB    VCM    VDDA  sky130_fd_pr__pfet_01v8_lvt w=40    l=0.35  ad=5.8    as=11.6   pd=40.58  ps=81.16  $ 0.6 kohm at ss, top plates reset to 0.01 LSB by R1

.ends cicar_topsw
