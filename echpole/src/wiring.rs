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
    // continuation lines joined to the line they continue, each with its first line's number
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

    let mut found = Vec::new();
    for (number_of_line, line) in lines {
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

/// Prints the wiring of each of `nets` in the netlist at `path`.
pub fn run_cli(path: &Path, nets: &[String]) -> Result<(), String> {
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
