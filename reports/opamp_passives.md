# Rc and Cc after extraction

Written by `echpole passives` from the extracted netlists in build/signoff/opamp/netlists (signoff run, typical corner, 27 °C); do not edit. The hand figures come from the kit's cards and the drawn sizes, and each must lie within 5 % of ngspice on the extracted cell.

| passive | hand | extracted | ratio |
| --- | --- | --- | --- |
| Rc (opamp_rc) | 11406 Ohm | 11275 Ohm | 0.989 |
| Cc (opamp_cc) | 600.1 fF | 607.0 fF | 1.011 |
