// The committed xschem symbol against the committed SPICE subcircuit: the same pins in the same
// order, placed on the sides that the kit's symbols use, and a format that names the subcircuit.
mod common;

use echpole::cell::PinSet;
use echpole::cells::OpampPin;
use echpole::views::xschem;

/// The pins of a symbol in the order of its pin boxes, with the centre of each box.
fn symbol_pins(text: &str) -> Vec<(String, f64, f64)> {
    text.lines()
        .filter(|line| line.starts_with("B 5 "))
        .map(|line| {
            let fields: Vec<&str> = line.split_whitespace().collect();
            let corner = |k: usize| -> f64 { fields[k].parse().unwrap() };
            let name = line
                .split("name=")
                .nth(1)
                .and_then(|rest| rest.split([' ', '}']).next())
                .unwrap_or_else(|| panic!("a pin without a name: {line}"));
            (
                name.to_string(),
                (corner(2) + corner(4)) / 2.0,
                (corner(3) + corner(5)) / 2.0,
            )
        })
        .collect()
}

/// The pins on the .subckt line of `name`.
fn subcircuit_pins(text: &str, name: &str) -> Vec<String> {
    let line = text
        .lines()
        .find(|line| line.split_whitespace().take(2).eq([".subckt", name]))
        .unwrap_or_else(|| panic!("no .subckt {name}"));
    line.split_whitespace().skip(2).map(String::from).collect()
}

fn read(path: &str) -> String {
    let path = common::root().join(path);
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()))
}

#[test]
fn the_symbol_has_the_pins_of_the_subcircuit_in_its_order() {
    let symbol: Vec<String> = symbol_pins(&read("xschem/opamp.sym"))
        .into_iter()
        .map(|(name, _, _)| name)
        .collect();
    let subcircuit = subcircuit_pins(&read("netlist/opamp.spice"), "opamp");
    assert_eq!(symbol, subcircuit);
    let typed: Vec<&str> = OpampPin::ALL.iter().map(|pin| pin.name()).collect();
    assert_eq!(symbol, typed);
}

#[test]
fn inputs_lie_left_the_output_right_and_the_supplies_top_and_bottom() {
    let pins = symbol_pins(&read("xschem/opamp.sym"));
    let at = |name: &str| {
        let (_, x, y) = pins.iter().find(|(n, _, _)| n == name).unwrap();
        (*x, *y)
    };
    let (vdd, vss, vout) = (at("VDD"), at("VSS"), at("VOUT"));
    for input in ["VINP", "VINN", "EN"] {
        let (x, y) = at(input);
        assert!(x < vdd.0 && x < vout.0, "{input} is not on the left");
        assert!(
            y > vdd.1 && y < vss.1,
            "{input} is not between the supplies"
        );
    }
    assert!(at("VINP").1 < at("VINN").1, "VINP is not above VINN");
    assert!(vout.0 > vdd.0, "VOUT is not on the right");
    assert!(pins.iter().all(|(name, _, y)| name == "VDD" || *y > vdd.1));
    assert!(pins.iter().all(|(name, _, y)| name == "VSS" || *y < vss.1));
}

#[test]
fn the_format_names_the_subcircuit_and_the_file_its_generator() {
    let text = read("xschem/opamp.sym");
    assert!(text.contains("type=subcircuit"));
    assert!(text.contains("format=\"@name @pinlist opamp\""));
    assert!(text.contains("template=\"name=x1\""));
    assert!(text
        .lines()
        .nth(1)
        .unwrap()
        .contains("written by echpole build"));
    assert_eq!(text, xschem::symbol("opamp"));
}
