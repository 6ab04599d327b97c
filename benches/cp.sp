cp: UP and DN currents of cp_core into VCTRL, then VCTRL's step at the first pulses after EN rises
* Iup is the current that the UP switch delivers into VCTRL with UP high and DN low, and Idn the
* current that the DN switch draws from VCTRL with DN high and UP low. Each is read through the
* source that holds VCTRL, in an operating point of its own, while the buffer holds DUM and takes
* the other pump current. The source reaches VCTRL through a switch that opens at t = 0, so the
* transient starts from VCTRL precharged to {vctrl} and leaves it on the 10 pF loop capacitor.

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

VDD vdd 0 dc {vdd}
VDDP vddp 0 dc {vdd}
VEN en 0 dc {vdd} pwl(0 0 {ten} 0 {ten + tenedge} {vdd})
IREF vddp iref dc {ipump}
XPUMP iref up dn vctrl dum vddp 0 cp_core
XDUT vctrl dum dum en vdd 0 cp_opamp
XDUM dum 0 cp_dum_cap

* VCTRL held, or left on the loop capacitor from t = 0
VHOLD hold 0 dc {vctrl}
SHOLD hold vctrl release 0 swhold
VRELEASE release 0 dc 1 pwl(0 1 {tedge} 0)
CLOOP vctrl 0 {cloop}

* DUM held at 0 V until t = 0 for the wake, open in the operating points
SCLAMP dum 0 clamp 0 swhold
VCLAMP clamp 0 dc 0 pwl(0 1 {tedge} 0)
.model swhold sw vt=0.5 vh=0 ron=1m roff=1e13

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
* start-up, and a cold operating point at ss_cold can land with its cascode bias VBN near VSS and
* one current missing (ngspice's transient fallback ends there too).

* UP alone, then DN alone, VCTRL held
alter VUP dc=$&supply
dc IREF $&istep $&ipump $&istep
let iup = i(vhold)[length(i(vhold)) - 1]
alter VUP dc=0
alter VDN dc=$&supply
dc IREF $&istep $&ipump $&istep
let idn = -i(vhold)[length(i(vhold)) - 1]
let mismatch_pct = (dc1.iup - dc2.idn) / ((dc1.iup + dc2.idn) / 2) * 100
echo "mismatch_pct = $&mismatch_pct"

* Wake, then the first UP and DN pulses. The operating point starts with EN low and DUM clamped
* to 0 V; where it falls back to ngspice's transient operating point, the clamp still holds DUM.
alter VDN dc=0
alter VEN dc=0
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
