The replica buffer over the VCTRL range
=======================================

cp_opamp holds the charge pump's dummy node DUM at VCTRL as a unity-gain follower, and VCTRL
swings from 0.3 V to 0.9 V, but the locked buffer rows of signoff/chargepump.limits.toml judge it
at vctrl = 0.6 V alone. The cp sizing already evaluates the follower at both ends of the range,
from ngspice runs of its sized schematic with an ideal load. This study runs the buffer rows over
the whole range on the extracted buffer, at every corner, with the tracking of DUM beside them. It
is the buffer's counterpart of the op-amp's study in doc/vcm_range.rst and runs outside CI in the
same way.

The study
---------

The study's configuration is signoff/cp_range.toml. Like signoff/vcm_range.toml it does not
include the locked limits. It holds the five corners of the charge pump's specification, the cp
cells of signoff/chargepump.toml, and the cploop and cpdc benches. The corners need no parameters,
because the benches hold cp_core, which sets up the pump currents and DUM's load. Every row
sets ``at = {vctrl = [0.3, 0.6, 0.9]}``, so signoff runs each bench once for each vctrl at each
corner.

.. list-table::
   :header-rows: 1
   :widths: 28 24 48

   * - row
     - figure
     - limit
   * - buffer_dc_gain
     - cploop.dc_gain_db
     - the locked row's, a stretch row there and here
   * - buffer_unity_gain_frequency
     - cploop.ugf_mhz
     - the locked row's, a stretch row there and here
   * - buffer_phase_margin
     - cploop.pm_deg
     - the locked row's
   * - buffer_supply_current
     - cpdc.idd_ua
     - the locked row's
   * - buffer_input_offset
     - cpdc.vos_mv
     - the locked row's, on the nominal offset
   * - dum_tracking_dc
     - cpdc.track_dc_pct
     - our own, tracking_pct of sizing/cp_opamp.toml
   * - dum_tracking_pulse
     - cploop.track_pulse_pct
     - none, printed only

The buffer rows keep the names of the locked rows, so that a miss names the row it repeats. The
locked offset row is the 3σ of 40 mismatch samples at tt. Here the row judges the nominal offset
at every point instead, which shows how the systematic offset moves with vctrl, and the random
part stays with the locked run at 0.6 V. The study leaves the wake row to that run as well.

Two tracking figures stand beside the rows, both the largest \|V(DUM) − VCTRL\| as a share of
VCTRL. cpdc takes it at DC over three operating points: the pump balanced, and the buffer
sourcing or sinking one full pump current. The cp sizing holds that figure at both ends of the
range by a budget of its own, and the study holds the extracted buffer to the same bound. cploop
takes it through the pulses, from the start of the UP pulse to the end of its transient, so it
covers an UP and a DN pulse and their reset overlaps. There DUM moves by about the pump current
over gm6 before the loop pulls it back, several per cent of VCTRL, and our 1 % bound is missed at
every point (unmet:chargepump:dum_tracking_pulse in signoff/pending), so the study prints it
without a limit. signoff accepts a row without min or max only as a stretch row (``signoff
validate`` refuses it otherwise), and prints its figures as measured with no limit.

Running the points
------------------

``make cp-range`` runs ``signoff sim signoff/cp_range.toml cploop cpdc`` on the extracted block,
which needs the GDS of cp_opamp and its cells in build/gds, and again with ``--schematic``. It
keeps each printout and spec/ folder in build/cp_range/extracted and build/cp_range/schematic, and
then runs ``echpole cp-range``. That is the reader of ``echpole vcm-range``
(echpole/src/characterisation/vctrl_range.rs), with the buffer's study, parameter and pending
family. It writes a Markdown table of every corner, vctrl and row to build/cp_range/cp_range.md,
with the row's limit and whether it holds on each netlist, and fails when a point is missing or
its place or figure cannot be read. The table of the last run is kept in doc/cp_range.md.

Every point where the extracted buffer misses a row, dum_tracking_dc included, must stand in
signoff/pending as ``miss:cp_range:CORNER:VCTRL:ROW``, with VCTRL written as 0p3, 0p6 or 0p9
(``miss:cp_range:ss_hot:0p9:buffer_dc_gain``). Stretch rows with a limit count here like the
others, because the study asks whether the buffer meets its rows over the whole range. The reader
fails when such a miss is not listed, or when a listed row no longer misses.

A row without a limit has ``none`` in the limit column and a dash where the others say whether
they hold. Below the table, each such row is given once more at its point of the largest
magnitude after extraction, with the schematic's figure at the same point. Its summary line from
signoff does not name that point.

While designing, one bench, corner or netlist folder can be run alone, such as ``signoff sim
signoff/cp_range.toml cpdc --corner ss_hot --schematic -D netlist=FOLDER`` for schematics kept
outside netlist/. Its printout names each run by corner and vctrl (``cpdc ss_hot vctrl=0.3:
idd_ua=... track_dc_pct=...``), and each run's deck, log and data files stay in
build/signoff/cp_range.sim.cpdc/spec/cpdc/CORNER_vctrl_V.

Results
-------

``make cp-range`` ran on the tree of commit 050c01d, with the pump's currents from cp_core and the
cploop bench printing the least of its four states of UP and DN, on up to eight cores. The table of
every point is doc/cp_range.md. The phase margin (least 64.0° at ff_hot and 0.9 V), the supply
current, the nominal offset and DUM's distance from VCTRL at DC hold at every corner and every
vctrl. Seven points miss a stretch row on the extracted buffer and stand in signoff/pending:

.. list-table::
   :header-rows: 1
   :widths: 14 12 34 14 13 13

   * - corner
     - vctrl (V)
     - row
     - limit
     - extracted
     - schematic
   * - tt
     - 0.3
     - buffer_unity_gain_frequency
     - ≥ 20 MHz
     - 19.93 MHz
     - 22.16 MHz
   * - ss_cold
     - 0.3
     - buffer_unity_gain_frequency
     - ≥ 20 MHz
     - 9.28 MHz
     - 10.63 MHz
   * - ss_hot
     - 0.3
     - buffer_unity_gain_frequency
     - ≥ 20 MHz
     - 17.85 MHz
     - 19.57 MHz
   * - ss_hot
     - 0.9
     - buffer_dc_gain
     - ≥ 60 dB
     - 57.87 dB
     - 58.00 dB
   * - ff_hot
     - 0.3
     - buffer_dc_gain
     - ≥ 60 dB
     - 58.40 dB
     - 58.86 dB
   * - ff_hot
     - 0.6
     - buffer_dc_gain
     - ≥ 60 dB
     - 59.48 dB
     - 59.82 dB
   * - ff_hot
     - 0.9
     - buffer_dc_gain
     - ≥ 60 dB
     - 57.28 dB
     - 57.41 dB

At 0.3 V the pair's sources sit so low that the tail M5 is left with little VDS, 16 mV at ss_cold
in the sizing's follower run, where it carries 2.7 µA, so gm1 and the UGF fall to less than half.
At 0.9 V M6 has only 0.3 V across it, and at the hot corners the output stage loses the gain that
the 60 dB row asks for. At ff_hot the gain misses at every vctrl in the state with DN alone high,
where M6 carries M7's current less the UP current, 26.4 µA there (unmet:chargepump:buffer_dc_gain).
The sizing's follower runs at the ends (reports/cp_opamp_sizing.md) give the same picture on the
schematic.

DUM's distance from VCTRL, as a share of VCTRL:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - DC, 0.3 V
     - DC, 0.6 V
     - DC, 0.9 V
     - pulses, 0.3 V
     - pulses, 0.6 V
     - pulses, 0.9 V
   * - tt
     - 0.28 %
     - 0.16 %
     - 0.14 %
     - 13.36 %
     - 5.97 %
     - 3.90 %
   * - ss_cold
     - 0.40 %
     - 0.14 %
     - 0.13 %
     - 12.58 %
     - 5.68 %
     - 3.53 %
   * - ss_hot
     - 0.45 %
     - 0.24 %
     - 0.21 %
     - 14.36 %
     - 6.56 %
     - 4.19 %
   * - ff_cold
     - 0.18 %
     - 0.13 %
     - 0.11 %
     - 13.25 %
     - 6.00 %
     - 4.10 %
   * - ff_hot
     - 0.63 %
     - 0.44 %
     - 0.37 %
     - 18.66 %
     - 8.57 %
     - 5.57 %

The loop holds DUM within 0.63 % at DC everywhere. Through the pulses it does not come close to
1 %. A step of the pump current moves DUM by about Ipump/gm6 before the loop pulls it back: at tt
gm6 is 1.06 mS, which gives 19 mV, and the bench reads about twice that because M6's current
swings by 20 µA of its 49 µA while it sinks or sources. In millivolts the peak is nearly the same
at every vctrl, so the share grows as VCTRL falls. This stands in signoff/pending as
unmet:chargepump:dum_tracking_pulse.
