model: the Verilog-A model beside the extracted op-amp, each a follower at vcm into cload
* Each loop is broken at its VINN by the double injection of the ac bench, in the same two AC
* runs, and the figures are the model's less the op-amp's (ugf_ratio, the model's over the
* op-amp's). The card is the tt corner's; benches/model.sh runs the deck at another corner with
* that corner's card. The model then runs the dc and wake set-ups on its own supply and enable.

VDD vdd 0 dc {vdd}
VEN en 0 dc {vdd}
VINP inp 0 dc {vcm}

XDUT inp inn out en vdd 0 opamp
CL out 0 {cload}
VINJ inn out dc 0 ac 1
IINJ 0 inn dc 0 ac 0

VDDM vddm 0 dc {vdd}
VENM enm 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})
NMODEL inp innm outm enm vddm 0 opamp_va_tt
CLM outm 0 {cload}
VINJM innm outm dc 0 ac 1
IINJM 0 innm dc 0 ac 0
.ic v(outm)=0

.control
set num_threads=1
op
let model_idd_ua = -i(vddm) * 1e6
echo "model_idd_ua = $&model_idd_ua"
let final = v(outm)
ac dec 50 1 1G
let tv = -v(out) / v(inn)
let tvm = -v(outm) / v(innm)
alter @VINJ[acmag]=0
alter @IINJ[acmag]=1
alter @VINJM[acmag]=0
alter @IINJM[acmag]=1
ac dec 50 1 1G
let r = ac2.i(vinj)
let rm = ac2.i(vinjm)
let loop = (ac1.tv * r - 1 + r) / ((ac1.tv + 2) * (1 - r) + r)
let loopm = (ac1.tvm * rm - 1 + rm) / ((ac1.tvm + 2) * (1 - rm) + rm)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let loopm_db = db(loopm)
let loopm_deg = 180 / pi * cph(loopm)
meas ac gain_low find loop_db at=1
meas ac crossover when loop_db=0
meas ac phase_at_crossover find loop_deg when loop_db=0
meas ac model_gain_low find loopm_db at=1
meas ac model_crossover when loopm_db=0
meas ac model_phase_at_crossover find loopm_deg when loopm_db=0
let dc_gain_db = gain_low
let ugf_mhz = crossover / 1e6
let pm_deg = 180 + phase_at_crossover
let model_dc_gain_db = model_gain_low
let model_ugf_mhz = model_crossover / 1e6
let model_pm_deg = 180 + model_phase_at_crossover
let gain_err_db = model_dc_gain_db - dc_gain_db
let ugf_ratio = model_ugf_mhz / ugf_mhz
let pm_err_deg = model_pm_deg - pm_deg
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "model_dc_gain_db = $&model_dc_gain_db"
echo "model_ugf_mhz = $&model_ugf_mhz"
echo "model_pm_deg = $&model_pm_deg"
if real(loop[0]) > 0 & real(loopm[0]) > 0
  echo "gain_err_db = $&gain_err_db"
  echo "ugf_ratio = $&ugf_ratio"
  echo "pm_err_deg = $&pm_err_deg"
else
  echo "model: a loop is positive feedback at low frequency, so it has no phase margin"
end

* the wake set-up, EN rising at 100 ns with VOUT at 0 V
tran 0.5n 3u
let final = op1.final
let band = 0.01 * abs(final)
let half = v(vddm)[0] / 2
let error = abs(v(outm) - final)
meas tran t_en when v(enm)=$&half rise=1
let last = length(error) - 1
if error[last] < band
  meas tran t_in when error=$&band cross=last
  let model_t_settle_ns = (t_in - t_en) * 1e9
  echo "model_t_settle_ns = $&model_t_settle_ns"
else
  echo "model: VOUT of the model ends outside the 1 % band"
end

* the power-down set-up
alter VENM dc=0
op
let model_ipd_na = -i(vddm) * 1e9
echo "model_ipd_na = $&model_ipd_na"
.endc

.end
