# A small configuration of the op-amp's benches at two corners, for the datasheet's tests. The
# benches' data files of its run in build/signoff/case are written by
# tests/cases/datasheet/make_run.py from closed forms, and its values.csv, table.md and
# report.json by hand from the same forms, so every plotted point can be held to the figure that
# values.csv gives: the loop gain A0/((1 + jf/10 kHz)(1 + jf/p2)) with A0 of
# 3000 and 2500 and p2 of 60 MHz and 50 MHz, VOUT rising to 0.6 V with a time constant of 40 ns
# and 60 ns from 101 ns, the PSRR 66 dB and 64 dB falling above 20 kHz and 25 kHz, and the noise
# 20 nV and 24 nV times sqrt(1 + fc/f) with fc of 200 kHz and 300 kHz.
include = "signoff/case.limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[bench]]
name = "wake"
deck = "benches/wake.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "model"
command = "bash benches/model.sh"
cell = "opamp"
