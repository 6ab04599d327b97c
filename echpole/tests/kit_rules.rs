// Every rule constant equals the kit's value of that rule, read from the kit on this machine.
use std::path::PathBuf;

use echpole::tech::RULES;

fn kit_rule_values() -> serde_json::Value {
    let root =
        std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder that holds ihp-sg13g2");
    let path: PathBuf = [
        &root,
        "ihp-sg13g2",
        "libs.tech",
        "klayout",
        "tech",
        "drc",
        "rule_decks",
        "sg13g2_tech_default.json",
    ]
    .iter()
    .collect();
    let text = std::fs::read_to_string(&path)
        .unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
    serde_json::from_str(&text).unwrap_or_else(|e| panic!("cannot parse {}: {e}", path.display()))
}

#[test]
fn rule_constants_equal_the_kit_values() {
    let values = kit_rule_values();
    let rules = values
        .get("drc_rules")
        .expect("the kit's file has a drc_rules table");
    for (name, value) in RULES {
        let kit = rules
            .get(*name)
            .and_then(|v| v.as_f64())
            .unwrap_or_else(|| panic!("the kit has no numeric rule {name}"));
        assert_eq!(
            value.0,
            (kit * 1000.0).round() as i64,
            "{name}: ours {value} um, the kit's {kit} um"
        );
    }
}
