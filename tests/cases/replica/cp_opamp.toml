# A hand-made copy of the op-amp's sizing (build/sizing/opamp.toml) with the replica's keys
# cell and dum_cap_f added, from which the replica's views are built until cp_opamp is sized.

cell = "cp_opamp"
dum_cap_f = 2e-13

[origin]
limits = "signoff/opamp.limits.toml"
cload_pf = 1.0
ugf_limit_mhz = 20.0

[device.M1]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 3
fingers = 8
current_ua = 4.6132

[device.M3]
model = "sg13_lv_pmos"
finger_width_um = 2.5
length_um = 1
fingers = 4
current_ua = 4.6132

[device.M5]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 2
fingers = 4
current_ua = 9.2264

[device.M6]
model = "sg13_lv_pmos"
finger_width_um = 2.5
length_um = 0.5
fingers = 14
current_ua = 27.6791

[device.M7]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 8
fingers = 27
current_ua = 27.6791

[device.Mb1]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 2
fingers = 2
current_ua = 5.0000

[device.Mb2]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 2
fingers = 8
current_ua = 5.0000

[device.Mb3]
model = "sg13_lv_pmos"
finger_width_um = 2.5
length_um = 2
fingers = 3
current_ua = 5.0000

[passive]
cc_f = 6.000000e-13
rc_ohm = 1.127550e4
rc_gm6 = 5
rb_ohm = 1.528008e4
core_ratio = 4

[model.tt]
gm1 = 9.841333e-5
cdg1 = 9.389036e-14
itail = 9.742723e-6
rds1 = 3.073256e5
c1 = 1.574592e-13
gm3 = 7.332921e-5
cm = 1.497569e-13
cdg4 = 2.436389e-14
cgd4 = 3.800000e-15
gm6 = 4.298034e-4
rds2 = 1.145515e5
c2 = 2.013727e-13
cgd6 = 1.330000e-14
cdg6 = 4.409186e-14
i7 = 2.640315e-5
vdsat6 = 1.228615e-1
vdsat7 = 1.592360e-1
cc = 6.058000e-13
rc = 1.127550e4
crc = 3.402750e-15
idd = 4.657516e-5
ipd = 2.480940e-10
tdelay = 2.563199e-7
tstart = 5.494696e-8
vn_white = 1.979681e-8
vn_flicker = 7.216017e-11

[model.ss_cold]
gm1 = 9.201678e-5
cdg1 = 8.332322e-14
itail = 6.667249e-6
rds1 = 3.815291e5
c1 = 1.587823e-13
gm3 = 6.752282e-5
cm = 1.451510e-13
cdg4 = 2.320066e-14
cgd4 = 3.800000e-15
gm6 = 4.880002e-4
rds2 = 1.002635e5
c2 = 1.888075e-13
cgd6 = 1.330000e-14
cdg6 = 4.532808e-14
i7 = 2.507724e-5
vdsat6 = 1.027755e-1
vdsat7 = 1.273632e-1
cc = 6.058000e-13
rc = 1.116732e4
crc = 3.402750e-15
idd = 3.956914e-5
ipd = 4.596030e-13
tdelay = 3.958462e-7
tstart = 5.367117e-8
vn_white = 1.798564e-8
vn_flicker = 5.460477e-11

[model.ss_hot]
gm1 = 9.120578e-5
cdg1 = 1.045835e-13
itail = 1.324957e-5
rds1 = 2.739356e5
c1 = 1.539321e-13
gm3 = 7.279968e-5
cm = 1.477237e-13
cdg4 = 2.386983e-14
cgd4 = 3.800000e-15
gm6 = 4.094800e-4
rds2 = 1.165896e5
c2 = 2.136747e-13
cgd6 = 1.330000e-14
cdg6 = 4.260447e-14
i7 = 3.342522e-5
vdsat6 = 1.632569e-1
vdsat7 = 2.362261e-1
cc = 6.058000e-13
rc = 1.150667e4
crc = 3.402750e-15
idd = 6.070205e-5
ipd = 1.914480e-9
tdelay = 2.066757e-7
tstart = 6.157801e-8
vn_white = 2.404203e-8
vn_flicker = 1.259072e-10

[model.ff_cold]
gm1 = 1.068417e-4
cdg1 = 9.016187e-14
itail = 7.856856e-6
rds1 = 3.354607e5
c1 = 1.617117e-13
gm3 = 7.571902e-5
cm = 1.537117e-13
cdg4 = 2.531166e-14
cgd4 = 3.800000e-15
gm6 = 4.492074e-4
rds2 = 1.134709e5
c2 = 1.976569e-13
cgd6 = 1.330000e-14
cdg6 = 4.558333e-14
i7 = 2.172196e-5
vdsat6 = 9.671240e-2
vdsat7 = 1.169414e-1
cc = 6.058000e-13
rc = 1.116732e4
crc = 3.402750e-15
idd = 3.798401e-5
ipd = 5.025150e-11
tdelay = 3.004611e-7
tstart = 5.139358e-8
vn_white = 1.656996e-8
vn_flicker = 4.489033e-11

[model.ff_hot]
gm1 = 1.017629e-4
cdg1 = 1.119538e-13
itail = 1.489294e-5
rds1 = 2.420276e5
c1 = 1.577391e-13
gm3 = 8.031172e-5
cm = 1.553109e-13
cdg4 = 2.569903e-14
cgd4 = 3.800000e-15
gm6 = 4.049984e-4
rds2 = 1.226920e5
c2 = 2.231424e-13
cgd6 = 1.330000e-14
cdg6 = 4.321547e-14
i7 = 3.175384e-5
vdsat6 = 1.568097e-1
vdsat7 = 2.250423e-1
cc = 6.058000e-13
rc = 1.150667e4
crc = 3.402750e-15
idd = 6.146094e-5
ipd = 5.918490e-8
tdelay = 1.597008e-7
tstart = 6.189310e-8
vn_white = 2.270386e-8
vn_flicker = 1.083060e-10
