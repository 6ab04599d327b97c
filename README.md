# Echpole

Echpole sizes the two-stage Miller op-amp that buffers the charge pump of a PLL on IHP SG13G2, and writes every view of it from one typed description in Rust. The devices are the kit's 1.2 V sg13_lv_nmos and sg13_lv_pmos. Echpole draws its own layouts (no kit PCell or macro is copied), writes the SPICE subcircuit that LVS compares them with, and the block is judged after extraction over corners and mismatch.

In the typed description a channel length and a channel width are different types, device kinds carry their kit model names, and the pins of each cell are an enum. Layout coordinates are integers in 1 nm database units, and every rule the generators draw to is a constant named after its rule in the kit's layout rules (for example Gat.a, Cnt.b, M1.b).

## Building

```sh
make          # sizing, then Echpole's views into build/
make test     # the cargo tests, the compile-fail tests among them
make tables   # the gm/ID tables swept again from the kit
```

`make` needs cargo, ngspice and the kit under `$PDK_ROOT` (default /opt/pdk). It first runs `echpole size`, which reads the locked limits (signoff/opamp.limits.toml), our design margins (sizing/margins.toml), the committed gm/ID tables (tables/) and the kit's mismatch, rppd and cap_cmim cards, and writes build/sizing/opamp.toml and build/reports/opamp_sizing.md. `echpole build` then draws the cells from that description into build/gds/CELL.gds and writes build/netlist/CELL.spice. The report and the SPICE views are also committed, under reports/ and netlist/, as generated files, and sign-off holds each committed copy to the one just built.

`make test` also reruns one sweep deck against the committed table, and runs the sized two-stage core in ngspice at tt to compare its gain, UGF, phase margin, PSRR and current with the sizing's model.

## Sizing

Sizing evaluates every design at every corner of the specification. It solves the constant-gm bias core from the tables at each corner, takes each mirrored current at the core's gate voltage, and reads every device's gm, gds and capacitances at its own current density and bias. A nodal small-signal model of the two stages gives the gain, UGF, phase margin and PSRR; the kit's mismatch cards give the offset. The search keeps the design that closes every binding budget (the locked rows with our margins) with the least supply current, and meets the stretch budgets where it can. The report says which budgets close and by how much.

## Sign-off

The project needs the `signoff` command, which runs the kit's DRC deck, LVS (Magic and netgen), extraction and the specification's benches:

```sh
signoff run signoff/opamp.toml
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints. The specification is the locked signoff/opamp.limits.toml and signoff/chargepump.limits.toml.

## Cells

| cell | contents | pins |
| --- | --- | --- |
| opamp_pair | M1, M2 as a common-centroid array (ABBA over BAAB), a dummy finger at each row end, closed ptap ring | D1, D2, G1, G2, S, VSS |
| opamp_mirror | M3, M4 interdigitated in one n-well, a dummy finger at each end, closed ntap ring | D3, D4, VDD |
| opamp | the whole op-amp, not laid out yet | VINP, VINN, VOUT, EN, VDD, VSS |

## Crates

GDS is written with gds21 0.2.0, the GDSII crate of the layout21 project and the newest release on crates.io. It reads and writes whole libraries as plain Rust structs, which is all we need for flat cells of rectangles and labels. The version is pinned exactly in echpole/Cargo.toml, and Echpole writes fixed dates into every GDS, so a rebuilt GDS equals the previous one byte for byte. The command line uses clap, TOML files are read with serde and toml, and trybuild runs the compile-fail tests.

## Layout of the repository

| path | contents |
| --- | --- |
| echpole/src | the typed core, rules, generators, cells, sweeps, tables, model and sizing |
| netlist | generated SPICE subcircuits (the LVS schematics) |
| tables | generated gm/ID tables, one per device kind and corner |
| sizing | our design margins and search ranges |
| reports | the generated sizing report |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests/cases | test inputs that we write |
| doc | the design review table and the rules of benches still to be written |
