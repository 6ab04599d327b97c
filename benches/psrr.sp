psrr: the follower's rejection of a signal on VDD at 1 MHz

VDD vdd 0 dc {vdd} ac 1
VEN en 0 dc {vdd}
VINP inp 0 dc {vcm}
XDUT inp out out en vdd 0 opamp
CL out 0 {cload}

.control
set num_threads=1
op
ac dec 20 10k 100meg
let rejection_db = -db(v(out))
meas ac psrr_1mhz_db find rejection_db at=1e6
* the rejection over frequency, for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata psrr.data rejection_db
.endc
.end
