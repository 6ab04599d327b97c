* cp_opamp: written by echpole build from echpole/src/layout/cells/opamp.rs; do not edit
* sized from signoff/chargepump.limits.toml for CL 0.2623 pF and a UGF limit of 20 MHz
.subckt cp_opamp VINP VINN VOUT EN VDD VSS
XPAIR mir n1 VINN VINP tail VSS cp_opamp_pair
XMIRROR mir n1 EN VDD VSS cp_opamp_mirror
XM5 tail nbias foot VSS sg13_lv_nmos w=10u l=2u ng=4
XM6 VOUT n1 VDD VDD sg13_lv_pmos w=175u l=0.5u ng=70
XMP3 n1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XM7 VOUT nbias foot VSS sg13_lv_nmos w=115u l=8u ng=46
XMF foot EN VSS VSS sg13_lv_nmos w=11u l=0.13u ng=11
XRC n1 ncc VSS cp_opamp_rc
XCC ncc VOUT cp_opamp_cc
XBIAS EN nbias VDD VSS cp_opamp_bias
.ends
