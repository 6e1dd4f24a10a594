* ctrl_done: group-done gate delays from the latches, PAST and PASTN to PRE

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
Vdda  VDDA 0 {vdd}
Vssa  VSSA 0 0

* ----------------------------------------------------------------------
* Stimulus, each through 100 ohm into a kit buffer
* ----------------------------------------------------------------------
* Latch outputs: all three decide (last at 5 ns), then a clear, then two
* decide and the third stays undecided until PAST at 16 ns, then a clear
* and a frame ended by CUR.
.param tr=50p
Vd11 s11 0 pwl(0 0 3n 0 {3n+tr} {vdd} 10n {vdd} {10n+tr} 0 25n 0 {25n+tr} {vdd})
Vd02 s02 0 pwl(0 0 4n 0 {4n+tr} {vdd} 10n {vdd} {10n+tr} 0 14n 0 {14n+tr} {vdd} 22n {vdd} {22n+tr} 0)
Vd13 s13 0 pwl(0 0 5n 0 {5n+tr} {vdd} 10n {vdd} {10n+tr} 0 26n 0 {26n+tr} {vdd})
Vd01 s01 0 0
Vd12 s12 0 pwl(0 0 25.5n 0 {25.5n+tr} {vdd})
Vd03 s03 0 0
Vd11b s11b 0 pwl(0 0 13n 0 {13n+tr} {vdd} 22n {vdd} {22n+tr} 0)
Vcur scur 0 pwl(0 0 1n 0 {1n+tr} {vdd} 28n {vdd} {28n+tr} 0)
Vpast spast 0 pwl(0 0 16n 0 {16n+tr} {vdd} 23n {vdd} {23n+tr} 0)
Vpastn spastn 0 pwl(0 0 8n 0 {8n+tr} {vdd} 11n {vdd} {11n+tr} 0 20n 0 {20n+tr} {vdd} 23n {vdd} {23n+tr} 0)

Rd11 s11 a11 100
Rd11b s11b a11b 100
Rd01 s01 a01 100
Rd12 s12 a12 100
Rd02 s02 a02 100
Rd13 s13 a13 100
Rd03 s03 a03 100
Rcur scur acur 100
Rpast spast apast 100
Rpastn spastn apastn 100

* D1_1 decides in case 1 and case 3, and again in case 2
Xb11  a11  VSSA VSSA VDDA VDDA d11a sky130_fd_sc_hd__buf_2
Xb11b a11b VSSA VSSA VDDA VDDA d11b sky130_fd_sc_hd__buf_2
Xor11 d11a d11b VSSA VSSA VDDA VDDA D1_1 sky130_fd_sc_hd__or2_2
Xb01  a01  VSSA VSSA VDDA VDDA D0_1 sky130_fd_sc_hd__buf_2
Xb12  a12  VSSA VSSA VDDA VDDA D1_2 sky130_fd_sc_hd__buf_2
Xb02  a02  VSSA VSSA VDDA VDDA D0_2 sky130_fd_sc_hd__buf_2
Xb13  a13  VSSA VSSA VDDA VDDA D1_3 sky130_fd_sc_hd__buf_2
Xb03  a03  VSSA VSSA VDDA VDDA D0_3 sky130_fd_sc_hd__buf_2
Xbpast apast VSSA VSSA VDDA VDDA PAST sky130_fd_sc_hd__buf_2
Xbcur  acur  VSSA VSSA VDDA VDDA CUR sky130_fd_sc_hd__buf_2
Xbpastn apastn VSSA VSSA VDDA VDDA PASTN sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Gate under test and its load
* ----------------------------------------------------------------------
Xdone D1_1 D0_1 D1_2 D0_2 D1_3 D0_3 PAST CUR PASTN PRE VDDA VSSA cicar_done

* Twelve switch-cell PRE inputs, kit inverters standing in
Xl1  PRE VSSA VSSA VDDA VDDA l1  sky130_fd_sc_hd__inv_1
Xl2  PRE VSSA VSSA VDDA VDDA l2  sky130_fd_sc_hd__inv_1
Xl3  PRE VSSA VSSA VDDA VDDA l3  sky130_fd_sc_hd__inv_1
Xl4  PRE VSSA VSSA VDDA VDDA l4  sky130_fd_sc_hd__inv_1
Xl5  PRE VSSA VSSA VDDA VDDA l5  sky130_fd_sc_hd__inv_1
Xl6  PRE VSSA VSSA VDDA VDDA l6  sky130_fd_sc_hd__inv_1
Xl7  PRE VSSA VSSA VDDA VDDA l7  sky130_fd_sc_hd__inv_1
Xl8  PRE VSSA VSSA VDDA VDDA l8  sky130_fd_sc_hd__inv_1
Xl9  PRE VSSA VSSA VDDA VDDA l9  sky130_fd_sc_hd__inv_1
Xl10 PRE VSSA VSSA VDDA VDDA l10 sky130_fd_sc_hd__inv_1
Xl11 PRE VSSA VSSA VDDA VDDA l11 sky130_fd_sc_hd__inv_1
Xl12 PRE VSSA VSSA VDDA VDDA l12 sky130_fd_sc_hd__inv_1
* Wire estimate: PRE runs across three C-nets, about 400 um of metal 2
Cwpre PRE 0 60f
* Wire estimate: each latch output to its done gate, about 50 um
Cw11 D1_1 0 8f
Cw01 D0_1 0 8f
Cw12 D1_2 0 8f
Cw02 D0_2 0 8f
Cw13 D1_3 0 8f
Cw03 D0_3 0 8f

* ----------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------
.control
set num_threads=1
tran 2p 30n
let half = 0.5 * v(VDDA)[0]
meas tran t_last when v(D1_3)=half rise=1
meas tran t_done when v(PRE)=half rise=1
meas tran t_pastn when v(PASTN)=half rise=1
meas tran t_off when v(PRE)=half fall=1
meas tran t_past when v(PAST)=half rise=1
meas tran t_late when v(PRE)=half rise=2
meas tran t_pastn2 when v(PASTN)=half rise=2
meas tran t_off2 when v(PRE)=half fall=2
meas tran t_cur when v(CUR)=half fall=1
meas tran t_off3 when v(PRE)=half fall=3
let done_ns = (t_done - t_last) * 1e9
let past_ns = (t_late - t_past) * 1e9
let pastn_ns = (t_off - t_pastn) * 1e9
let pastn2_ns = (t_off2 - t_pastn2) * 1e9
let cur_ns = (t_off3 - t_cur) * 1e9
meas tran pre_early max v(PRE) from=1.5n to=4.9n
meas tran pre_hold min v(PRE) from=6n to=7.9n
echo "done_ns = $&done_ns"
echo "past_ns = $&past_ns"
echo "pastn_ns = $&pastn_ns"
echo "pastn_undecided_ns = $&pastn2_ns"
echo "cur_ns = $&cur_ns"
echo "pre_early_v = $&pre_early"
echo "pre_hold_v = $&pre_hold"
.endc
.end
