Benches
=======

The sign-off benches are plain ngspice decks in benches/. Each instantiates the op-amp by name as
XDUT, feeds it from ``{vdd}``, and prints its figures as ``name = number``. Sign-off supplies the
corner's models, temperature and parameters (``vcm``, ``cload``) and runs every bench at the five
corners; the dc bench also runs on 40 fixed-seed mismatch samples at tt for the offset row.
echpole/tests/benches.rs runs each bench on cells of ideal elements whose figures are worked by
hand, and echpole/tests/start_up.rs runs the wake bench on the op-amp with and without its
start-up injector.

The op-amp runs as a unity-gain follower at ``vcm`` into ``cload`` in every bench.

ac (``dc_gain_db``, ``ugf_mhz``, ``pm_deg``)
--------------------------------------------

The loop is broken at VINN by Middlebrook's double injection. A voltage in series between VOUT
and VINN gives Tv, a current into VINN gives Ti, and T = (Tv·Ti − 1)/(Tv + Ti + 2) is the loop
gain whatever the impedances on either side of the break. A voltage injection alone read the phase
margin of the sized core 11° high, because near the UGF the output's impedance is not small beside
that of the pair's gate. The gain is read at 1 Hz, the UGF where the loop gain falls through 0 dB,
and the phase margin from the phase followed continuously from DC. A loop whose gain has a
negative real part at 1 Hz is positive feedback and gets no phase margin, so the row fails.

dc (``idd_ua``, ``vos_mv``, ``ipd_na``)
---------------------------------------

An operating point with EN high gives the supply current and the offset VOUT − VINP of the
follower. A second one with EN low gives the power-down current.

Wake (``t_settle_ns``)
----------------------

EN rises at 100 ns with VOUT starting at 0 V, and the bench reports the time from EN's midpoint
to the output staying within 1 % of its final value.

The final value is not the value at the end of the run. A bias core whose start-up branch is too
weak can sit at zero current for far longer than the run, and the output then stays near 0 V,
high impedance, and looks settled within nanoseconds. So the bench first runs an operating point
with EN high at the same corner, which finds the conducting state, and takes VOUT there as the
final value. It then times the last entry of VOUT into ±1 % of that value, and it prints no figure,
so the run is void, when the run ends with VOUT outside the band. Without its start-up injector the
op-amp stays off through the whole run, and the bench prints nothing.

psrr (``psrr_1mhz_db``) and noise (``vn_100khz_nv``)
----------------------------------------------------

The psrr bench puts an AC signal on VDD and prints −20·log10 of VOUT at 1 MHz. The noise bench
prints the input-referred noise at 100 kHz, the row's figure, and at 10 MHz (``vn_10mhz_nv``),
which gives the thermal floor without the flicker noise.

Data files
----------

Beside the figures that sign-off judges, each bench writes what it simulated into its run folder
with ngspice's ``wrdata``, a line of vector names and then a line of numbers per point, for the
plots of the datasheet (``echpole datasheet``, doc/opamp_datasheet.md). Sign-off runs every deck in
its own folder, build/signoff/opamp/spec/BENCH/CORNER/, and every mismatch sample of the dc bench
in build/signoff/opamp/spec/dc/tt_sample_N/.

=====  ==============  ==========================================
bench  file            columns
=====  ==============  ==========================================
ac     loop_gain.data  frequency, loop_db, loop_deg
dc     offset.data     vdd, vos_mv
wake   wake.data       time, v(out), v(en)
psrr   psrr.data       frequency, rejection_db
noise  noise.data      frequency, inoise_spectrum (V/√Hz)
=====  ==============  ==========================================

values.csv keeps only mean ± 3σ of the offset row, so the offset.data of each sample is the only
record of that sample's offset. Its first column is the operating point's first vector, VDD, which
wrdata writes as the scale. The noise spectrum comes from a second noise run of ten points a decade
from 1 kHz to 100 MHz after the figures are printed, so the row's own run keeps its three points.
No figure that a bench prints changes with these files.

Replica-buffer tracking (charge pump, not written yet)
------------------------------------------------------

The charge pump's end rows cannot show a buffer that fails to track at VCTRL of 0.3 V or 0.9 V.
The mismatch bench holds VCTRL, so its figure depends on the sources alone, and
``cp.wake_step_mv`` has no limit. An own check therefore measures the dummy node minus VCTRL
through a sequence of UP and DN pulses, at VCTRL of 0.3 V, 0.6 V and 0.9 V and at every corner,
and holds its largest excursion to 1 % of VCTRL. Each point that misses is listed as a miss.
The NMOS pair of cp_opamp is not expected to follow VCTRL down to 0.3 V, so that point is
expected to stay open until the pair type is chosen for the charge pump.
