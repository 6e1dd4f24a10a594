* CICAR slave latch function and cleared-state current
* ----------------------------------------------------------------------
* slice_latch.sp          arm, clear, hold and lockout of cicar_latch
* ----------------------------------------------------------------------
* The latch is driven by a comparator's output inverters (kit inverters
* here) and each output drives its latch buffer through 50 fF of wire.
* Sequence, one step each 10 ns:
*   0  CLR high                       expect D1=0 D0=0
*  10  CLR low, idle                  expect 0 0 (cleared state holds)
*  20  ARM, CP pulse                  expect 1 0
*  30  ARM low, CN pulse              expect 1 0 (not armed)
*  40  ARM, CN pulse                  expect 1 0 (lockout)
*  50  CLR                            expect 0 0
*  60  ARM, CN pulse                  expect 0 1
*  70  ARM, CP pulse                  expect 0 1 (lockout)
*  80  CLR, then idle                 expect 0 0
* 100  ARM, CP then CN 50 ps later    expect 1 0 (near-tie, no both-set)
* A second latch starts from D1 = D0 = 1 with CLR and ARM low and must
* leave that state by 9.5 ns.
* failures counts the wrong outputs, sampled at the end of each step.
* idle_na is the latch supply current in the cleared state at 95 ns.

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VDDL vddl 0 {vdd}
VCP cpi 0 PWL(0 0 21n 0 21.1n {vdd} 24n {vdd} 24.1n 0 71n 0 71.1n {vdd} 74n {vdd} 74.1n 0
+ 101n 0 101.1n {vdd} 104n {vdd} 104.1n 0)
VCN cni 0 PWL(0 0 31n 0 31.1n {vdd} 34n {vdd} 34.1n 0 41n 0 41.1n {vdd} 44n {vdd} 44.1n 0
+ 61n 0 61.1n {vdd} 64n {vdd} 64.1n 0 101.05n 0 101.15n {vdd} 104n {vdd} 104.1n 0)
VARM armi 0 PWL(0 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0
+ 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0
+ 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0)
VCLR clri 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0 80n 0 80.1n {vdd} 85n {vdd} 85.1n 0)

* comparator output inverters and control buffers
XIP cpi 0 0 vddd vddd cpb sky130_fd_sc_hd__inv_1
XIQ cpb 0 0 vddd vddd cp sky130_fd_sc_hd__inv_1
XIN cni 0 0 vddd vddd cnb sky130_fd_sc_hd__inv_1
XIO cnb 0 0 vddd vddd cn sky130_fd_sc_hd__inv_1
XBA armi 0 0 vddd vddd arm sky130_fd_sc_hd__buf_1
XBC clri 0 0 vddd vddd clr sky130_fd_sc_hd__buf_1

XL cp cn arm clr d1 d0 vddl 0 cicar_latch
XO1 d1 q1 vddd 0 cicar_buf
XO0 d0 q0 vddd 0 cicar_buf
* wire estimates, latch to buffer
CW1 d1 0 50f
CW0 d0 0 50f

* both-set start
XLS 0 0 0 0 s1 s0 vddl 0 cicar_latch
XOS1 s1 qs1 vddd 0 cicar_buf
XOS0 s0 qs0 vddd 0 cicar_buf
CWS1 s1 0 50f
CWS0 s0 0 50f
.ic v(s1)={vdd} v(s0)={vdd} v(xls.q1b)=0 v(xls.q0b)=0

.control
set num_threads=1
tran 0.05n 110n
let fails = 0
let half = 0.5*v(vddl)[0]
compose t1 values 9.5n 19.5n 29.5n 39.5n 49.5n 59.5n 69.5n 79.5n 99.5n 109.5n
compose e1 values 0 0 1 1 1 0 0 0 0 1
compose e0 values 0 0 0 0 0 0 1 1 0 0
let k = 0
while k < 10
  let tk = t1[k]
  meas tran a1 find v(d1) at=$&tk
  meas tran a0 find v(d0) at=$&tk
  let b1 = a1 gt half
  let b0 = a0 gt half
  if b1 ne e1[k] or b0 ne e0[k]
    let fails = fails + 1
  end
  let k = k + 1
end
meas tran s1 find v(s1) at=9.5n
meas tran s0 find v(s0) at=9.5n
if s1 gt half and s0 gt half
  let fails = fails + 1
end
meas tran ileak avg i(VDDL) from=92n to=98n
let idle = -ileak*1e9
echo "failures = $&fails"
echo "idle_na = $&idle"
.endc
.end
