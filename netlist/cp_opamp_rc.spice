* cp_opamp_rc: written by echpole build from echpole/src/layout/cells/rc.rs; do not edit
* sized from signoff/chargepump.limits.toml for CL 0.6211 pF and a UGF limit of 20 MHz
.subckt cp_opamp_rc A B VSS
XR1 A r1 VSS rppd w=1u l=5.935u b=0
XR2 r1 r2 VSS rppd w=1u l=5.935u b=0
XR3 r2 B VSS rppd w=1u l=5.935u b=0
.ends
