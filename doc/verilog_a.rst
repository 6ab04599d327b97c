Verilog-A model
===============

A PLL designer simulates the loop with a behavioural model of the buffer, so Echpole writes one
from the sizing. It is a macromodel of the sized circuit, not a fit to simulations: its nodes
follow the transistor circuit and every parameter is a figure that the sizing holds at a corner.
``echpole build`` writes the source va/opamp.va once and one card per corner into
va/opamp_cards.spice (``opamp_va_tt``, ``opamp_va_ss_hot`` and so on), both committed as
generated files, and ``make`` compiles the source with OpenVAF into build/va/opamp.osdi.

.. code-block:: spice

   * the model in place of the op-amp, with the card of the corner
   NBUF vinp vinn vout en vdd vss opamp_va_tt

The ports are those of the SPICE subcircuit, in its order (VINP, VINN, VOUT, EN, VDD, VSS).
ngspice loads the compiled model with ``osdi build/va/opamp.osdi`` in .spiceinit (or
``pre_osdi`` in a control block), and the cards with ``.include va/opamp_cards.spice``.

What it holds
-------------

The pair's output current is gm1 times the input, limited by tanh to the tail current, so the
model slews at the tail current through Cc. Half of it reaches n1 directly and half through the
mirror node, whose pole gm3/cm and zero at twice that frequency form the mirror doublet. n1 has
rds1 and C1 returned to VDD, as the mirror returns them, so supply ripple reaches VOUT through Cc
as it does in silicon. The second stage is gm6 around the sink current with rds2 and C2, and its
sink is limited to the M7 current (class A). Each output device leaves saturation within its
Vdsat of its rail. Cc in series with Rc runs from n1 to VOUT, with Rc's own capacitance at each
end, M6's gate-drain overlap and drain-gate transcapacitance, and the drain-gate
transcapacitances of the pair and of M4.

EN below VDD/2 sets the transconductances and the output currents to zero, so VOUT is high
impedance, and VDD then draws the power-down current. When EN rises, the bias comes back after
the time for the core to charge nbias (``tdelay``) with the core's own time constant
(``tstart``). The input-referred white and flicker noise are current sources on n1 scaled by
gm1. ``vos`` (0 in every card) sets an input offset for a Monte Carlo bench or a system model.

It leaves out mismatch beyond ``vos``, any temperature dependence within one card (take the card
of the corner instead), the input common-mode range, the pair's gate capacitance (its share on
VOUT is in C2) and the tail node.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - meaning
   * - gm1, cdg1
     - S, F
     - transconductance and drain-gate transcapacitance of each pair device
   * - itail
     - A
     - tail current, the limit of the pair's output current
   * - rds1, c1
     - Ω, F
     - output resistance 1/(gds2 + gds4) and capacitance of n1 with the layout's wiring, both to VDD
   * - gm3, cm
     - S, F
     - the mirror diode and the capacitance of the mirror node with its wiring
   * - cdg4, cgd4
     - F
     - drain-gate transcapacitance and gate-drain overlap of M4
   * - gm6, rds2, c2
     - S, Ω, F
     - the second stage, its output resistance 1/(gds6 + gds7) and VOUT's capacitance without the load
   * - cgd6, cdg6
     - F
     - gate-drain overlap and drain-gate transcapacitance of M6
   * - i7
     - A
     - current of M7, the limit of the sink current
   * - vdsat6, vdsat7
     - V
     - saturation voltages of M6 and M7
   * - cc, rc, crc
     - F, Ω, F
     - Cc, Rc at the corner's temperature, and Rc's capacitance to VSS at each end
   * - idd, ipd
     - A
     - supply current with EN high and with EN low
   * - tdelay, tstart
     - s
     - the core's charge of nbias after EN, and its time constant after that
   * - vn_white, vn_flicker
     - V/√Hz, V²
     - input-referred white noise density, and the flicker density times the frequency
   * - vos
     - V
     - input offset, 0 by default

Accuracy
--------

The model bench (benches/model.sp) runs the model and the extracted op-amp in the same follower,
each loop broken at its VINN by the double injection of the ac bench in the same two AC runs.
Sign-off runs it at tt for the model rows, and ``make model-corners`` runs it at every corner with
that corner's card for ``echpole compare``, which writes reports/opamp_model_bench.md. Our own
bounds there are 1 dB of gain, 10 % of UGF and 5° of phase margin at every corner, and 5 % of the
currents and 30 % of the wake time against the dc and wake benches at tt.

On the tree of commit c303183 (``signoff run signoff/opamp.toml``, then ``make model-corners``),
the model holds the gain within 0.08 dB and the phase margin within 1.9° at every corner, and the
supply current within 0.7 % and the wake time within 6 % at tt. Its UGF is 8.8 % to 9.9 % above
the extracted op-amp's at four corners and 13.3 % at ff_hot. The model follows the sizing's
nodal model, which now holds the layout's wiring on n1, the mirror node and beside Cc and the
foot net's resistance, and reads ff_hot 11.2 % high. The model reads 1.7 % to 1.9 % above the
sizing's figures. The card carries rds1 whole and no gds of M1, where the sizing splits the first
stage's output conductance between M2 and M4 and holds M1's at the mirror node: the sizing's
nodal model built from the tt card gives 30.31 MHz against the sizing's 29.66 MHz. So ff_hot stands in
signoff/pending as ``miss:model_va:ff_hot:ugf``. The power-down current at tt is 0.248 nA
against the bench's 0.644 nA, because the card counts only the foot switches' leakage, which
dominates at ff_hot. The spec rows at tt hold: the gain error is 0.07 dB, the UGF ratio 1.097 and
the phase margin error −0.94°, against ±3 dB, 0.75 to 1.33 and ±10°.

A copy of the cards with gm1 doubled in the tt card is the planted fault ``model_gm1_doubled``,
which must fail the UGF ratio row, so the row is shown to catch a factor of 2.

echpole/tests/model_alone.rs compiles va/opamp.va and runs the model alone in the ac bench at tt.
Its DC gain must equal gm1·rds1·gm6·rds2 of the tt card within 0.2 dB (63.458 dB against 63.458
dB) and its UGF the sizing's nodal model built from the same card within 10 % (30.20 MHz against
30.31 MHz), on the tree of commit c303183.
