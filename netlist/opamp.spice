* opamp: written by echpole build from echpole/src/cells/opamp.rs; do not edit
.subckt opamp VINP VINN VOUT EN VDD VSS
XPAIR mir n1 VINN VINP tail VSS opamp_pair
XMIRROR mir n1 VDD opamp_mirror
XM5 tail nbias VSS VSS sg13_lv_nmos w=7.5u l=2u ng=3
XM6 VOUT n1 VDD VDD sg13_lv_pmos w=47.5u l=0.5u ng=19
XM7 VOUT nbias VSS VSS sg13_lv_nmos w=45u l=8u ng=18
XRC n1 ncc VSS rppd w=1u l=52.16u b=0
XCC ncc VOUT cap_cmim w=18.205u l=18.205u
XMB1 nbias nbias VSS VSS sg13_lv_nmos w=5u l=2u ng=2
XMB2 pbias nbias nrb VSS sg13_lv_nmos w=20u l=2u ng=8
XRB nrb VSS VSS rppd w=1u l=59.275u b=0
XMB3 pbias pbias VDD VDD sg13_lv_pmos w=7.5u l=2u ng=3
XMB4 nbias pbias VDD VDD sg13_lv_pmos w=7.5u l=2u ng=3
XMS1 nstart enb VDD VDD sg13_lv_pmos w=0.5u l=40u ng=1
XMS2 nstart nbias VSS VSS sg13_lv_nmos w=5u l=2u ng=1
XMS3 pbias nstart nbias VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMS4 nstart enb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMI1 enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMI2 enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 pbias EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XMP2 mir EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XMP3 n1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XMP4 nbias enb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends
