//! The wiring capacitance of a net in an extracted netlist.
//!
//! The wiring of a net is the sum of the capacitors that have a terminal on the net or on one of
//! its pieces, which Magic's resistance extraction names NET__SUFFIX (n1__a_1784_1316n1). A
//! capacitor between two counted nets counts for each of them. The netlist must be flat, as the
//! sign-off's extracted top cell is.

use std::path::Path;

/// One capacitor of a netlist.
#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub name: String,
    pub ends: [String; 2],
    pub farads: f64,
}

/// The wiring of one net.
#[derive(Clone, Debug, PartialEq)]
pub struct Wiring {
    pub net: String,
    pub farads: f64,
    pub capacitors: usize,
}

/// A SPICE number with an optional scale factor and unit letters (3.1e-15, 0.32873f, 2.5fF).
fn number(token: &str) -> Option<f64> {
    let lower = token.to_ascii_lowercase();
    let split = lower
        .char_indices()
        .find(|&(i, c)| {
            let exponent = c == 'e'
                && lower[i + 1..]
                    .trim_start_matches(['+', '-'])
                    .starts_with(|d: char| d.is_ascii_digit());
            c.is_ascii_alphabetic() && !exponent
        })
        .map_or(lower.len(), |(i, _)| i);
    let (mantissa, suffix) = lower.split_at(split);
    if !suffix.chars().all(|c| c.is_ascii_alphabetic()) {
        return None;
    }
    let scale = if suffix.starts_with("meg") {
        1e6
    } else {
        match suffix.chars().next() {
            None => 1.0,
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            Some('a') => 1e-18,
            Some(_) => return None,
        }
    };
    mantissa
        .parse::<f64>()
        .ok()
        .map(|value| value * scale)
        .filter(|value| value.is_finite())
}

/// Every capacitor of a netlist's text; a capacitor line without two nodes and a value fails.
pub fn capacitors(text: &str) -> Result<Vec<Capacitor>, String> {
    let mut found = Vec::new();
    for (number_of_line, line) in joined(text) {
        if !line.starts_with(['C', 'c']) {
            continue;
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        let [name, a, b, value, ..] = fields[..] else {
            return Err(format!(
                "line {number_of_line}: a capacitor needs two nodes and a value: {line}"
            ));
        };
        let farads = number(value).ok_or_else(|| {
            format!("line {number_of_line}: {name} has no value that reads as a number: {value}")
        })?;
        found.push(Capacitor {
            name: name.to_string(),
            ends: [a.to_string(), b.to_string()],
            farads,
        });
    }
    Ok(found)
}

/// Whether `node` is `net` or one of its pieces; SPICE names ignore case.
fn on_net(node: &str, net: &str) -> bool {
    let node = node.to_ascii_lowercase();
    let net = net.to_ascii_lowercase();
    node == net || node.starts_with(&format!("{net}__"))
}

/// The wiring of `net`; a net that no capacitor touches fails, since the extraction gives every
/// wired net some capacitance and a name that is not there is a mistake.
pub fn wiring(capacitors: &[Capacitor], net: &str) -> Result<Wiring, String> {
    let mine: Vec<&Capacitor> = capacitors
        .iter()
        .filter(|c| c.ends.iter().any(|end| on_net(end, net)))
        .collect();
    if mine.is_empty() {
        return Err(format!(
            "no capacitor has a terminal on {net} or on a piece {net}__..."
        ));
    }
    Ok(Wiring {
        net: net.to_string(),
        farads: mine.iter().map(|c| c.farads).sum(),
        capacitors: mine.len(),
    })
}

/// The capacitance between two nets: the capacitors with one end on each.
pub fn coupling(capacitors: &[Capacitor], a: &str, b: &str) -> f64 {
    capacitors
        .iter()
        .filter(|c| {
            (on_net(&c.ends[0], a) && on_net(&c.ends[1], b))
                || (on_net(&c.ends[0], b) && on_net(&c.ends[1], a))
        })
        .map(|c| c.farads)
        .sum()
}

/// Lines of a netlist with their continuations joined, each with its first line's number.
fn joined(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if let Some(rest) = line.strip_prefix('+') {
            if let Some((_, last)) = lines.last_mut() {
                last.push(' ');
                last.push_str(rest);
                continue;
            }
        }
        lines.push((index + 1, line.to_string()));
    }
    lines
}

/// A MOS finger of the extracted netlist: its drain, gate and source, its width and length.
#[derive(Clone, Debug, PartialEq)]
pub struct Finger {
    pub terminals: [String; 3],
    pub width: f64,
    pub length: f64,
}

/// Every MOS instance (an X line with w= and l=) of a netlist's text.
pub fn fingers(text: &str) -> Result<Vec<Finger>, String> {
    let mut found = Vec::new();
    for (number_of_line, line) in joined(text) {
        if !line.starts_with(['X', 'x']) {
            continue;
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        let value = |key: &str| {
            let prefix = format!("{key}=");
            fields
                .iter()
                .find_map(|f| {
                    f.to_ascii_lowercase()
                        .strip_prefix(&prefix)
                        .map(str::to_string)
                })
                .and_then(|v| number(&v))
        };
        let (Some(width), Some(length)) = (value("w"), value("l")) else {
            continue;
        };
        if fields.len() < 6 {
            return Err(format!(
                "line {number_of_line}: a device needs four terminals: {line}"
            ));
        }
        found.push(Finger {
            terminals: [fields[1], fields[2], fields[3]].map(str::to_string),
            width,
            length,
        });
    }
    Ok(found)
}

/// Devices that draw their current through a net: every finger of `length` on the net carries
/// its share of `current` by its width.
#[derive(Clone, Debug, PartialEq)]
pub struct Load {
    pub length: f64,
    pub current: f64,
}

/// The resistance of `net` as seen by the devices that draw their current through it into the
/// fingers whose gate is on `switch_gate`. The switch's terminals on the net are held at 0 V,
/// every other finger on the net injects its share of its load's current, and the result is the
/// current-weighted mean voltage of the injections over the whole current. A finger of no load,
/// a load without fingers, a piece that no resistor joins to the switch and a netlist without
/// the switch each fail.
pub fn net_resistance(
    text: &str,
    net: &str,
    switch_gate: &str,
    loads: &[Load],
) -> Result<f64, String> {
    let mut nodes: Vec<String> = Vec::new();
    let index = |node: &str, nodes: &mut Vec<String>| match nodes.iter().position(|n| n == node) {
        Some(k) => k,
        None => {
            nodes.push(node.to_string());
            nodes.len() - 1
        }
    };

    let mut resistors = Vec::new();
    for (number_of_line, line) in joined(text) {
        if !line.starts_with(['R', 'r']) {
            continue;
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        let [name, a, b, value, ..] = fields[..] else {
            return Err(format!(
                "line {number_of_line}: a resistor needs two nodes and a value: {line}"
            ));
        };
        if !(on_net(a, net) && on_net(b, net)) {
            continue;
        }
        let ohms = number(value).filter(|v| *v > 0.0).ok_or_else(|| {
            format!("line {number_of_line}: {name} has no positive value: {value}")
        })?;
        let (ka, kb) = (index(a, &mut nodes), index(b, &mut nodes));
        resistors.push((ka, kb, 1.0 / ohms));
    }

    // the switch's terminals, and each load finger with its width
    let mut grounded = Vec::new();
    let mut widths = vec![0.0; loads.len()];
    let mut placed = Vec::new();
    for finger in fingers(text)? {
        let [drain, gate, source] = &finger.terminals;
        let Some(end) = [drain, source].into_iter().find(|t| on_net(t, net)) else {
            continue;
        };
        let node = index(end, &mut nodes);
        if on_net(gate, switch_gate) {
            grounded.push(node);
            continue;
        }
        let load = loads
            .iter()
            .position(|l| (l.length - finger.length).abs() <= 1e-3 * l.length)
            .ok_or_else(|| {
                format!(
                    "a device of length {:.3e} m on {net} belongs to no load",
                    finger.length
                )
            })?;
        widths[load] += finger.width;
        placed.push((node, load, finger.width));
    }
    if grounded.is_empty() {
        return Err(format!("no device on {net} has its gate on {switch_gate}"));
    }
    if let Some(k) = widths.iter().position(|w| *w == 0.0) {
        return Err(format!(
            "no device on {net} has the length {:.3e} m of load {k}",
            loads[k].length
        ));
    }
    let injections: Vec<(usize, f64)> = placed
        .into_iter()
        .map(|(node, load, width)| (node, loads[load].current * width / widths[load]))
        .collect();

    // nodal equations of the free pieces, with the switch's terminals at 0 V
    let free: Vec<usize> = (0..nodes.len()).filter(|k| !grounded.contains(k)).collect();
    let position = |k: usize| free.iter().position(|f| *f == k);
    let n = free.len();
    let mut matrix = vec![vec![0.0; n + 1]; n];
    for &(a, b, g) in &resistors {
        for (here, there) in [(a, b), (b, a)] {
            if let Some(i) = position(here) {
                matrix[i][i] += g;
                if let Some(j) = position(there) {
                    matrix[i][j] -= g;
                }
            }
        }
    }
    for &(node, current) in &injections {
        if let Some(i) = position(node) {
            matrix[i][n] += current;
        }
    }
    for column in 0..n {
        let pivot = (column..n)
            .max_by(|&i, &j| matrix[i][column].abs().total_cmp(&matrix[j][column].abs()))
            .expect("a row to pivot on");
        if matrix[pivot][column].abs() < 1e-12 {
            return Err(format!(
                "a piece of {net} is not joined to the switch by resistors"
            ));
        }
        matrix.swap(column, pivot);
        for row in 0..n {
            if row != column {
                let factor = matrix[row][column] / matrix[column][column];
                for k in column..=n {
                    matrix[row][k] -= factor * matrix[column][k];
                }
            }
        }
    }
    let voltage = |node: usize| position(node).map_or(0.0, |i| matrix[i][n] / matrix[i][i]);
    let total: f64 = injections.iter().map(|(_, i)| i).sum();
    let weighted: f64 = injections.iter().map(|&(node, i)| i * voltage(node)).sum();
    Ok(weighted / total / total)
}

/// Prints the wiring of each of `nets` in the netlist at `path`, the capacitance from Cc's ncc
/// end to VOUT, and the foot net's resistance for M5 and M7 at their sized currents.
pub fn run_cli(path: &Path, nets: &[String], sized: &Path) -> Result<(), String> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    let all = capacitors(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    for net in nets {
        let found = wiring(&all, net).map_err(|e| format!("{}: {e}", path.display()))?;
        println!(
            "wiring: {} {:.2} fF from {} capacitors",
            found.net,
            found.farads * 1e15,
            found.capacitors
        );
    }
    let beside_cc = coupling(&all, "ncc", "VOUT");
    if beside_cc <= 0.0 {
        return Err(format!(
            "{}: no capacitor joins ncc and VOUT",
            path.display()
        ));
    }
    println!("wiring: ncc to VOUT {:.2} fF", beside_cc * 1e15);

    let description = crate::design::SizedDescription::load(sized)?;
    let mut loads = Vec::new();
    for name in ["M5", "M7"] {
        let device = description
            .device
            .get(name)
            .ok_or_else(|| format!("{} has no {name}", sized.display()))?;
        loads.push(Load {
            length: device.length_um * 1e-6,
            current: description.current_ua(name)? * 1e-6,
        });
    }
    let ohms = net_resistance(&text, "foot", "EN", &loads)
        .map_err(|e| format!("{}: {e}", path.display()))?;
    println!("wiring: foot {ohms:.1} Ohm between MF and the sources of M5 and M7");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("../tests/cases/wiring")
            .join(name);
        std::fs::read_to_string(&path).unwrap()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs()
    }

    #[test]
    fn unequal_values_on_the_net_and_its_pieces_are_summed() {
        let all = capacitors(&case("small.spice")).unwrap();
        // n1: 1 fF to VSS, 2.5 fF to mir, 0.25 fF between two of its pieces, 40 aF on a
        // continued line; n10 and xbias_n1 are other nets
        let n1 = wiring(&all, "n1").unwrap();
        assert!(close(n1.farads, 3.79e-15), "{}", n1.farads);
        assert_eq!(n1.capacitors, 4);
        // mir: the 2.5 fF to n1 counts here as well, beside 0.5 fF written as 5e-16
        let mir = wiring(&all, "mir").unwrap();
        assert!(close(mir.farads, 3e-15), "{}", mir.farads);
        assert_eq!(mir.capacitors, 2);
    }

    #[test]
    fn a_net_that_is_absent_fails() {
        let all = capacitors(&case("small.spice")).unwrap();
        assert!(wiring(&all, "n2").is_err());
        // a prefix of a net is no piece of it
        assert!(wiring(&all, "n").is_err());
    }

    #[test]
    fn a_garbled_value_fails() {
        let error = capacitors(&case("garbled.spice")).unwrap_err();
        assert!(error.contains("C2"), "{error}");
        assert!(capacitors("C1 a b\n").is_err());
    }

    fn loads(m5: f64, m7: f64) -> Vec<Load> {
        vec![
            Load {
                length: 2e-6,
                current: m5,
            },
            Load {
                length: 8e-6,
                current: m7,
            },
        ]
    }

    #[test]
    fn the_foot_resistance_matches_a_hand_solution_in_either_order() {
        // 30 uA through 100 ohm puts foot__b at 3 mV, and M7's 20 uA through 50 ohm more puts
        // foot__c at 4 mV; the mean (10·3 + 20·4)/30 = 3.667 mV over 30 uA is 122.2 ohm
        let text = case("foot.spice");
        let forward = net_resistance(&text, "foot", "EN", &loads(10e-6, 20e-6)).unwrap();
        assert!((forward - 122.222).abs() < 0.01, "{forward}");
        let mut reversed = loads(10e-6, 20e-6);
        reversed.reverse();
        let backward = net_resistance(&text, "foot", "EN", &reversed).unwrap();
        assert!((backward - forward).abs() < 1e-9);
        // with M7's current on the far end larger, the mean moves towards foot__c
        let heavier = net_resistance(&text, "foot", "EN", &loads(10e-6, 40e-6)).unwrap();
        assert!(heavier > forward);
    }

    #[test]
    fn a_foot_without_its_switch_or_with_a_stray_device_fails() {
        let text = case("foot.spice");
        assert!(net_resistance(&text, "foot", "ENB", &loads(1e-6, 1e-6)).is_err());
        let only_m5 = vec![Load {
            length: 2e-6,
            current: 1e-6,
        }];
        assert!(net_resistance(&text, "foot", "EN", &only_m5)
            .unwrap_err()
            .contains("no load"));
        let cut = text.replace("R2 foot__b foot__c 50", "");
        assert!(net_resistance(&cut, "foot", "EN", &loads(1e-6, 1e-6))
            .unwrap_err()
            .contains("not joined"));
        let garbled = text.replace("R1 foot__a foot__b 100", "R1 foot__a foot__b ten");
        assert!(net_resistance(&garbled, "foot", "EN", &loads(1e-6, 1e-6)).is_err());
    }

    #[test]
    fn the_capacitance_between_two_nets_counts_either_order() {
        let all = capacitors(&case("small.spice")).unwrap();
        assert!(close(coupling(&all, "n1", "mir"), 2.5e-15));
        assert!(close(coupling(&all, "mir", "n1"), 2.5e-15));
        assert_eq!(coupling(&all, "n1", "VDD"), 0.0);
    }

    #[test]
    fn numbers_read_as_spice_writes_them() {
        assert_eq!(number("3e-15"), Some(3e-15));
        assert!(close(number("0.32873f").unwrap(), 0.32873e-15));
        assert!(close(number("2.5fF").unwrap(), 2.5e-15));
        assert!(close(number("1MEG").unwrap(), 1e6));
        for garbled in ["", "f", "1.5e-1x9", "3..1f", "1e", "nan"] {
            assert_eq!(number(garbled), None, "{garbled}");
        }
    }
}
