* cp_opamp_bias: written by echpole build from echpole/src/layout/cells/bias.rs; do not edit
* sized from signoff/chargepump.limits.toml for CL 0.6211 pF and a UGF limit of 20 MHz
.subckt cp_opamp_bias EN NBIAS VDD VSS
XMB1 NBIAS NBIAS mb1foot VSS sg13_lv_nmos w=5u l=2u ng=2
XMFB mb1foot EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMB2 pbias NBIAS nrb VSS sg13_lv_nmos w=20u l=2u ng=8
XRB1 nrb rb1 VSS rppd w=1u l=9.64u b=0
XRB2 rb1 rb2 VSS rppd w=1u l=9.64u b=0
XRB3 rb2 rb3 VSS rppd w=1u l=9.64u b=0
XRB4 rb3 rb4 VSS rppd w=1u l=9.64u b=0
XRB5 rb4 rb5 VSS rppd w=1u l=9.64u b=0
XRB6 rb5 rbfoot VSS rppd w=1u l=9.64u b=0
XMFR rbfoot EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMB3 pbias pbias VDD VDD sg13_lv_pmos w=7.5u l=2u ng=3
XMB4 NBIAS pbias VDD VDD sg13_lv_pmos w=7.5u l=2u ng=3
XMS1 nstart enb VDD VDD sg13_lv_pmos w=0.5u l=40u ng=1
XMS2 nstart NBIAS VSS VSS sg13_lv_nmos w=5u l=2u ng=1
XMS3 pbias nstart NBIAS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMS4 nstart enb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMI1 enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMI2 enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 pbias EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XMP4 NBIAS enb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends
