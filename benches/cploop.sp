cploop: loop gain of cp_opamp as the follower on DUM, broken at VINN by Middlebrook's double injection
* cp_core steers each pump current to VCTRL while its input is high and to DUM while it is low.
* The loop gain is taken in each state that the phase detector holds: UP and DN low (both currents
* on DUM, which carries their difference), UP alone high (the DN current leaves DUM and the buffer
* sources it), DN alone high (the UP current enters DUM and the buffer sinks it, so M6 carries
* M7's current less the pump's) and both high (neither on DUM). Each state prints its own figures,
* and dc_gain_db, ugf_mhz and pm_deg are the least over the four.
* T = (Tv·Ti − 1)/(Tv + Ti + 2) holds whatever the impedances on either side of the break.
* Then, with the loop closed, the pump runs through its states in turn: balanced, UP alone for
* tpulse and the reset overlap, balanced, DN alone and the overlap, balanced. DUM's largest
* distance from VCTRL from the first pulse on, over VCTRL, is the tracking through the pulses.

.param ipump=20u
.param tup=50n tdn=200n tpulse=10n toverlap=1n tedge=50p
.param tstop={tdn + 150n}
.csparam tup={tup}
.csparam tstop={tstop}
.csparam vdd_level={vdd}

VDD vdd 0 dc {vdd}
VDDP vddp 0 dc {vdd}
VEN en 0 dc {vdd}
VCTRL vctrl 0 dc {vctrl}
IREF vddp iref dc {ipump}
XPUMP iref up dn vctrl dum vddp 0 cp_core
XDUT vctrl inn dum en vdd 0 cp_opamp
XDUM dum 0 cp_dum_cap

* pump inputs: their DC levels set the state while the loop gain is taken, and the pulses run
* in the transient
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
set dc_gain_least = 1e9
set ugf_least = 1e9
set pm_least = 1e9
set positive = 0
foreach code 0 1 2 3
  let code = $code
  let up_level = ((code eq 1) | (code eq 3)) * vdd_level
  let dn_level = (code ge 2) * vdd_level
  if code eq 0
    set state = low
  end
  if code eq 1
    set state = up
  end
  if code eq 2
    set state = dn
  end
  if code eq 3
    set state = both
  end
  alter @VUP[dc] = $&up_level
  alter @VDN[dc] = $&dn_level
  alter @VINJ[acmag] = 1
  alter @IINJ[acmag] = 0
  op
  ac dec 50 1 1G
  let tv = -v(dum) / v(inn)
  set voltage_plot = "$curplot"
  alter @VINJ[acmag] = 0
  alter @IINJ[acmag] = 1
  ac dec 50 1 1G
  * The injected current splits into VINJ, toward VOUT, and into VINN. With r the part toward
  * VOUT, Ti = r/(1 - r); T is written without that division, because r is one where VINN
  * draws no current.
  let r = i(vinj)
  let tv = {$voltage_plot}.tv
  let loop = (tv * r - 1 + r) / ((tv + 2) * (1 - r) + r)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  * the loop gain over frequency in this state, for the Bode plot
  set wr_singlescale
  set wr_vecnames
  wrdata cploop_gain_{$state}.data loop_db loop_deg
  meas ac gain_low find loop_db at=1
  meas ac crossover when loop_db=0
  meas ac phase_at_crossover find loop_deg when loop_db=0
  let dc_gain_db = gain_low
  let ugf_mhz = crossover / 1e6
  let pm_deg = 180 + phase_at_crossover
  echo "dc_gain_db_$state = $&dc_gain_db"
  echo "ugf_mhz_$state = $&ugf_mhz"
  let least = $dc_gain_least
  if dc_gain_db < least
    set dc_gain_least = "$&dc_gain_db"
  end
  let least = $ugf_least
  if ugf_mhz < least
    set ugf_least = "$&ugf_mhz"
  end
  if real(loop[0]) > 0
    echo "pm_deg_$state = $&pm_deg"
    let least = $pm_least
    if pm_deg < least
      set pm_least = "$&pm_deg"
    end
  else
    echo "cploop: with $state the loop is positive feedback at low frequency, so it has no phase margin"
    set positive = 1
  end
end
echo "dc_gain_db = $dc_gain_least"
echo "ugf_mhz = $ugf_least"
* a state without a phase margin leaves pm_deg unprinted, which fails the row
if $positive = 0
  echo "pm_deg = $pm_least"
end
alter @VUP[dc] = 0
alter @VDN[dc] = 0

* pump states in turn
tran 0.1n $&tstop
wrdata cploop_pulses.data v(dum) v(up) v(dn)
let deviation = abs(v(dum) - v(vctrl))
meas tran deviation_max max deviation from=$&tup to=$&tstop
let track_pulse_pct = deviation_max / v(vctrl)[0] * 100
echo "track_pulse_pct = $&track_pulse_pct"
.endc
.end
