* cp_opamp: written by echpole build from echpole/src/layout/cells/opamp.rs; do not edit
* sized from signoff/chargepump.limits.toml for CL 0.6211 pF and a UGF limit of 20 MHz
.subckt cp_opamp VINP VINN VOUT EN VDD VSS
XPAIR mir n1 VINN VINP tail VSS cp_opamp_pair
XMIRROR mir n1 EN VDD VSS cp_opamp_mirror
XM5 tail nbias foot VSS sg13_lv_nmos w=12.5u l=2u ng=5
XM6 VOUT n1 VDD VDD sg13_lv_pmos w=155u l=0.5u ng=62
XMP3 n1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XM7 VOUT nbias foot VSS sg13_lv_nmos w=122.5u l=8u ng=49
XMF foot EN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=12
XRC n1 ncc VSS cp_opamp_rc
XCC ncc VOUT cp_opamp_cc
XBIAS EN nbias VDD VSS cp_opamp_bias
.ends
