cp: UP and DN currents of cp_core into VCTRL, then VCTRL's step at the first pulses after EN rises
* Iup is the current that the UP switch delivers into VCTRL with UP high and DN low, and Idn the
* current that the DN switch draws from VCTRL with DN high and UP low. Each is read through the
* source that holds VCTRL, in an operating point of its own, while the buffer holds DUM and takes
* the other pump current. The source reaches VCTRL through RHOLD, 1 mOhm in the operating points
* and 1 TOhm in the transient, whose start .ic holds VCTRL at {vctrl}; then VCTRL is left on the
* 10 pF loop capacitor, and the switches' leakage moves it as it would in the loop (about 2 mV per
* us at ff_hot). An ideal switch in RHOLD's place left the operating points at ss_cold to ngspice's
* transient fallback, which also ignores .ic, so a transient whose start falls back shows VCTRL
* far from {vctrl} in vctrl_before.

.param ipump=20u istep=1u
.param cloop=10p
* EN rises at ten; UP alone for tpulse and the reset overlap at tup, DN alone and the overlap at tdn
.param ten=100n tenedge=1n twake=1u tgap=100n tsettle=100n
.param tpulse=10n toverlap=1n tedge=50p
.param tup={ten + twake}
.param tdn={tup + tgap}
.param tstop={tdn + tpulse + toverlap + tsettle}
.csparam supply={vdd}
.csparam ipump={ipump}
.csparam istep={istep}
.csparam ten={ten}
.csparam tup={tup}
.csparam tstop={tstop}
.csparam held={vctrl}
.csparam nudged={vctrl + 10m}
.csparam nudge=10m
.csparam ramp={ipump / istep}

VDD vdd 0 dc {vdd}
VDDP vddp 0 dc {vdd}
VEN en 0 dc {vdd} pwl(0 0 {ten} 0 {ten + tenedge} {vdd})
IREF vddp iref dc {ipump}
XPUMP iref up dn vctrl dum vddp 0 cp_core
XDUT vctrl dum dum en vdd 0 cp_opamp
XDUM dum 0 cp_dum_cap

* VCTRL held, or left on the loop capacitor
VHOLD hold 0 dc {vctrl}
RHOLD hold vctrl 1m
CLOOP vctrl 0 {cloop}
.ic v(vctrl)={vctrl}

* DUM held at 0 V until t = 0 for the wake, open in the operating points
SCLAMP dum 0 clamp 0 swhold
VCLAMP clamp 0 dc 0 pwl(0 1 {tedge} 0)
.model swhold sw vt=0.5 vh=0 ron=1 roff=1e12

* pump inputs, each pulse ending in the reset overlap
VUP up 0 dc 0 pwl(0 0 {tup} 0 {tup + tedge} {vdd}
+ {tup + tpulse + toverlap} {vdd} {tup + tpulse + toverlap + tedge} 0
+ {tdn + tpulse} 0 {tdn + tpulse + tedge} {vdd}
+ {tdn + tpulse + toverlap} {vdd} {tdn + tpulse + toverlap + tedge} 0)
VDN dn 0 dc 0 pwl(0 0 {tup + tpulse} 0 {tup + tpulse + tedge} {vdd}
+ {tup + tpulse + toverlap} {vdd} {tup + tpulse + toverlap + tedge} 0
+ {tdn} 0 {tdn + tedge} {vdd}
+ {tdn + tpulse + toverlap} {vdd} {tdn + tpulse + toverlap + tedge} 0)

.control
set num_threads=1

* Each state's operating point is the last point of a ramp of IREF up from istep. cp_core has no
* start-up, and a cold operating point at ss_cold can land with one current missing (ngspice's
* transient fallback ends there too).

* UP alone, then DN alone, each swept with IREF inside and VCTRL outside, held and then 10 mV
* higher, so that only the first point is a cold operating point. The currents' change over the
* move of the switches' common node (PU or PD) is the cascoded source's or sink's output
* conductance there, for the hand calculation of the mismatch over VCTRL (echpole cp-mismatch).
* A sweep that stops short leaves the indices past its end, which ngspice refuses.
alter VUP dc=$&supply
dc IREF $&istep $&ipump $&istep VHOLD $&held $&nudged $&nudge
let held_at = $&ramp - 1
let nudged_at = 2 * $&ramp - 1
let iup = i(vhold)[held_at]
let iup_nudged = i(vhold)[nudged_at]
let vpu = v(xpump.pu)[held_at]
let vpu_nudged = v(xpump.pu)[nudged_at]
alter VUP dc=0
alter VDN dc=$&supply
dc IREF $&istep $&ipump $&istep VHOLD $&held $&nudged $&nudge
let held_at = $&ramp - 1
let nudged_at = 2 * $&ramp - 1
let idn = -i(vhold)[held_at]
let idn_nudged = -i(vhold)[nudged_at]
let vpd = v(xpump.pd)[held_at]
let vpd_nudged = v(xpump.pd)[nudged_at]
alter VHOLD dc=$&held
let mismatch_pct = (dc1.iup - dc2.idn) / ((dc1.iup + dc2.idn) / 2) * 100
echo "mismatch_pct = $&mismatch_pct"
let iup_ua = dc1.iup * 1e6
let idn_ua = dc2.idn * 1e6
let vpu_v = dc1.vpu
let vpd_v = dc2.vpd
let gout_up_ns = -(dc1.iup_nudged - dc1.iup) / (dc1.vpu_nudged - dc1.vpu) * 1e9
let gout_dn_ns = (dc2.idn_nudged - dc2.idn) / (dc2.vpd_nudged - dc2.vpd) * 1e9
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "vpu_v = $&vpu_v"
echo "vpd_v = $&vpd_v"
echo "gout_up_ns = $&gout_up_ns"
echo "gout_dn_ns = $&gout_dn_ns"

* Wake, then the first UP and DN pulses. The operating point starts with EN low and DUM clamped
* to 0 V; where it falls back to ngspice's transient operating point, the clamp still holds DUM.
alter VDN dc=0
alter VEN dc=0
alter RHOLD = 1e12
alter VCLAMP dc=1
tran 1n $&tstop
set wr_singlescale
set wr_vecnames
wrdata cp_wake.data v(vctrl) v(dum) v(en) v(up) v(dn)
meas tran vctrl_before find v(vctrl) at=$&ten
meas tran vctrl_after find v(vctrl) at=$&tstop
let wake_step_mv = (vctrl_after - vctrl_before) * 1e3
echo "wake_step_mv = $&wake_step_mv"
let tracking = abs(v(dum) - v(vctrl)) / v(vctrl)
meas tran tracking_max max tracking from=$&tup to=$&tstop
let track_pulse_pct = tracking_max * 100
echo "track_pulse_pct = $&track_pulse_pct"
.endc
.end
