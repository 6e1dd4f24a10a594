* ----------------------------------------------------------------------
* cicar_done.spice       Group-done gate for the next presets
* ----------------------------------------------------------------------

.subckt cicar_done D1_1 D0_1 D1_2 D0_2 D1_3 D0_3 PAST CUR PASTN PRE VDDA VSSA

* Xpw1 and Xppo are off while powered down (CUR, PAST and the latches low),
* so they are high-Vt against the standard device's leakage at ff.

* ----------------------------------------------------------------------
* Window, allow = CUR and not PASTN
* ----------------------------------------------------------------------
* Both inputs move only at clock edges, away from the decision.
Xncb     curb   CUR    VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives one NOR input
Xpcb     curb   CUR    VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, twice the NMOS
Xnw1     allow  curb   VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drops allow, and so PRE, soon after CUR falls; drives the foot and Xpal
Xnw2     allow  PASTN  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ PASTN ends the preset of a latch left undecided
Xpw1     allow  curb   w1     VDDA  sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series, rises once per frame at R1
Xpw2     w1     PASTN  VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as Xpw1

* ----------------------------------------------------------------------
* preb = not (allow and (PAST or all three latches decided))
* ----------------------------------------------------------------------
* Decided pairs sit next to preb. allow at the foot has settled long before
* a decision, so the stack below the pairs is already discharged.
Xnd11    preb   D1_1   s1     VSSA  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four in series pull preb down within 0.1 ns at ss
Xnd01    preb   D0_1   s1     VSSA  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as Xnd11
Xnd12    s1     D1_2   s2     VSSA  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as Xnd11
Xnd02    s1     D0_2   s2     VSSA  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as Xnd11
Xnd13    s2     D1_3   s3     VSSA  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as Xnd11
Xnd03    s2     D0_3   s3     VSSA  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as Xnd11
Xnpa     preb   PAST   s3     VSSA  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ preset at F_g, not in the fast path
Xnal     s3     allow  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ shared foot, wider to keep the stack quick

* Pull-up: not allow, or not PAST and some latch clear
Xpal     preb   allow  VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ removes the preset quickly at PASTN or CUR
Xppa     preb   PAST   t0     VDDA  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ in series with one clear pair, only at CLR
Xp11     t0     D1_1   t1     VDDA  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ small to load the latch outputs little
Xp01     t1     D0_1   VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as Xp11
Xp12     t0     D1_2   t2     VDDA  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as Xp11
Xp02     t2     D0_2   VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as Xp11
Xp13     t0     D1_3   t3     VDDA  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as Xp11
Xp03     t3     D0_3   VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as Xp11

* ----------------------------------------------------------------------
* PRE driver
* ----------------------------------------------------------------------
Xnpo     PRE    preb   VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PRE falls within 0.3 ns into 100 fF
Xppo     PRE    preb   VDDA   VDDA  sky130_fd_pr__pfet_01v8_hvt w=16   l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ PRE rise is in the decision path, 100 fF of switch cells and route

.ends cicar_done
