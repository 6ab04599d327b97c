* opamp_rc: written by echpole build from echpole/src/layout/cells/rc.rs; do not edit
* sized from signoff/opamp.limits.toml for CL 1 pF and a UGF limit of 20 MHz
.subckt opamp_rc A B VSS
XR1 A r1 VSS rppd w=1u l=8.505u b=0
XR2 r1 r2 VSS rppd w=1u l=8.505u b=0
XR3 r2 r3 VSS rppd w=1u l=8.505u b=0
XR4 r3 r4 VSS rppd w=1u l=8.505u b=0
XR5 r4 B VSS rppd w=1u l=8.505u b=0
.ends
