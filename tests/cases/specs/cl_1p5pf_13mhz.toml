# A specification of the family for the sizing's tests and `make design`: CL 1.5 pF, UGF limit 13 MHz (19.5 MHz·pF), the other rows as locked
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {cload = 1.5e-12, vcm = 0.6}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
params = {cload = 1.5e-12, vcm = 0.6}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125
params = {cload = 1.5e-12, vcm = 0.6}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40
params = {cload = 1.5e-12, vcm = 0.6}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 125
params = {cload = 1.5e-12, vcm = 0.6}

[[spec]]
name = "dc_gain"
figure = "ac.dc_gain_db"
min = 60
unit = "dB"
cell = "opamp"

[[spec]]
name = "unity_gain_frequency"
figure = "ac.ugf_mhz"
min = 13
unit = "MHz"
cell = "opamp"

[[spec]]
name = "phase_margin"
figure = "ac.pm_deg"
min = 60
unit = "deg"
about = "loop gain broken by a probe in unity-gain feedback"
cell = "opamp"

[[spec]]
name = "supply_current"
figure = "dc.idd_ua"
max = 150
unit = "uA"
cell = "opamp"

[[spec]]
name = "wake_time"
figure = "wake.t_settle_ns"
max = 1000
unit = "ns"
about = "from EN rising to the output within 1% of its final value"
cell = "opamp"

[[spec]]
name = "input_offset"
figure = "dc.vos_mv"
min = -6
max = 6
samples = 40
statistic = "3sigma"
unit = "mV"
cell = "opamp"

[[spec]]
name = "psrr_1mhz"
figure = "psrr.psrr_1mhz_db"
min = 30
unit = "dB"
stretch = true
cell = "opamp"

[[spec]]
name = "input_noise_100khz"
figure = "noise.vn_100khz_nv"
max = 40
unit = "nV/rtHz"
stretch = true
cell = "opamp"

[[spec]]
name = "powerdown_current"
figure = "dc.ipd_na"
max = 100
unit = "nA"
stretch = true
cell = "opamp"

[[spec]]
name = "area"
figure = "opamp.area_um2"
max = 20000
unit = "um2"
stretch = true

[[spec]]
name = "model_gain_error"
figure = "model.gain_err_db"
min = -3
max = 3
unit = "dB"
about = "Verilog-A model against the transistor-level AC result"
corners = ["tt"]
reason = "the Verilog-A model is characterised at the typical corner"
cell = "opamp"

[[spec]]
name = "model_ugf_ratio"
figure = "model.ugf_ratio"
min = 0.75
max = 1.33
about = "Verilog-A model over the transistor-level AC result"
corners = ["tt"]
reason = "the Verilog-A model is characterised at the typical corner"
cell = "opamp"

[[spec]]
name = "model_pm_error"
figure = "model.pm_err_deg"
min = -10
max = 10
unit = "deg"
about = "Verilog-A model against the transistor-level AC result"
corners = ["tt"]
reason = "the Verilog-A model is characterised at the typical corner"
cell = "opamp"
