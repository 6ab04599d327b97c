# A buffer study of two corners at vctrl 0.3 and 0.9 V: a stretch row and a two-sided row of the
# buffer, the tracking at DC with its bound, and the tracking through pulses printed only
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[spec]]
name = "buffer_dc_gain"
figure = "cploop.dc_gain_db"
min = 60
unit = "dB"
stretch = true
at = {vctrl = [0.3, 0.9]}

[[spec]]
name = "buffer_input_offset"
figure = "cpdc.vos_mv"
min = -6
max = 6
unit = "mV"
at = {vctrl = [0.3, 0.9]}

[[spec]]
name = "dum_tracking_dc"
figure = "cpdc.track_dc_pct"
max = 1
unit = "%"
at = {vctrl = [0.3, 0.9]}

[[spec]]
name = "dum_tracking_pulse"
figure = "cploop.track_pulse_pct"
unit = "%"
stretch = true
at = {vctrl = [0.3, 0.9]}
