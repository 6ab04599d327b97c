noise: input-referred noise of the follower at 100 kHz
* The follower's gain from VINP is one, so its input noise is that of the op-amp. The figure at
* 10 MHz gives the thermal floor, without the flicker noise that adds at 100 kHz.

VDD vdd 0 dc {vdd}
VEN en 0 dc {vdd}
VINP inp 0 dc {vcm} ac 1
XDUT inp out out en vdd 0 opamp
CL out 0 {cload}

.control
set num_threads=1
op
noise v(out) VINP dec 1 100k 10meg
setplot noise1
let vn_100khz_nv = inoise_spectrum[0] * 1e9
let vn_10mhz_nv = inoise_spectrum[2] * 1e9
echo "vn_100khz_nv = $&vn_100khz_nv"
echo "vn_10mhz_nv = $&vn_10mhz_nv"
* The spectrum for the datasheet's plot comes from a second run of ten points a decade, so the
* figures above keep their own three points.
noise v(out) VINP dec 10 1k 100meg
setplot noise3
set wr_singlescale
set wr_vecnames
wrdata noise.data inoise_spectrum
.endc
.end
