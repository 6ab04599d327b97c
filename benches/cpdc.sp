cpdc: supply current, offset and tracking of DUM by cp_opamp, EN high and low
* The pump's sources are ideal and draw nothing from VDD, so i(VDD) is the buffer's alone.
* Tracking is the largest |V(DUM) - VCTRL| over VCTRL, at DC with the buffer sourcing or sinking
* one full pump current, and through an UP and a DN pulse, each ending in the reset overlap.

.param ipump=20u
* the four switches' drain capacitance and DUM's wiring, at the heaviest corner of the sizing's
* estimate (reports/cp_opamp_sizing.md), until the charge pump's core is drawn
.param cswitch=62f
.param tup=200n tdn=400n tpulse=10n toverlap=1n tedge=50p
.param tstop={tdn + 400n}
.csparam ipump={ipump}
.csparam tup={tup}
.csparam tstop={tstop}

VDD vdd 0 dc {vdd}
VEN en 0 dc {vdd}
VCTRL vctrl 0 dc {vctrl}
XDUT vctrl dum dum en vdd 0 cp_opamp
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

.control
set num_threads=1
save all @iup[current] @idn[current]

* balanced pump
op
let idd_ua = -i(vdd) * 1e6
let vos_mv = (v(dum) - v(vctrl)) * 1e3
echo "idd_ua = $&idd_ua"
echo "vos_mv = $&vos_mv"
* Sign-off keeps only mean ± 3σ of a mismatch row, so every sample also leaves its offset here
* for the datasheet's histogram and worst sample.
set wr_singlescale
set wr_vecnames
wrdata offset.data vos_mv
let deviation = abs(v(dum) - v(vctrl))

* buffer sourcing DN's current
alter IUP dc=0
op
let deviation = abs(v(dum) - v(vctrl))
alter IUP dc=$&ipump

* buffer sinking UP's current
alter IDN dc=0
op
let deviation = abs(v(dum) - v(vctrl))
alter IDN dc=$&ipump
compose deviation_dc values $&op1.deviation $&op2.deviation $&op3.deviation
let track_dc_pct = vecmax(deviation_dc) / v(vctrl) * 100
echo "track_dc_pct = $&track_dc_pct"

* pump states in turn
tran 0.1n $&tstop
wrdata cpdc_pulses.data v(dum) @iup[current] @idn[current]
let deviation = abs(v(dum) - v(vctrl))
meas tran deviation_max max deviation from=$&tup to=$&tstop
let track_pulse_pct = deviation_max / v(vctrl)[0] * 100
echo "track_pulse_pct = $&track_pulse_pct"

* power-down
alter VEN dc=0
op
let ipd_na = -i(vdd) * 1e9
echo "ipd_na = $&ipd_na"
.endc
.end
