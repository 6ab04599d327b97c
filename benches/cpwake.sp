cpwake: time from EN rising to DUM within 1 % of VCTRL
* The band is around VCTRL itself, not around DUM's final value, so an offset or a buffer that
* never starts cannot look settled. The run starts with EN low and DUM at 0 V, EN rises at
* 100 ns, and the figure runs from EN's midpoint to the last entry of DUM into the band. It is
* not printed when the run ends outside the band.

.param ipump=20u
* the four switches' drain capacitance and DUM's wiring, at the heaviest corner of the sizing's
* estimate (reports/cp_opamp_sizing.md), until the charge pump's core is drawn
.param cswitch=62f

VDD vdd 0 dc {vdd}
VEN en 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})
VCTRL vctrl 0 dc {vctrl}
XDUT vctrl dum dum en vdd 0 cp_opamp
XDUM dum 0 cp_dum_cap
CSWITCH dum 0 {cswitch}
.ic v(dum)=0

* Both pump currents run from the start and cancel, so DUM carries no net current while the
* buffer is off and keeps its 0 V until EN rises, and the operating point stays well posed. The
* next step replaces these sources with the charge pump's core.
IUP 0 dum dc {ipump}
IDN dum 0 dc {ipump}

.control
set num_threads=1
tran 0.5n 3u
* the transient, for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata cpwake.data v(dum) v(en)
let band = 0.01 * v(vctrl)[0]
let half = v(vdd)[0] / 2
let error = abs(v(dum) - v(vctrl))
meas tran t_en when v(en)=$&half rise=1
let last = length(error) - 1
if error[last] < band
  meas tran t_in when error=$&band cross=last
  let t_settle_ns = (t_in - t_en) * 1e9
  echo "t_settle_ns = $&t_settle_ns"
else
  echo "cpwake: DUM ends outside the 1 % band around VCTRL"
end
.endc
.end
