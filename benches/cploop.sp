cploop: loop gain of cp_opamp as the follower on DUM, broken at VINN by Middlebrook's double injection
* cp_core steers both pump currents to DUM, so the buffer's output carries only their difference.
* T = (Tv·Ti − 1)/(Tv + Ti + 2) holds whatever the impedances on either side of the break.
* Then, with the loop closed, the pump runs through its states in turn: balanced, UP alone for
* tpulse and the reset overlap, balanced, DN alone and the overlap, balanced. DUM's largest
* distance from VCTRL from the first pulse on, over VCTRL, is the tracking through the pulses.

.param ipump=20u
.param tup=50n tdn=200n tpulse=10n toverlap=1n tedge=50p
.param tstop={tdn + 150n}
.csparam tup={tup}
.csparam tstop={tstop}

VDD vdd 0 dc {vdd}
VDDP vddp 0 dc {vdd}
VEN en 0 dc {vdd}
VCTRL vctrl 0 dc {vctrl}
IREF vddp iref dc {ipump}
XPUMP iref up dn vctrl dum vddp 0 cp_core
XDUT vctrl inn dum en vdd 0 cp_opamp
XDUM dum 0 cp_dum_cap

* pump inputs, low while the loop gain is taken
VUP up 0 dc 0 pwl(0 0 {tup} 0 {tup + tedge} {vdd}
+ {tup + tpulse + toverlap} {vdd} {tup + tpulse + toverlap + tedge} 0
+ {tdn + tpulse} 0 {tdn + tpulse + tedge} {vdd}
+ {tdn + tpulse + toverlap} {vdd} {tdn + tpulse + toverlap + tedge} 0)
VDN dn 0 dc 0 pwl(0 0 {tup + tpulse} 0 {tup + tpulse + tedge} {vdd}
+ {tup + tpulse + toverlap} {vdd} {tup + tpulse + toverlap + tedge} 0
+ {tdn} 0 {tdn + tedge} {vdd}
+ {tdn + tpulse + toverlap} {vdd} {tdn + tpulse + toverlap + tedge} 0)

VINJ inn dum dc 0 ac 1
IINJ 0 inn dc 0 ac 0

.control
set num_threads=1
op
ac dec 50 1 1G
let tv = -v(dum) / v(inn)
alter @VINJ[acmag]=0
alter @IINJ[acmag]=1
ac dec 50 1 1G
* The injected current splits into VINJ, toward VOUT, and into VINN. With r the part toward
* VOUT, Ti = r/(1 - r); T is written without that division, because r is one where VINN draws
* no current.
let r = ac2.i(vinj)
let loop = (ac1.tv * r - 1 + r) / ((ac1.tv + 2) * (1 - r) + r)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
* the loop gain over frequency, for the datasheet's Bode plot
set wr_singlescale
set wr_vecnames
wrdata cploop_gain.data loop_db loop_deg
meas ac gain_low find loop_db at=1
meas ac crossover when loop_db=0
meas ac phase_at_crossover find loop_deg when loop_db=0
let dc_gain_db = gain_low
let ugf_mhz = crossover / 1e6
let pm_deg = 180 + phase_at_crossover
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
if real(loop[0]) > 0
  echo "pm_deg = $&pm_deg"
else
  echo "cploop: the loop is positive feedback at low frequency, so it has no phase margin"
end

* pump states in turn
tran 0.1n $&tstop
wrdata cploop_pulses.data v(dum) v(up) v(dn)
let deviation = abs(v(dum) - v(vctrl))
meas tran deviation_max max deviation from=$&tup to=$&tstop
let track_pulse_pct = deviation_max / v(vctrl)[0] * 100
echo "track_pulse_pct = $&track_pulse_pct"
.endc
.end
