* opamp_cc: written by echpole build from echpole/src/layout/cells/cc.rs; do not edit
.subckt opamp_cc TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=14.09u l=14.09u
XC2 TOP BOTTOM cap_cmim w=14.09u l=14.09u
.ends
