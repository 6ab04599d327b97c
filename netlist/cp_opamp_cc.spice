* cp_opamp_cc: written by echpole build from echpole/src/layout/cells/cc.rs; do not edit
* sized from signoff/chargepump.limits.toml for CL 0.6211 pF and a UGF limit of 20 MHz
.subckt cp_opamp_cc TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=14.34u l=14.34u
XC2 TOP BOTTOM cap_cmim w=14.34u l=14.34u
.ends
