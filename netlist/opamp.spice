* opamp: written by echpole build from echpole/src/layout/cells/opamp.rs; do not edit
* sized from signoff/opamp.limits.toml for CL 1 pF and a UGF limit of 20 MHz
.subckt opamp VINP VINN VOUT EN VDD VSS
XPAIR mir n1 VINN VINP tail VSS opamp_pair
XMIRROR mir n1 EN VDD VSS opamp_mirror
XM5 tail nbias foot VSS sg13_lv_nmos w=10u l=2u ng=4
XM6 VOUT n1 VDD VDD sg13_lv_pmos w=35u l=0.5u ng=14
XMP3 n1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XM7 VOUT nbias foot VSS sg13_lv_nmos w=67.5u l=8u ng=27
XMF foot EN VSS VSS sg13_lv_nmos w=7u l=0.13u ng=7
XRC n1 ncc VSS opamp_rc
XCC ncc VOUT opamp_cc
XBIAS EN nbias VDD VSS opamp_bias
.ends
