//! The xschem views of the op-amp: a subcircuit symbol in the kit's manner, and a testbench
//! schematic that places it as a follower at vcm into cload with the kit's corner libraries and
//! the cells' SPICE subcircuits. The testbench breaks the loop at VINN by a double injection, as
//! benches/ac.sp does, so that one ngspice run gives the DC loop gain and the offset.

use std::fmt::Write as _;

use crate::cell::PinSet;
use crate::cells::OpampPin;
use crate::spec::Corner;

/// The corner that the testbench is written for.
pub const CORNER: &str = "tt";

const FORMAT: &str = "xschem version=3.4.7 file_version=1.2";
const ORIGIN: &str = "echpole/src/views/xschem.rs";

// symbol body, a triangle from its left edge to the apex at VOUT
const BODY_LEFT: i32 = -80;
const BODY_HALF_HEIGHT: i32 = 100;
const BODY_APEX: i32 = 120;
/// Every pin's lead outside the body.
const LEAD: i32 = 40;
/// VINP and VINN sit this far above and below the axis, EN below them.
const INPUT_ROW: i32 = 40;
const EN_ROW: i32 = 80;
/// Half the side of a pin's square.
const PIN_HALF: f64 = 2.5;
/// The + and − marks inside the body, beside the inputs.
const MARK_INSET: i32 = 14;
const MARK_HALF: i32 = 6;

// testbench placement
const LABEL_RUN: i32 = 40;
const SOURCE_ROW: i32 = 320;
const SOURCE_PITCH: i32 = 140;
const SOURCE_FIRST: i32 = -420;
/// Pins of the kit's two-terminal symbols lie this far above and below their origin.
const SOURCE_PIN: i32 = 30;
const GROUND: &str = "GND";

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
    Top,
    Bottom,
}

/// Where a pin's lead meets the body and where its square lies.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct Placement {
    pub side: Side,
    pub body: (i32, i32),
    pub end: (i32, i32),
}

/// Half the body's height at `x`, between its left edge and the apex.
fn half_height_at(x: i32) -> i32 {
    BODY_HALF_HEIGHT * (BODY_APEX - x) / (BODY_APEX - BODY_LEFT)
}

/// Inputs on the left, VOUT on the right, the supplies at the top and the bottom.
pub fn placement(pin: OpampPin) -> Placement {
    let left = |y: i32| Placement {
        side: Side::Left,
        body: (BODY_LEFT, y),
        end: (BODY_LEFT - LEAD, y),
    };
    let edge = half_height_at(0);
    match pin {
        OpampPin::Vinp => left(-INPUT_ROW),
        OpampPin::Vinn => left(INPUT_ROW),
        OpampPin::En => left(EN_ROW),
        OpampPin::Vout => Placement {
            side: Side::Right,
            body: (BODY_APEX, 0),
            end: (BODY_APEX + LEAD, 0),
        },
        OpampPin::Vdd => Placement {
            side: Side::Top,
            body: (0, -edge),
            end: (0, -edge - LEAD),
        },
        OpampPin::Vss => Placement {
            side: Side::Bottom,
            body: (0, edge),
            end: (0, edge + LEAD),
        },
    }
}

fn direction(pin: OpampPin) -> &'static str {
    match pin {
        OpampPin::Vinp | OpampPin::Vinn | OpampPin::En => "in",
        OpampPin::Vout => "out",
        OpampPin::Vdd | OpampPin::Vss => "inout",
    }
}

/// The testbench's net on each pin, named as in the sign-off benches.
fn net(pin: OpampPin) -> &'static str {
    match pin {
        OpampPin::Vinp => "inp",
        OpampPin::Vinn => "inn",
        OpampPin::Vout => "out",
        OpampPin::En => "en",
        OpampPin::Vdd => "vdd",
        OpampPin::Vss => GROUND,
    }
}

fn header(name: &str) -> String {
    format!("v {{{FORMAT}\n* {name}: written by echpole build from {ORIGIN}; do not edit\n}}\n")
}

/// An attribute value in double quotes, escaped for the value and then for the braces around
/// the attribute list.
fn quoted(value: &str) -> String {
    let inner = value.replace('\\', "\\\\").replace('"', "\\\"");
    let escaped = inner
        .replace('\\', "\\\\")
        .replace('{', "\\{")
        .replace('}', "\\}");
    format!("\"{escaped}\"")
}

/// The symbol of `subcircuit`, its pins in the order of the subcircuit.
pub fn symbol(subcircuit: &str) -> String {
    let mut text = header(subcircuit);
    text.push_str("G {}\n");
    let _ = writeln!(
        text,
        "K {{type=subcircuit\nformat=\"@name @pinlist {subcircuit}\"\ntemplate=\"name=x1\""
    );
    // xschem would otherwise descend into a missing opamp.sch and write an empty subcircuit of
    // that name into the netlist, over the one that the testbench includes.
    text.push_str("default_schematic=ignore\n}\nV {}\nS {}\nE {}\n");

    // body
    let line = |text: &mut String, a: (i32, i32), b: (i32, i32)| {
        let _ = writeln!(text, "L 4 {} {} {} {} {{}}", a.0, a.1, b.0, b.1);
    };
    let top = (BODY_LEFT, -BODY_HALF_HEIGHT);
    let bottom = (BODY_LEFT, BODY_HALF_HEIGHT);
    line(&mut text, top, bottom);
    line(&mut text, top, (BODY_APEX, 0));
    line(&mut text, bottom, (BODY_APEX, 0));

    // leads, and the + and − marks
    for pin in OpampPin::ALL {
        let place = placement(*pin);
        line(&mut text, place.end, place.body);
    }
    let mark = BODY_LEFT + MARK_INSET;
    for pin in [OpampPin::Vinp, OpampPin::Vinn] {
        let y = placement(pin).body.1;
        line(&mut text, (mark - MARK_HALF, y), (mark + MARK_HALF, y));
    }
    let y = placement(OpampPin::Vinp).body.1;
    line(&mut text, (mark, y - MARK_HALF), (mark, y + MARK_HALF));

    // pins, in the order of the subcircuit
    for pin in OpampPin::ALL {
        let (x, y) = placement(*pin).end;
        let _ = writeln!(
            text,
            "B 5 {} {} {} {} {{name={} dir={}}}",
            x as f64 - PIN_HALF,
            y as f64 - PIN_HALF,
            x as f64 + PIN_HALF,
            y as f64 + PIN_HALF,
            pin.name(),
            direction(*pin)
        );
    }

    // pin names beside their leads
    for pin in OpampPin::ALL {
        let place = placement(*pin);
        let (x, y) = match place.side {
            Side::Left => (place.end.0 + 5, place.end.1 - 15),
            Side::Right => (place.body.0 + 5, place.body.1 - 15),
            Side::Top => (place.end.0 + 5, place.end.1),
            Side::Bottom => (place.end.0 + 5, place.end.1 - 15),
        };
        let _ = writeln!(text, "T {{{}}} {x} {y} 0 0 0.2 0.2 {{}}", pin.name());
    }
    text.push_str("T {@symname} -40 -8 0 0 0.3 0.3 {}\n");
    text.push_str("T {@name} 30 -80 0 0 0.2 0.2 {}\n");
    text
}

/// The symbol's file, named after its subcircuit.
pub fn symbol_file(subcircuit: &str) -> String {
    format!("{subcircuit}.sym")
}

pub fn testbench_file(subcircuit: &str) -> String {
    format!("{subcircuit}_tb.sch")
}

/// A two-terminal element of the testbench, from the kit's devices library.
struct Element {
    symbol: &'static str,
    name: &'static str,
    value: &'static str,
    top: &'static str,
    bottom: &'static str,
}

/// The follower at vcm into cload, EN at VDD, with the loop broken at VINN as in benches/ac.sp.
const ELEMENTS: [Element; 6] = [
    Element {
        symbol: "devices/vsource.sym",
        name: "VDD",
        value: "dc {vdd}",
        top: "vdd",
        bottom: GROUND,
    },
    Element {
        symbol: "devices/vsource.sym",
        name: "VEN",
        value: "dc {vdd}",
        top: "en",
        bottom: GROUND,
    },
    Element {
        symbol: "devices/vsource.sym",
        name: "VINP",
        value: "dc {vcm}",
        top: "inp",
        bottom: GROUND,
    },
    Element {
        symbol: "devices/vsource.sym",
        name: "VINJ",
        value: "dc 0 ac 1",
        top: "inn",
        bottom: "out",
    },
    Element {
        symbol: "devices/isource.sym",
        name: "IINJ",
        value: "dc 0 ac 0",
        top: GROUND,
        bottom: "inn",
    },
    Element {
        symbol: "devices/capa.sym",
        name: "CL",
        value: "{cload}",
        top: "out",
        bottom: GROUND,
    },
];

/// A net's label at a point: the ground symbol for GND, else a pin label whose text lies away
/// from the wire.
fn label(text: &mut String, count: &mut usize, net: &str, at: (i32, i32), side: Side) {
    *count += 1;
    if net == GROUND {
        let rotation = if side == Side::Top { 2 } else { 0 };
        let _ = writeln!(
            text,
            "C {{devices/gnd.sym}} {} {} {rotation} 0 {{name=l{count} lab={GROUND}}}",
            at.0, at.1
        );
    } else {
        let flip = if side == Side::Left { 0 } else { 1 };
        let _ = writeln!(
            text,
            "C {{devices/lab_pin.sym}} {} {} 0 {flip} {{name=p{count} lab={net}}}",
            at.0, at.1
        );
    }
}

fn code_block(text: &mut String, name: &str, at: (i32, i32), value: &str, tcl: bool) {
    let format = if tcl {
        "\nformat=\"tcleval( @value )\""
    } else {
        ""
    };
    let _ = writeln!(
        text,
        "C {{devices/code_shown.sym}} {} {} 0 0 {{name={name} only_toplevel=true{format}\nvalue={}}}",
        at.0,
        at.1,
        quoted(value)
    );
}

/// The testbench of `subcircuit` at `corner`, which includes the SPICE view of every cell in
/// `cells` from netlist/ beside the folder of the schematic.
pub fn testbench(subcircuit: &str, cells: &[&str], corner: &Corner) -> Result<String, String> {
    let vcm = corner.vcm()?.0;
    let cload = corner.cload()?.0;
    let mut text = header(&format!("{subcircuit}_tb"));
    text.push_str("G {}\nK {}\nV {}\nS {}\nE {}\n");
    let _ = writeln!(
        text,
        "T {{The op-amp as a follower at vcm into cload, EN at VDD. VINJ and IINJ break the loop at VINN\nfor the DC loop gain, as benches/ac.sp does, and are open at DC for the offset VOUT - VINP.}} {} {} 0 0 0.3 0.3 {{}}",
        SOURCE_FIRST,
        -BODY_HALF_HEIGHT - 200
    );

    // the op-amp, a wire and a label on every pin
    let mut labels = 0;
    let mut wires = String::new();
    let mut parts = String::new();
    let _ = writeln!(
        parts,
        "C {{{}}} 0 0 0 0 {{name=x1}}",
        symbol_file(subcircuit)
    );
    for pin in OpampPin::ALL {
        let place = placement(*pin);
        let (dx, dy) = match place.side {
            Side::Left => (-LABEL_RUN, 0),
            Side::Right => (LABEL_RUN, 0),
            Side::Top => (0, -LABEL_RUN),
            Side::Bottom => (0, LABEL_RUN),
        };
        let to = (place.end.0 + dx, place.end.1 + dy);
        let _ = writeln!(
            wires,
            "N {} {} {} {} {{lab={}}}",
            place.end.0,
            place.end.1,
            to.0,
            to.1,
            net(*pin)
        );
        label(&mut parts, &mut labels, net(*pin), to, place.side);
    }

    // sources and load in a row below
    for (k, element) in ELEMENTS.iter().enumerate() {
        let x = SOURCE_FIRST + k as i32 * SOURCE_PITCH;
        let _ = writeln!(
            parts,
            "C {{{}}} {x} {SOURCE_ROW} 0 0 {{name={} value={}{}}}",
            element.symbol,
            element.name,
            quoted(element.value),
            if element.symbol.ends_with("capa.sym") {
                " m=1"
            } else {
                ""
            }
        );
        label(
            &mut parts,
            &mut labels,
            element.top,
            (x, SOURCE_ROW - SOURCE_PIN),
            Side::Top,
        );
        label(
            &mut parts,
            &mut labels,
            element.bottom,
            (x, SOURCE_ROW + SOURCE_PIN),
            Side::Bottom,
        );
    }

    // the kit's corner libraries, found through the kit's .spiceinit, as its own testbenches do
    let models = format!(
        ".lib cornerMOSlv.lib {}\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n",
        corner.mos_lib_section()?
    );
    code_block(
        &mut parts,
        "MODELS",
        (BODY_APEX + 400, -260),
        &models,
        false,
    );

    // The cells' subcircuits, found from the schematic's own folder, so that the netlist runs
    // wherever xschem writes it.
    let mut includes = String::new();
    for cell in cells {
        let _ = writeln!(
            includes,
            ".include [file normalize [file dirname [xschem get schname]]/../netlist/{cell}.spice]"
        );
    }
    code_block(
        &mut parts,
        "CELLS",
        (BODY_APEX + 400, -100),
        &includes,
        true,
    );

    // the corner's set-up, then the offset and the loop gain at 1 Hz
    let control = format!(
        ".temp {}
.param vdd={} vcm={vcm} cload={cload:e}
.control
set num_threads=1
op
let vos_mv = (v(out) - v(inp)) * 1e3
echo \"vos_mv = $&vos_mv\"
* Tv from the voltage injection, then r, the injected current's part toward VOUT; the loop
* gain T = (Tv Ti - 1)/(Tv + Ti + 2) with Ti = r/(1 - r), at 1 Hz as benches/ac.sp reads it
ac lin 1 1 1
let tv = -v(out) / v(inn)
alter @VINJ[acmag]=0
alter @IINJ[acmag]=1
ac lin 1 1 1
let r = ac2.i(vinj)
let loop = (ac1.tv * r - 1 + r) / ((ac1.tv + 2) * (1 - r) + r)
let dc_gain_db = db(loop)
echo \"dc_gain_db = $&dc_gain_db\"
.endc
",
        corner.temp, corner.vdd
    );
    code_block(
        &mut parts,
        "NGSPICE",
        (BODY_APEX + 400, 120),
        &control,
        false,
    );

    text.push_str(&wires);
    text.push_str(&parts);
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tt() -> Corner {
        Corner {
            name: "tt".to_string(),
            process: "tt".to_string(),
            vdd: 1.2,
            temp: 27.0,
            params: [("cload".to_string(), 1e-12), ("vcm".to_string(), 0.6)]
                .into_iter()
                .collect(),
        }
    }

    #[test]
    fn every_pin_has_its_own_place_and_its_lead_ends_on_the_body() {
        let ends: Vec<(i32, i32)> = OpampPin::ALL.iter().map(|p| placement(*p).end).collect();
        for (k, end) in ends.iter().enumerate() {
            assert!(!ends[k + 1..].contains(end), "two pins at {end:?}");
        }
        for pin in [OpampPin::Vdd, OpampPin::Vss] {
            let place = placement(pin);
            assert_eq!(place.body.1.abs(), half_height_at(place.body.0));
            assert_eq!((place.end.1 - place.body.1).abs(), LEAD);
        }
    }

    #[test]
    fn quotes_and_braces_are_escaped_for_xschem() {
        assert_eq!(quoted("dc {vdd}"), "\"dc \\{vdd\\}\"");
        assert_eq!(quoted("echo \"a\""), "\"echo \\\\\"a\\\\\"\"");
    }

    #[test]
    fn the_testbench_ties_every_pin_to_its_net_and_prints_both_figures() {
        let text = testbench("opamp", &["opamp_pair", "opamp"], &tt()).unwrap();
        assert!(text
            .lines()
            .nth(1)
            .unwrap()
            .contains("written by echpole build"));
        for pin in OpampPin::ALL {
            let (x, y) = placement(*pin).end;
            let wire = format!("N {x} {y} ");
            let line = text.lines().find(|l| l.starts_with(&wire)).unwrap();
            assert!(line.ends_with(&format!("{{lab={}}}", net(*pin))), "{line}");
        }
        assert!(text.contains("C {opamp.sym} 0 0 0 0 {name=x1}"));
        assert!(text.contains(".lib cornerMOSlv.lib mos_tt"));
        assert!(text.contains("/../netlist/opamp_pair.spice]"));
        assert!(text.contains(".param vdd=1.2 vcm=0.6 cload=1e-12"));
        for name in ["vos_mv", "dc_gain_db"] {
            assert!(
                text.contains(&format!("echo \\\\\"{name} = $&{name}\\\\\"")),
                "{name}"
            );
        }
    }

    #[test]
    fn a_corner_without_vcm_writes_no_testbench() {
        let mut corner = tt();
        corner.params.remove("vcm");
        assert!(testbench("opamp", &["opamp"], &corner).is_err());
    }
}
