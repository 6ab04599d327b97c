cpwake: time from EN rising to DUM within 1 % of VCTRL
* The band is around VCTRL itself, not around DUM's final value, so an offset or a buffer that
* never starts cannot look settled. The run starts with EN low and DUM at 0 V, EN rises at
* 100 ns, and the figure runs from EN's midpoint to the last entry of DUM into the band. It is
* not printed when the run ends outside the band.

.param ipump=20u

VDD vdd 0 dc {vdd}
VDDP vddp 0 dc {vdd}
VEN en 0 dc 0 pwl(0 0 100n 0 101n {vdd})
VCTRL vctrl 0 dc {vctrl}
IREF vddp iref dc {ipump}
VUP up 0 dc 0
VDN dn 0 dc 0
XPUMP iref up dn vctrl dum vddp 0 cp_core
XDUT vctrl dum dum en vdd 0 cp_opamp
XDUM dum 0 cp_dum_cap

* DUM is clamped to 0 V until t = 0 rather than set by .ic: at ss_cold the operating point falls
* back to ngspice's transient operating point, which leaves .ic behind. cp_core steers both pump
* currents to DUM, and near 0 V the DN sink has no headroom, so the UP current lifts DUM by some
* 0.1 V before the buffer starts.
SCLAMP dum 0 clamp 0 swclamp
VCLAMP clamp 0 dc 1 pwl(0 1 50p 0)
.model swclamp sw vt=0.5 vh=0 ron=1m roff=1e13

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
