* cp_core: written by echpole build from echpole/src/layout/cells/cp_core.rs; do not edit
* drawn from sizing/cp_core.toml
.subckt cp_core IREF UP DN VCTRL DUM VDD VSS
XMN1 nr IREF VSS VSS sg13_lv_nmos w=300u l=3u ng=30
XMN1C IREF VBN nr VSS sg13_lv_nmos w=400u l=2u ng=40
XMN2 nd IREF VSS VSS sg13_lv_nmos w=300u l=3u ng=30
XMN2C PD VBN nd VSS sg13_lv_nmos w=200u l=2u ng=20
XMN4 n4 IREF VSS VSS sg13_lv_nmos w=300u l=3u ng=30
XMN4C PG VBN n4 VSS sg13_lv_nmos w=200u l=2u ng=20
XMP1 pr PG VDD VDD sg13_lv_pmos w=350u l=1u ng=35
XMP1C PG VBP pr VDD sg13_lv_pmos w=700u l=1u ng=70
XMP2 p2 PG VDD VDD sg13_lv_pmos w=350u l=1u ng=35
XMP2C PU VBP p2 VDD sg13_lv_pmos w=350u l=1u ng=35
XMNB VBN VBN VSS VSS sg13_lv_nmos w=5u l=3u ng=2
XMP5 VBN VBP VDD VDD sg13_lv_pmos w=10u l=2u ng=4
XMPB VBP VBP VDD VDD sg13_lv_pmos w=15u l=2u ng=6
XMN5 VBP IREF VSS VSS sg13_lv_nmos w=75u l=3u ng=10
XMUP VCTRL upg PU VDD sg13_lv_pmos w=10u l=0.13u ng=4
XMUPB DUM upbg PU VDD sg13_lv_pmos w=10u l=0.13u ng=4
XMDN VCTRL dng PD VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMDNB DUM dnbg PD VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMI1P upg UP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMI1N upg UP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMI2P upbg upg VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMI2N upbg upg VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMI3P dnbg DN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMI3N dnbg DN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMI4P dng dnbg VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMI4N dng dnbg VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
