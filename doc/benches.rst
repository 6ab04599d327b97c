Benches still to be written
===========================

The sign-off benches are plain ngspice decks that instantiate the extracted cell by name and
print ``name = number``. None of them exists yet, and each row that they serve stands in
signoff/pending. Two of them carry rules that came out of the second review of the plan, and
those rules are part of the bench from the start.

Wake bench (``wake.t_settle_ns``)
---------------------------------

The op-amp runs as a follower at VCM into CL. EN steps high at 100 ns with VOUT starting at 0 V,
and the bench reports the time from the EN edge to the output staying within 1 % of its final
value.

The final value is not the value at the end of the run. A bias core whose start-up branch is too
weak can sit at zero current for far longer than the run, and the output then stays near 0 V,
high impedance, and looks settled within nanoseconds. So the bench first runs an operating point
with EN high at the same corner, which finds the conducting state, and takes VOUT there as the
final value. It then times the last entry of VOUT into ±1 % of that value, and it fails (prints
no figure, so the run is void) when the run ends with VOUT outside the band.

Replica-buffer tracking (charge pump)
-------------------------------------

The charge pump's end rows cannot show a buffer that fails to track at VCTRL of 0.3 V or 0.9 V.
The mismatch bench holds VCTRL, so its figure depends on the sources alone, and
``cp.wake_step_mv`` has no limit. An own check therefore measures the dummy node minus VCTRL
through a sequence of UP and DN pulses, at VCTRL of 0.3 V, 0.6 V and 0.9 V and at every corner,
and holds its largest excursion to 1 % of VCTRL. Each point that misses is listed as a miss.
The NMOS pair of cp_opamp is not expected to follow VCTRL down to 0.3 V, so that point is
expected to stay open until the pair type is chosen for the charge pump.
