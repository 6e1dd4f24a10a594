* ----------------------------------------------------------------------
* cicar_topdrv.spice       bootstrapped gate of the top-plate switches
* ----------------------------------------------------------------------

.subckt cicar_topdrv ON TOPG VCM VDDA VSSA

* While ON is low the boost capacitor is charged to VDDA between top and
* bottom. When ON rises, TOPG is taken from the top plate and the bottom
* plate from 0 to VCM, so TOPG reaches about 0.85 (VDDA + VCM): 2.27 V at
* ss and 2.51 V at ff, with 12 switches and 60 fF of route on TOPG. No
* oxide sees more than VDDA beyond edge overshoot, because the bottom plate
* only moves once TOPG has turned xmc on, and the pull-down of TOPG is
* cascoded. While ON is held high, as in power-down, the boost decays and
* TOPG settles near VDDA.

* ----------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------
xi1    ON     off    VDDA  VSSA  cicar_inv wn=2   wp=4
xi2    ON     slow1  VDDA  VSSA  cicar_inv wn=0.5 wp=1
xi3    slow1  slow   VDDA  VSSA  cicar_inv wn=0.5 wp=1

* release = not (ON and slow): the bottom plate is let go two stages after
* ON rises, once TOPG has turned xmc on, and grounded as soon as ON falls.
* Let go with TOPG still low, it is pulled below ground by the charge that
* TOPG takes from the top plate.
xna1   release ON     nand   VSSA  sky130_fd_pr__nfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ two in series, drive xmb
xna2   nand   slow   VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ as xna1
xpa1   release ON     VDDA   VDDA  sky130_fd_pr__pfet_01v8_hvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ grounds the bottom plate within 0.1 ns of ON falling
xpa2   release slow   VDDA   VDDA  sky130_fd_pr__pfet_01v8_hvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ as xpa1

* ----------------------------------------------------------------------
* Boost capacitor
* ----------------------------------------------------------------------
xcb    top    bottom sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1.08 pF, about seven times the load on TOPG

xmt    top    TOPG   VDDA   top   sky130_fd_pr__pfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ recharges the top plate in a few ns; own well on the top plate
xmb    bottom release VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ holds the bottom plate within 50 mV of ground while TOPG charges
xmc    bottom TOPG   VCM    VSSA  sky130_fd_pr__nfet_01v8     w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bottom plate to VCM in 0.2 ns, gate at VDDA above it

* ----------------------------------------------------------------------
* Pass device and its gate
* ----------------------------------------------------------------------
* pass is VDDA while off, and follows the bottom plate while on, so the pass
* device always has about VDDA across its gate.
xmd    TOPG   pass   top    top   sky130_fd_pr__pfet_01v8     w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ TOPG past VCM in 0.3 ns at ss; own well on the top plate
xmzp   pass   ON     VDDA   VDDA  sky130_fd_pr__pfet_01v8_hvt w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ turns xmd off; high Vt, it leaks into VCM while powered down
xmzn   pass   ON     bottom VSSA  sky130_fd_pr__nfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ pass to the bottom plate, which is still at 0 when ON rises

* ----------------------------------------------------------------------
* Pull-down
* ----------------------------------------------------------------------
xmpc   TOPG   VDDA   cascode VSSA sky130_fd_pr__nfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ cascode, holds the lower drain under VDDA while TOPG is boosted
xmpd   cascode off   VSSA   VSSA  sky130_fd_pr__nfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ TOPG below VCM about 0.3 ns after ON falls at ss

.ends cicar_topdrv
