// Sizing for the specifications of the family in tests/cases/specs/: each closes every binding
// budget, or the budgets that do not close stand in signoff/pending as
// miss:family:SPEC:BUDGET with their figures, and a listed miss must still miss. A
// specification beyond the family is refused before any search, naming the budget.
mod common;

use std::time::Instant;

use echpole::sizing::{search, Inputs};

const FAMILY: [&str; 4] = [
    "cl_0p5pf_40mhz",
    "cl_0p75pf_26mhz",
    "cl_1p2pf_12mhz",
    "cl_2pf_10mhz",
];

/// The family of pending rows that list the cases that do not close.
const MISS_FAMILY: &str = "miss:family:";

fn inputs(spec: &str) -> Result<Inputs, String> {
    let root = common::root();
    Inputs::load(
        &root.join("tests/cases/specs").join(format!("{spec}.toml")),
        &root.join("sizing/margins.toml"),
        &root.join("tables"),
        &common::pdk_root(),
    )
}

/// The key of a budget in a pending row: its name in lower case, words joined by underscores.
fn key(spec: &str, budget: &str) -> String {
    let name: String = budget
        .to_lowercase()
        .split(|c: char| !c.is_ascii_alphanumeric())
        .filter(|w| !w.is_empty())
        .collect::<Vec<_>>()
        .join("_");
    format!("{MISS_FAMILY}{spec}:{name}")
}

#[test]
fn every_case_of_the_family_closes_or_stands_as_a_listed_miss() {
    let pending = std::fs::read_to_string(common::root().join("signoff/pending")).unwrap();
    let listed: Vec<&str> = pending
        .lines()
        .filter_map(|l| l.split_whitespace().next())
        .filter(|k| k.starts_with(MISS_FAMILY))
        .collect();
    let mut misses = Vec::new();
    for spec in FAMILY {
        let inputs = inputs(spec).unwrap();
        let start = Instant::now();
        // two workers, as make sizing runs
        let outcome = search::search(&inputs, 2).unwrap();
        println!("{spec}: sized in {:.1} s", start.elapsed().as_secs_f64());
        for budget in outcome.budgets.iter().filter(|b| !b.stretch && !b.met()) {
            println!(
                "{spec}: {} does not close: {:.2} {} at {}, limit {:.2} {}",
                budget.name, budget.worst, budget.unit, budget.corner, budget.limit, budget.unit
            );
            misses.push(key(spec, budget.name));
        }
    }
    for miss in &misses {
        assert!(
            listed.contains(&miss.as_str()),
            "{miss} is not in signoff/pending"
        );
    }
    for row in &listed {
        assert!(
            misses.iter().any(|m| m == row),
            "{row} stands in signoff/pending but closes now"
        );
    }
}

#[test]
fn a_specification_beyond_the_family_is_refused_naming_the_budget() {
    let inputs = inputs("beyond_ugf_500mhz").unwrap();
    let error = search::search(&inputs, 1).unwrap_err();
    assert!(error.contains("supply-current budget"), "{error}");
    assert!(error.contains("500 MHz"), "{error}");
    // every case of the family lies within reach
    for spec in FAMILY {
        inputs_within_reach(spec);
    }
}

fn inputs_within_reach(spec: &str) {
    let inputs = inputs(spec).unwrap();
    assert!(inputs.check_reach().is_ok(), "{spec}");
}

#[test]
fn a_missing_or_garbled_specification_fails() {
    assert!(inputs("no_such_spec").is_err());
    let folder = common::root().join("target/sizing_family");
    std::fs::create_dir_all(&folder).unwrap();
    let text = std::fs::read_to_string(common::root().join("tests/cases/specs/cl_2pf_10mhz.toml"))
        .unwrap()
        .replace("cload = 2e-12", "cload = two");
    let path = folder.join("garbled.toml");
    std::fs::write(&path, text).unwrap();
    let root = common::root();
    assert!(Inputs::load(
        &path,
        &root.join("sizing/margins.toml"),
        &root.join("tables"),
        &common::pdk_root()
    )
    .is_err());
}
