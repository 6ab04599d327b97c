The charge pump
===============

The charge pump steers an UP current from a PMOS source and a DN current into an NMOS sink either
to VCTRL or to the dummy node DUM, which the replica buffer cp_opamp holds at VCTRL. The sources
therefore never see a step when their switches change over. It is built from two cells:
cp_core, the sources, their cascodes and bias, the four switches and their drivers, and cp_opamp
with its DUM cap cp_dum_cap (doc/cp_range.rst, reports/cp_opamp_sizing.md). Both are signed off
in signoff/chargepump.toml, whose benches simulate the extracted cp_core with the extracted
cp_opamp.

The circuit
-----------

IREF (20 µA from the PLL's bias, a current source in the benches) flows into a wide-swing cascode
mirror: MN1 with its cascode MN1C, whose gate sits at VBN. MN2 and MN2C copy it into the DN sink,
and MN4 and MN4C copy it once more into the PMOS reference MP1 and MP1C, which MP2 and MP2C copy
into the UP source. Each cascode gate comes from a low-voltage bias branch of its own: MN5 feeds
the long PMOS diode MPB (VBP), and MP5, a copy of MPB, feeds the long NMOS diode MNB (VBN). MP5
takes its gate from VBP rather than from the mirror's PG, so that no state with VBN at VSS can
hold MN4C, PG and MP5 off together.

.. list-table:: Pins of cp_core
   :header-rows: 1
   :widths: 20 80

   * - pin
     - function
   * - IREF
     - 20 µA in, the pump current
   * - UP, DN
     - the phase detector's outputs; high steers each current to VCTRL, low to DUM
   * - VCTRL
     - the loop filter
   * - DUM
     - the dummy node, held at VCTRL by cp_opamp
   * - VDD, VSS
     - supply

The switches are PMOS MUP and MUPB on the UP side and NMOS MDN and MDNB on the DN side, each pair
on its common node (PU, PD). Two inverters per side drive them: UP gives MUP's gate after one
inverter and MUPB's after two, DN gives MDNB's gate after one and MDN's after two.

.. list-table:: Device sizes (sizing/cp_core.toml)
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - device
     - W (µm)
     - L (µm)
     - fingers
     - I at tt (µA)
   * - MN1, MN2, MN4
     - 300
     - 3
     - 30
     - 20
   * - MN1C
     - 400
     - 2
     - 40
     - 20
   * - MN2C, MN4C
     - 200
     - 2
     - 20
     - 20
   * - MP1, MP2
     - 350
     - 1
     - 35
     - 20
   * - MP1C
     - 700
     - 1
     - 70
     - 20
   * - MP2C
     - 350
     - 1
     - 35
     - 20
   * - MN5, MPB
     - 75, 15
     - 3, 2
     - 10, 6
     - 7.3
   * - MP5, MNB
     - 10, 5
     - 2, 3
     - 4, 2
     - 4.8
   * - MUP, MUPB
     - 10
     - 0.13
     - 4
     - 20 while on
   * - MDN, MDNB
     - 5
     - 0.13
     - 2
     - 20 while on

The sources and cascodes are wide because they must stay in weak inversion (gm/ID ≥ 18) at 125 °C,
where the thermal voltage is a third higher and a device at the same current sits much deeper in
moderate inversion. In weak inversion their saturation voltage is near 0.1 V at 27 °C and 0.13 V
at 125 °C, so a source and its cascode fit into the 0.3 V that the tight end of VCTRL leaves them
with the switch.

Headroom
--------

``make cp-headroom`` runs benches/cp_headroom.sp on the schematic at every corner and VCTRL of
0.3, 0.6 and 0.9 V (signoff/cp_headroom.toml), reading each device's own operating point; the
table of its rows is doc/cp_headroom.md. The 20 mV budget holds where each switch carries its
current into the tight end. At the other end a switch has only about 0.3 V of gate drive, its
common node settles one VGS (with body effect) from its gate, and the cascode keeps a wide margin.

.. list-table:: Switch drops and saturation margins, mV (VDS less the model's vdss)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - UP drop, 0.9 V
     - DN drop, 0.3 V
     - MP2C, 0.9 V
     - MN2C, 0.3 V
     - UP drop, 0.3 V
     - DN drop, 0.9 V
   * - tt
     - 6.8
     - 4.9
     - 72.5
     - 55.7
     - 260
     - 259
   * - ss_cold
     - 8.2
     - 5.8
     - 113.3
     - 102.1
     - 349
     - 334
   * - ss_hot
     - 9.1
     - 6.6
     - 8.1
     - −16.3
     - 265
     - 261
   * - ff_cold
     - 5.1
     - 4.2
     - 116.1
     - 101.1
     - 241
     - 243
   * - ff_hot
     - 7.1
     - 6.5
     - 3.3
     - −27.3
     - 163
     - 181

At ss_hot and ff_hot the DN cascode at the tight end leaves saturation by 16 mV and 27 mV, and
the UP source MP2 by 2.8 mV at ss_hot, since the saturation voltages of a source and its cascode
there add up to more than the 0.28 V that the switch leaves. At the far end the cascodes keep
319 mV to 480 mV. The reference MN1 sits 29 mV (ss_hot) and 86 mV (ff_hot) inside triode,
because the IREF node's VGS at 125 °C is less than MN1's saturation voltage plus MN1C's, and MN1C
then reads a gm/ID of 8.2 at ff_hot. The pump current there rises to 26.4 µA, 32 % above IREF,
while UP and DN still match, since MN2 and MN4 follow MN1 alike. These misses stand in
signoff/pending as unmet:chargepump:core_headroom. The run is ``make cp-headroom`` on the tree
of commit 45db8f8, with the sources and cascodes drawn in 10 µm fingers.

How the offset and the cascodes set the mismatch
------------------------------------------------

With no servo on the sources, two things set the mismatch (Iup − Idn) over their mean. The
first is the cascodes' finite output conductance: as VCTRL rises, PU rises with it and the UP
source loses g_up·ΔPU, while the DN sink gains g_dn·ΔPD, so the mismatch falls from the low end
to the high one. The second is the buffer's offset, which moves DUM away from VCTRL: the source
that is steered to DUM sits at a VDS different from the one it has at VCTRL, and its current
differs by g times the offset when it changes over. The cascodes bring g down to tens of nS at
PU, against a few µS for a single long device, so both terms stay well inside 2 %.

``echpole cp-mismatch`` sets the cp bench's mismatch at tt between 0.6 V and 0.9 V beside the
hand calculation −(g_up·ΔPU + g_dn·ΔPD)/I, with each g read by the bench from two operating
points 10 mV apart, and fails when the two differ by more than a factor of 2 or in sign
(reports/cp_mismatch.md). Above about 0.65 V the DN switch saturates and holds PD near VDD less
its VGS, so PD moves far less than VCTRL, and the calculation takes each node's own move.

Figures
-------

These come from ``signoff run signoff/chargepump.toml`` on the tree of commit 050c01d with
signoff/pending still holding its row of the phase margin, which that commit removed: every row
held, the planted fault up_cascode_missing was caught, and the run's one failure was that row,
under which nothing failed. The cp bench runs the extracted cp_core with the extracted cp_opamp at
every corner and VCTRL point. The mismatch is (Iup − Idn) over their mean with VCTRL held by a
source, and the wake step is VCTRL's move on the 10 pF loop capacitor from before EN rises to after
the first UP and DN pulses. DUM starts at 0 V, EN rises in 1 ns, and the first UP pulse comes 1 µs
after EN rises, after the buffer has woken; pulses that come while the buffer is still waking move
VCTRL by far more than the table shows.

.. list-table:: Mismatch (%) and wake step (mV)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - mismatch, 0.3 V
     - mismatch, 0.6 V
     - mismatch, 0.9 V
     - step, 0.3 V
     - step, 0.6 V
     - step, 0.9 V
   * - tt
     - 0.138
     - −0.547
     - −0.749
     - −0.68
     - −1.03
     - −0.84
   * - ss_cold
     - −0.124
     - −0.693
     - −0.821
     - −0.95
     - −1.28
     - −1.12
   * - ss_hot
     - 0.423
     - −0.421
     - −0.715
     - −1.03
     - −1.40
     - −1.27
   * - ff_cold
     - −0.090
     - −0.666
     - −0.869
     - −0.47
     - −0.71
     - −0.58
   * - ff_hot
     - 0.721
     - −0.062
     - −0.445
     - −0.68
     - −0.78
     - −0.62

The mismatch stays within −0.87 % to +0.72 %, inside the ±2 % stretch row at every point, and
falls from the low end to the high one as the cascodes' output conductance predicts. The wake
step stays between −1.40 mV and −0.47 mV. It is taken from before EN rises, so it holds the drift
that the off switches' leakage gives VCTRL while the buffer wakes as well as the pulses' own
charge, and the run does not separate the two.

At tt the mismatch moves by −0.202 % from 0.6 V to 0.9 V in the bench and by −0.220 % by hand
from the sources' output conductances and the nodes' moves, a ratio of 0.92
(reports/cp_mismatch.md), from the run on the tree of commit 45db8f8.

The buffer's phase margin is least with DN alone high, where it sinks the whole UP current and
M6 carries M7's current less it: 65.1° at ff_hot, 67.2° at ff_cold and 71.2° at tt, against the
60° row (cploop, the least of the four states). The stretch row buffer_dc_gain misses in that
state at ff_hot, 59.48 dB against 60 (unmet:chargepump:buffer_dc_gain). Through the pulses DUM
leaves VCTRL by 5.7 % to 8.6 % of it at 0.6 V (cploop) and 4.1 % to 21.0 % over the range (cp),
against our 1 % bound (unmet:chargepump:dum_tracking_pulse). At DC it holds within 0.44 %.
