* ----------------------------------------------------------------------
* cicar_capsw.spice        bottom-plate switches of one capacitor, both sides
* ----------------------------------------------------------------------

.subckt cicar_capsw BPP BPN VINP VINN VREFP VREFN SAMPLE SAMPLEB H HB L LB VDDA VSSA

* ----------------------------------------------------------------------
* Input switches
* ----------------------------------------------------------------------
* Bottom-plate sampling: the instant is set by the top-plate switches, so these
* may open late. The reference gates are held off by SAMPLE in cicar_capdrv.
xinp   BPP    SAMPLE  VINP   VSSA  sky130_fd_pr__nfet_01v8_lvt w=5     l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 0.5..0.9 V input, 4 Cu in under 50 ps
xipp   BPP    SAMPLEB VINP   VDDA  sky130_fd_pr__pfet_01v8_lvt w=10    l=0.35  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 0.9..1.3 V input, LVT length floor
xinn   BPN    SAMPLE  VINN   VSSA  sky130_fd_pr__nfet_01v8_lvt w=5     l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ mirror of xinp
xipn   BPN    SAMPLEB VINN   VDDA  sky130_fd_pr__pfet_01v8_lvt w=10    l=0.35  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ mirror of xipp

* ----------------------------------------------------------------------
* Reference switches
* ----------------------------------------------------------------------
* VREFP is passed by a PMOS and VREFN by an NMOS, each with 1.3 V of drive at
* the typical corner, so no transmission gates are needed.
xphp   BPP    HB      VREFP  VDDA  sky130_fd_pr__pfet_01v8     w=10    l=0.15  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ P side high, 300 ohm x 60 fF
xnlp   BPP    L       VREFN  VSSA  sky130_fd_pr__nfet_01v8     w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ P side low, 220 ohm x 60 fF
xnhn   BPN    H       VREFN  VSSA  sky130_fd_pr__nfet_01v8     w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ N side high, mirror of xnlp
xpln   BPN    LB      VREFP  VDDA  sky130_fd_pr__pfet_01v8     w=10    l=0.15  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ N side low, mirror of xphp

.ends cicar_capsw
