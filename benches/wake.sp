wake: time from EN rising to VOUT within 1 % of its final value
* The final value is VOUT of the operating point with EN high, so a core that never starts
* cannot look settled. The run starts with EN low and VOUT at 0 V, EN rises at 100 ns, and the
* figure runs from EN's midpoint to the last entry of VOUT into the band. It is not printed when
* the run ends outside the band.

VDD vdd 0 dc {vdd}
VEN en 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})
VINP inp 0 dc {vcm}
XDUT inp out out en vdd 0 opamp
CL out 0 {cload}
.ic v(out)=0

.control
set num_threads=1
op
let final = v(out)
tran 0.5n 3u
* the transient, for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata wake.data v(out) v(en)
let final = op1.final
let band = 0.01 * abs(final)
let half = v(vdd)[0] / 2
let error = abs(v(out) - final)
meas tran t_en when v(en)=$&half rise=1
let last = length(error) - 1
if error[last] < band
  meas tran t_in when error=$&band cross=last
  let t_settle_ns = (t_in - t_en) * 1e9
  echo "t_settle_ns = $&t_settle_ns"
else
  echo "wake: VOUT ends outside the 1 % band"
end
.endc
.end
