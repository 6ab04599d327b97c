headroom: the switches' drops, the sources' and cascodes' saturation and gm/ID in cp_core
* Run on the schematic only (signoff sim signoff/cp_headroom.toml headroom --schematic), since it
* reads the devices' own operating points. With VCTRL held at {vctrl} and the buffer holding DUM,
* UP alone is on, then DN alone. Saturation is VDS less the model's vdss, in mV; a drop is the
* switch's, from its common node to VCTRL.

.param ipump=20u istep=1u
.csparam supply={vdd}
.csparam ipump={ipump}
.csparam istep={istep}

VDD vdd 0 dc {vdd}
VDDP vddp 0 dc {vdd}
VEN en 0 dc {vdd}
IREF vddp iref dc {ipump}
XPUMP iref up dn vctrl dum vddp 0 cp_core
XDUT vctrl dum dum en vdd 0 cp_opamp
XDUM dum 0 cp_dum_cap
VCTRL vctrl 0 dc {vctrl}
VUP up 0 dc 0
VDN dn 0 dc 0

.control
set num_threads=1
* Each operating point is the last of a ramp of IREF, as in the cp bench; a device's own
* figures hold that last point only.
alter VUP dc=$&supply
dc IREF $&istep $&ipump $&istep
let last = length(v(vctrl)) - 1
let drop_up_mv = (v(xpump.pu)[last] - v(vctrl)[last]) * 1e3
let sat_mp2_mv = (abs(@n.xpump.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xpump.xmp2.nsg13_lv_pmos[vdss])) * 1e3
let sat_mp2c_mv = (abs(@n.xpump.xmp2c.nsg13_lv_pmos[vds]) - abs(@n.xpump.xmp2c.nsg13_lv_pmos[vdss])) * 1e3
let gmid_mp2 = @n.xpump.xmp2.nsg13_lv_pmos[gm] / abs(@n.xpump.xmp2.nsg13_lv_pmos[ids])
let gmid_mp2c = @n.xpump.xmp2c.nsg13_lv_pmos[gm] / abs(@n.xpump.xmp2c.nsg13_lv_pmos[ids])
echo "drop_up_mv = $&drop_up_mv"
echo "sat_mp2_mv = $&sat_mp2_mv"
echo "sat_mp2c_mv = $&sat_mp2c_mv"
echo "gmid_mp2 = $&gmid_mp2"
echo "gmid_mp2c = $&gmid_mp2c"

alter VUP dc=0
alter VDN dc=$&supply
dc IREF $&istep $&ipump $&istep
let last = length(v(vctrl)) - 1
let drop_dn_mv = (v(vctrl)[last] - v(xpump.pd)[last]) * 1e3
let sat_mn2_mv = (abs(@n.xpump.xmn2.nsg13_lv_nmos[vds]) - abs(@n.xpump.xmn2.nsg13_lv_nmos[vdss])) * 1e3
let sat_mn2c_mv = (abs(@n.xpump.xmn2c.nsg13_lv_nmos[vds]) - abs(@n.xpump.xmn2c.nsg13_lv_nmos[vdss])) * 1e3
let sat_mn1_mv = (abs(@n.xpump.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xpump.xmn1.nsg13_lv_nmos[vdss])) * 1e3
let gmid_mn2 = @n.xpump.xmn2.nsg13_lv_nmos[gm] / abs(@n.xpump.xmn2.nsg13_lv_nmos[ids])
let gmid_mn2c = @n.xpump.xmn2c.nsg13_lv_nmos[gm] / abs(@n.xpump.xmn2c.nsg13_lv_nmos[ids])
let gmid_mn1c = @n.xpump.xmn1c.nsg13_lv_nmos[gm] / abs(@n.xpump.xmn1c.nsg13_lv_nmos[ids])
let ipump_ua = abs(@n.xpump.xmn2.nsg13_lv_nmos[ids]) * 1e6
echo "drop_dn_mv = $&drop_dn_mv"
echo "sat_mn2_mv = $&sat_mn2_mv"
echo "sat_mn2c_mv = $&sat_mn2c_mv"
echo "sat_mn1_mv = $&sat_mn1_mv"
echo "gmid_mn2 = $&gmid_mn2"
echo "gmid_mn2c = $&gmid_mn2c"
echo "gmid_mn1c = $&gmid_mn1c"
echo "ipump_ua = $&ipump_ua"
.endc
.end
