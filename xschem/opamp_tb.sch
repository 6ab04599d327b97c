v {xschem version=3.4.7 file_version=1.2
* sized from signoff/opamp.limits.toml for CL 1 pF and a UGF limit of 20 MHz
* opamp_tb: written by echpole build from echpole/src/views/xschem.rs; do not edit
}
G {}
K {}
V {}
S {}
E {}
T {The op-amp as a follower at vcm into cload, EN at VDD. VINJ and IINJ break the loop at VINN
for the DC loop gain, as benches/ac.sp does, and are open at DC for the offset VOUT - VINP.} -420 -300 0 0 0.3 0.3 {}
N -120 -40 -160 -40 {lab=inp}
N -120 40 -160 40 {lab=inn}
N 160 0 200 0 {lab=out}
N -120 80 -160 80 {lab=en}
N 0 -100 0 -140 {lab=vdd}
N 0 100 0 140 {lab=GND}
C {opamp.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -160 -40 0 0 {name=p1 lab=inp}
C {devices/lab_pin.sym} -160 40 0 0 {name=p2 lab=inn}
C {devices/lab_pin.sym} 200 0 0 1 {name=p3 lab=out}
C {devices/lab_pin.sym} -160 80 0 0 {name=p4 lab=en}
C {devices/lab_pin.sym} 0 -140 0 1 {name=p5 lab=vdd}
C {devices/gnd.sym} 0 140 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -420 320 0 0 {name=VDD value="dc \{vdd\}"}
C {devices/lab_pin.sym} -420 290 0 1 {name=p7 lab=vdd}
C {devices/gnd.sym} -420 350 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} -280 320 0 0 {name=VEN value="dc \{vdd\}"}
C {devices/lab_pin.sym} -280 290 0 1 {name=p9 lab=en}
C {devices/gnd.sym} -280 350 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} -140 320 0 0 {name=VINP value="dc \{vcm\}"}
C {devices/lab_pin.sym} -140 290 0 1 {name=p11 lab=inp}
C {devices/gnd.sym} -140 350 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} 0 320 0 0 {name=VINJ value="dc 0 ac 1"}
C {devices/lab_pin.sym} 0 290 0 1 {name=p13 lab=inn}
C {devices/lab_pin.sym} 0 350 0 1 {name=p14 lab=out}
C {devices/isource.sym} 140 320 0 0 {name=IINJ value="dc 0 ac 0"}
C {devices/gnd.sym} 140 290 2 0 {name=l15 lab=GND}
C {devices/lab_pin.sym} 140 350 0 1 {name=p16 lab=inn}
C {devices/capa.sym} 280 320 0 0 {name=CL value="\{cload\}" m=1}
C {devices/lab_pin.sym} 280 290 0 1 {name=p17 lab=out}
C {devices/gnd.sym} 280 350 0 0 {name=l18 lab=GND}
C {devices/code_shown.sym} 520 -260 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {devices/code_shown.sym} 520 -100 0 0 {name=CELLS only_toplevel=true
format="tcleval( @value )"
value=".include [file normalize [file dirname [xschem get schname]]/../netlist/opamp_pair.spice]
.include [file normalize [file dirname [xschem get schname]]/../netlist/opamp_mirror.spice]
.include [file normalize [file dirname [xschem get schname]]/../netlist/opamp_rc.spice]
.include [file normalize [file dirname [xschem get schname]]/../netlist/opamp_cc.spice]
.include [file normalize [file dirname [xschem get schname]]/../netlist/opamp_bias.spice]
.include [file normalize [file dirname [xschem get schname]]/../netlist/opamp.spice]
"}
C {devices/code_shown.sym} 520 120 0 0 {name=NGSPICE only_toplevel=true
value=".temp 27
.param vdd=1.2 vcm=0.6 cload=1e-12
.control
set num_threads=1
op
let vos_mv = (v(out) - v(inp)) * 1e3
echo \\"vos_mv = $&vos_mv\\"
* Tv from the voltage injection, then r, the injected current's part toward VOUT; the loop
* gain T = (Tv Ti - 1)/(Tv + Ti + 2) with Ti = r/(1 - r), at 1 Hz as benches/ac.sp reads it
ac lin 1 1 1
let tv = -v(out) / v(inn)
alter @VINJ[acmag]=0
alter @IINJ[acmag]=1
ac lin 1 1 1
let r = ac2.i(vinj)
let loop = (ac1.tv * r - 1 + r) / ((ac1.tv + 2) * (1 - r) + r)
let dc_gain_db = db(loop)
echo \\"dc_gain_db = $&dc_gain_db\\"
.endc
"}
