cpdc: supply current, offset and tracking of DUM by cp_opamp, EN high and low
* The pump's sources are ideal and draw nothing from VDD, so i(VDD) is the buffer's alone.
* Tracking is the largest |V(DUM) - VCTRL| over VCTRL at DC, balanced and with the buffer
* sourcing or sinking one full pump current; cploop takes it through the pump's pulses.

.param ipump=20u
* the four switches' drain capacitance and DUM's wiring, at the heaviest corner of the sizing's
* estimate (reports/cp_opamp_sizing.md), until the charge pump's core is drawn
.param cswitch=62f
.csparam ipump={ipump}

VDD vdd 0 dc {vdd}
VEN en 0 dc {vdd}
VCTRL vctrl 0 dc {vctrl}
XDUT vctrl dum dum en vdd 0 cp_opamp
XDUM dum 0 cp_dum_cap
CSWITCH dum 0 {cswitch}

* pump currents into DUM; the next step replaces these sources with the charge pump's core
IUP 0 dum dc {ipump}
IDN dum 0 dc {ipump}

.control
set num_threads=1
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

* The unbalanced points are reached by sweeping one source from the balanced pump to zero, each
* point starting from the last: a cold operating point with the buffer sinking converged only by
* ngspice's transient fallback at ss_cold.

* buffer sourcing DN's current
dc IUP $&ipump 0 -1u
let deviation = abs(v(dum) - v(vctrl))
let sourcing = deviation[length(deviation) - 1]

* buffer sinking UP's current
dc IDN $&ipump 0 -1u
let deviation = abs(v(dum) - v(vctrl))
let sinking = deviation[length(deviation) - 1]
compose deviation_dc values $&op1.deviation $&dc1.sourcing $&dc2.sinking
let track_dc_pct = vecmax(deviation_dc) / op1.v(vctrl) * 100
echo "track_dc_pct = $&track_dc_pct"

* power-down, with the pump steered away from DUM: its ideal sources would otherwise face the
* buffer's off output, which holds no DC level
alter IUP dc=0
alter IDN dc=0
alter VEN dc=0
op
let ipd_na = -i(vdd) * 1e9
echo "ipd_na = $&ipd_na"
.endc
.end
