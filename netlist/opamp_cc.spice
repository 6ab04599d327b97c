* opamp_cc: written by echpole build from echpole/src/layout/cells/cc.rs; do not edit
* sized from signoff/opamp.limits.toml for CL 1 pF and a UGF limit of 20 MHz
.subckt opamp_cc TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=14.09u l=14.09u
XC2 TOP BOTTOM cap_cmim w=14.09u l=14.09u
.ends
