# cp_core: a hand-made test input with plausible sizes, not a sizing (MP5 and MN5 carry a quarter of the pump current)

[device.MN1]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 2
fingers = 8
current_ua = 20.0

[device.MN1C]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 1
fingers = 8
current_ua = 20.0

[device.MN2]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 2
fingers = 8
current_ua = 20.0

[device.MN2C]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 1
fingers = 8
current_ua = 20.0

[device.MN4]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 2
fingers = 8
current_ua = 20.0

[device.MN4C]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 1
fingers = 8
current_ua = 20.0

[device.MP1]
model = "sg13_lv_pmos"
finger_width_um = 2.5
length_um = 2
fingers = 24
current_ua = 20.0

[device.MP1C]
model = "sg13_lv_pmos"
finger_width_um = 2.5
length_um = 1
fingers = 24
current_ua = 20.0

[device.MP2]
model = "sg13_lv_pmos"
finger_width_um = 2.5
length_um = 2
fingers = 24
current_ua = 20.0

[device.MP2C]
model = "sg13_lv_pmos"
finger_width_um = 2.5
length_um = 1
fingers = 24
current_ua = 20.0

[device.MNB]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 8
fingers = 1
current_ua = 5.0

[device.MP5]
model = "sg13_lv_pmos"
finger_width_um = 2.5
length_um = 2
fingers = 6
current_ua = 5.0

[device.MPB]
model = "sg13_lv_pmos"
finger_width_um = 2.5
length_um = 8
fingers = 2
current_ua = 5.0

[device.MN5]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 2
fingers = 2
current_ua = 5.0

[device.MUP]
model = "sg13_lv_pmos"
finger_width_um = 2.5
length_um = 0.13
fingers = 8
current_ua = 20.0

[device.MUPB]
model = "sg13_lv_pmos"
finger_width_um = 2.5
length_um = 0.13
fingers = 8
current_ua = 20.0

[device.MDN]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 0.13
fingers = 4
current_ua = 20.0

[device.MDNB]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 0.13
fingers = 4
current_ua = 20.0

[device.MI1P]
model = "sg13_lv_pmos"
finger_width_um = 2
length_um = 0.13
fingers = 1
current_ua = 0.0

[device.MI1N]
model = "sg13_lv_nmos"
finger_width_um = 1
length_um = 0.13
fingers = 1
current_ua = 0.0

[device.MI2P]
model = "sg13_lv_pmos"
finger_width_um = 2
length_um = 0.13
fingers = 1
current_ua = 0.0

[device.MI2N]
model = "sg13_lv_nmos"
finger_width_um = 1
length_um = 0.13
fingers = 1
current_ua = 0.0

[device.MI3P]
model = "sg13_lv_pmos"
finger_width_um = 2
length_um = 0.13
fingers = 1
current_ua = 0.0

[device.MI3N]
model = "sg13_lv_nmos"
finger_width_um = 1
length_um = 0.13
fingers = 1
current_ua = 0.0

[device.MI4P]
model = "sg13_lv_pmos"
finger_width_um = 2
length_um = 0.13
fingers = 1
current_ua = 0.0

[device.MI4N]
model = "sg13_lv_nmos"
finger_width_um = 1
length_um = 0.13
fingers = 1
current_ua = 0.0
