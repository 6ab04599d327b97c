// The wake bench on the op-amp's own schematic at tt: with the start-up branch the output settles
// within the wake row, and without the injector MS3 the bias core stays at zero current, VOUT
// stays near 0 V, and the bench prints no figure.
mod common;

use echpole::bench;
use echpole::spec::Limits;

fn cells(without: Option<&str>) -> String {
    let root = common::root();
    let mut text = String::new();
    for cell in [
        "opamp_pair",
        "opamp_mirror",
        "opamp_rc",
        "opamp_cc",
        "opamp_bias",
        "opamp",
    ] {
        let path = root.join("netlist").join(format!("{cell}.spice"));
        let netlist = std::fs::read_to_string(&path)
            .unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
        for line in netlist.lines() {
            if without.is_some_and(|name| line.split_whitespace().next() == Some(name)) {
                continue;
            }
            text.push_str(line);
            text.push('\n');
        }
    }
    text
}

fn wake(case: &str, cells: &str) -> Option<f64> {
    let root = common::root();
    let limits = Limits::load(&root.join("signoff/opamp.limits.toml")).unwrap();
    let figures = bench::run(
        &root.join("benches/wake.sp"),
        limits.corner("tt").unwrap(),
        cells,
        &root.join("target/start_up").join(case),
        &common::pdk_root(),
        &limits.kit,
        &[],
    )
    .unwrap_or_else(|e| panic!("wake on {case}: {e}"));
    figures.get("t_settle_ns").copied()
}

#[test]
fn the_op_amp_wakes_only_with_its_start_up_injector() {
    let intact = cells(None);
    assert!(intact.lines().any(|l| l.starts_with("XMS3 ")));
    let limit = Limits::load(&common::root().join("signoff/opamp.limits.toml"))
        .unwrap()
        .max_of("wake_time")
        .unwrap();
    let settled = wake("intact", &intact).expect("the intact op-amp printed no wake time");
    println!("wake at tt: {settled:.1} ns");
    assert!(settled > 0.0 && settled < limit);

    let without = cells(Some("XMS3"));
    assert_eq!(without.lines().count() + 1, intact.lines().count());
    assert_eq!(wake("without_injector", &without), None);
}
