cploop: loop gain of cp_opamp as the follower on DUM, broken at VINN by Middlebrook's double injection
* The pump is steered to DUM, so the buffer's output carries both pump currents, which cancel.
* T = (Tv·Ti − 1)/(Tv + Ti + 2) holds whatever the impedances on either side of the break.
* Then, with the loop closed, the pump runs through its states in turn: balanced, UP alone for
* tpulse and the reset overlap, balanced, DN alone and the overlap, balanced. DUM's largest
* distance from VCTRL from the first pulse on, over VCTRL, is the tracking through the pulses.

.param ipump=20u
* the four switches' drain capacitance and DUM's wiring, at the heaviest corner of the sizing's
* estimate (reports/cp_opamp_sizing.md), until the charge pump's core is drawn
.param cswitch=62f
.param tup=50n tdn=200n tpulse=10n toverlap=1n tedge=50p
.param tstop={tdn + 150n}
.csparam tup={tup}
.csparam tstop={tstop}

VDD vdd 0 dc {vdd}
VEN en 0 dc {vdd}
VCTRL vctrl 0 dc {vctrl}
XDUT vctrl inn dum en vdd 0 cp_opamp
XDUM dum 0 cp_dum_cap
CSWITCH dum 0 {cswitch}

* pump currents into DUM, zero while steered to VCTRL; the next step replaces these sources
* with the charge pump's core
IUP 0 dum dc {ipump} pwl(0 {ipump} {tup} {ipump} {tup + tedge} 0
+ {tup + tpulse + toverlap} 0 {tup + tpulse + toverlap + tedge} {ipump}
+ {tdn + tpulse} {ipump} {tdn + tpulse + tedge} 0
+ {tdn + tpulse + toverlap} 0 {tdn + tpulse + toverlap + tedge} {ipump})
IDN dum 0 dc {ipump} pwl(0 {ipump} {tup + tpulse} {ipump} {tup + tpulse + tedge} 0
+ {tup + tpulse + toverlap} 0 {tup + tpulse + toverlap + tedge} {ipump}
+ {tdn} {ipump} {tdn + tedge} 0
+ {tdn + tpulse + toverlap} 0 {tdn + tpulse + toverlap + tedge} {ipump})

VINJ inn dum dc 0 ac 1
IINJ 0 inn dc 0 ac 0

.control
set num_threads=1
save all @iup[current] @idn[current]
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
wrdata cploop_pulses.data v(dum) @iup[current] @idn[current]
let deviation = abs(v(dum) - v(vctrl))
meas tran deviation_max max deviation from=$&tup to=$&tstop
let track_pulse_pct = deviation_max / v(vctrl)[0] * 100
echo "track_pulse_pct = $&track_pulse_pct"
.endc
.end
