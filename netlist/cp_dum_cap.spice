* cp_dum_cap: written by echpole build from echpole/src/layout/cells/cc.rs; do not edit
* sized from signoff/chargepump.limits.toml for CL 0.6211 pF and a UGF limit of 20 MHz
.subckt cp_dum_cap TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=8.115u l=8.115u
XC2 TOP BOTTOM cap_cmim w=8.115u l=8.115u
.ends
