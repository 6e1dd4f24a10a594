* ----------------------------------------------------------------------
* cicar_capsw.spice        bottom-plate switches of one capacitor, both sides
* ----------------------------------------------------------------------

.subckt cicar_capsw BPP BPN VINP VINN VREFP VREFN SAMPLE SAMPLEB H HB L LB VDDA VSSA units=4
.param wn={1.25*units} wp={2.5*units}

* ----------------------------------------------------------------------
* Input switches
* ----------------------------------------------------------------------
* Bottom-plate sampling: the instant is set by the top-plate switches, so these
* may open late. The reference gates are held off by SAMPLE in cicar_capdrv.
* units is the position's capacitor in Cu. The widths follow it, so every
* position tracks with the same time constant and loads SAMPLE and SAMPLEB
* only as much as its capacitor needs.
xinp   BPP    SAMPLE  VINP   VSSA  sky130_fd_pr__nfet_01v8_lvt w={wn}  l=0.15  ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ 0.5..0.9 V input, 1.25 um a Cu, 4 Cu in under 50 ps at tt
xipp   BPP    SAMPLEB VINP   VDDA  sky130_fd_pr__pfet_01v8_lvt w={wp}  l=0.35  ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 0.9..1.3 V input, 2.5 um a Cu, LVT length floor
xinn   BPN    SAMPLE  VINN   VSSA  sky130_fd_pr__nfet_01v8_lvt w={wn}  l=0.15  ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ mirror of xinp
xipn   BPN    SAMPLEB VINN   VDDA  sky130_fd_pr__pfet_01v8_lvt w={wp}  l=0.35  ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ mirror of xipp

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
