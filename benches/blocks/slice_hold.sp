* CICAR integrator leakage with a correction held
* ----------------------------------------------------------------------
* slice_hold.sp           integrator node currents, all switches open
* ----------------------------------------------------------------------
* The integrator nodes are held 100 mV either side of VCM (about 15 mV of
* correction) with the cal latch cleared and PCHG, PDMP and RST low. The
* current each node would draw from its capacitor is printed; hold_mv is
* the input-referred drift over 100 us that the difference of the two
* gives on 370 packet units (7.5 pF) at an aux gain of 0.144.

VDDA vdda 0 {vdd}
VRP  vrp  0 {vrefp}
VRN  vrn  0 {vrefn}
VCMS vcms 0 {vcm}
RRP  vrp  vrefp 10
RRN  vrn  vrefn 10
RCM  vcms vcm   10
VIP  vip 0 {vcm+0.1}
VIN  vin 0 {vcm-0.1}
VAP  vip intp 0
VAN  vin intn 0
XINT 0 0 0 0 0 vrefp vrefn vcm intp intn vdda 0 cicar_calint

.control
set num_threads=1
op
let lp = i(VAP)*1e12
let ln = i(VAN)*1e12
let drift = abs(lp - ln)*1e-12*100e-6/7.5e-12*0.144*1000
echo "leak_high_pa = $&lp"
echo "leak_low_pa = $&ln"
echo "hold_mv = $&drift"
.endc
.end
