cpdc: supply current, offset and tracking of DUM by cp_opamp, EN high and low
* cp_core has a supply of its own (VDDP), so i(VDD) is the buffer's alone. Tracking is the largest
* |V(DUM) - VCTRL| over VCTRL at DC, with the pump balanced (UP and DN low), with UP high alone
* (the buffer sources the DN current) and with DN high alone (the buffer sinks the UP current);
* cploop takes it through the pump's pulses.

.param ipump=20u istep=1u
.csparam supply={vdd}
.csparam ipump={ipump}
.csparam istep={istep}

VDD vdd 0 dc {vdd}
VDDP vddp 0 dc {vdd}
VEN en 0 dc {vdd}
VCTRL vctrl 0 dc {vctrl}
IREF vddp iref dc {ipump}
VUP up 0 dc 0
VDN dn 0 dc 0
XPUMP iref up dn vctrl dum vddp 0 cp_core
XDUT vctrl dum dum en vdd 0 cp_opamp
XDUM dum 0 cp_dum_cap

.control
set num_threads=1

* Each operating point with the pump on is the last point of a ramp of IREF up from istep, because
* cp_core has no start-up and a cold operating point at ss_cold can land with its cascode bias
* near VSS.

* balanced pump
dc IREF $&istep $&ipump $&istep
let last = length(v(dum)) - 1
let idd_ua = -i(vdd)[last] * 1e6
let vos_mv = (v(dum)[last] - v(vctrl)[last]) * 1e3
echo "idd_ua = $&idd_ua"
echo "vos_mv = $&vos_mv"
* Sign-off keeps only mean ± 3σ of a mismatch row, so every sample also leaves its offset here
* for the datasheet's histogram and worst sample.
set wr_singlescale
set wr_vecnames
wrdata offset.data vos_mv
let deviation = abs(vos_mv) / 1e3

* buffer sourcing the DN current
alter VUP dc=$&supply
dc IREF $&istep $&ipump $&istep
let last = length(v(dum)) - 1
let deviation = abs(v(dum)[last] - v(vctrl)[last])

* buffer sinking the UP current
alter VUP dc=0
alter VDN dc=$&supply
dc IREF $&istep $&ipump $&istep
let last = length(v(dum)) - 1
let deviation = abs(v(dum)[last] - v(vctrl)[last])
compose deviation_dc values $&dc1.deviation $&dc2.deviation $&dc3.deviation
let track_dc_pct = vecmax(deviation_dc) / v(vctrl)[0] * 100
echo "track_dc_pct = $&track_dc_pct"

* Power-down with the pump's reference off: the buffer's off output holds no DC level, so a
* pump current left on DUM would only drive it into a rail.
alter VDN dc=0
alter IREF dc=0
alter VEN dc=0
op
let ipd_na = -i(vdd) * 1e9
echo "ipd_na = $&ipd_na"
.endc
.end
