dc: supply current with EN high and low, and the follower's input offset
* The op-amp runs as a follower at vcm, so its offset is VOUT - VINP.

VDD vdd 0 dc {vdd}
VEN en 0 dc {vdd}
VINP inp 0 dc {vcm}
XDUT inp out out en vdd 0 opamp
CL out 0 {cload}

.control
set num_threads=1
op
let idd_ua = -i(vdd) * 1e6
let vos_mv = (v(out) - v(inp)) * 1e3
echo "idd_ua = $&idd_ua"
echo "vos_mv = $&vos_mv"
* Sign-off keeps only mean ± 3σ of a mismatch row, so every sample also leaves its offset here
* for the datasheet's histogram and worst sample.
set wr_singlescale
set wr_vecnames
wrdata offset.data vos_mv
alter VEN dc=0
op
let ipd_na = -i(vdd) * 1e9
echo "ipd_na = $&ipd_na"
.endc
.end
