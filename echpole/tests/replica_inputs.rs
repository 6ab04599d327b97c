// The replica buffer's sizing reads the charge pump's locked specification: its buffer rows stand
// in for the op-amp's at the rows' VCTRL, and the load is that of DUM. A copy with a buffer row
// missing, a bound missing or a figure garbled fails with a message that names the row.
mod common;

use std::path::{Path, PathBuf};

use echpole::sizing::Inputs;

const LIMITS: &str = "signoff/chargepump.limits.toml";
const MARGINS: &str = "sizing/cp_opamp.toml";

fn load(path: &Path) -> Result<Inputs, String> {
    let root = common::root();
    Inputs::load(
        path,
        &root.join(MARGINS),
        &root.join("tables"),
        &common::pdk_root(),
    )
}

/// The locked file with `edit` applied, written as NAME.limits.toml.
fn edited(name: &str, edit: impl Fn(String) -> String) -> PathBuf {
    let root = common::root();
    let folder = root.join("target/replica_inputs");
    std::fs::create_dir_all(&folder).unwrap();
    let text = std::fs::read_to_string(root.join(LIMITS)).unwrap();
    let changed = edit(text.clone());
    assert_ne!(changed, text, "{name}: the edit changed nothing");
    let path = folder.join(format!("{name}.limits.toml"));
    std::fs::write(&path, changed).unwrap();
    path
}

fn without_row(text: String, row: &str) -> String {
    text.split("\n[[spec]]")
        .filter(|part| !part.contains(&format!("name = \"{row}\"")))
        .collect::<Vec<_>>()
        .join("\n[[spec]]")
}

fn error(path: &Path) -> String {
    match load(path) {
        Ok(_) => panic!("{} was read", path.display()),
        Err(e) => e,
    }
}

#[test]
fn the_locked_specification_gives_the_op_amp_rows_at_the_rows_vctrl() {
    let inputs = load(&common::root().join(LIMITS)).unwrap();
    assert_eq!(inputs.cell(), "cp_opamp");
    let replica = inputs.replica.as_ref().unwrap();
    assert_eq!(
        (replica.vctrl.low, replica.vctrl.rows, replica.vctrl.high),
        (0.3, 0.6, 0.9)
    );
    assert_eq!(inputs.limits.min_of("phase_margin").unwrap(), 60.0);
    assert_eq!(inputs.limits.max_of("supply_current").unwrap(), 150.0);
    assert_eq!(inputs.limits.min_of("input_offset").unwrap(), -6.0);
    assert!(inputs.limits.row("psrr_1mhz").is_err());
    assert_eq!(inputs.limits.corners.len(), 5);
    let tt = inputs.typical().unwrap();
    assert_eq!(tt.vcm().unwrap().0, 0.6);
    assert!((replica.sink_floor() - 30e-6).abs() < 1e-12);
    // the load of DUM is measured before it is read
    let message = inputs.load_capacitance().unwrap_err();
    assert!(message.contains("cload"), "{message}");
}

#[test]
fn the_load_of_dum_is_measured_on_the_pump_s_core_in_each_state() {
    let root = common::root();
    let mut inputs = load(&root.join(LIMITS)).unwrap();
    let work = common::scratch("replica_load");
    echpole::sizing::replica::measure_load(&mut inputs, &root, &common::pdk_root(), &work, 2)
        .unwrap();
    let replica = inputs.replica.as_ref().unwrap();
    assert_eq!(replica.load.measured.len(), 5);
    for p in &replica.load.measured {
        // both high leaves the cap_cmim of 0.2 pF and the switches' drains; each cascode on DUM
        // adds its drain
        assert!(p.both > 0.2e-12 && p.both < 0.25e-12, "{p:?}");
        assert!(p.up > p.both && p.dn > p.both && p.low > p.up.max(p.dn), "{p:?}");
        // the UP current that DUM takes with DN alone high is the pump's 20 uA, more where the
        // reference leaves saturation at the hot corners (26.4 uA at ff_hot), and flows into DUM
        assert!(p.sink > 19e-6 && p.sink < 30e-6, "{p:?}");
    }
    let tt = &replica.load.measured[0];
    assert_eq!(tt.corner, "tt");
    assert!((tt.sink - 20e-6).abs() < 1e-6, "{tt:?}");
    // every corner carries the heaviest balanced load with the wiring
    let cl = inputs.load_capacitance().unwrap();
    let heaviest = replica
        .load
        .measured
        .iter()
        .map(|p| p.low.max(p.both))
        .fold(0.0, f64::max);
    assert!((cl - heaviest - replica.load.wiring).abs() < 1e-18, "{cl:e}");
    assert!(replica.load.sinking().unwrap().1 < cl);
    // the op-amp family's bounds on the load are not the replica's
    assert!(inputs.check_family().is_ok());
    std::fs::remove_dir_all(&work).unwrap();
}

#[test]
fn a_missing_buffer_row_fails_naming_it() {
    for row in ["buffer_phase_margin", "buffer_input_offset", "buffer_wake_time"] {
        let path = edited(&format!("no_{row}"), |t| without_row(t, row));
        let message = error(&path);
        assert!(message.contains(row), "{message}");
    }
}

#[test]
fn a_missing_bound_or_a_garbled_figure_fails() {
    let no_max = edited("offset_without_max", |t| {
        t.replace("min = -6\nmax = 6\n", "min = -6\n")
    });
    let message = error(&no_max);
    assert!(
        message.contains("buffer_input_offset") && message.contains("max"),
        "{message}"
    );

    let garbled = edited("garbled_min", |t| t.replace("min = 60\n", "min = \"sixty\"\n"));
    let message = error(&garbled);
    assert!(message.contains("garbled_min.limits.toml"), "{message}");

    let vctrl = edited("garbled_vctrl", |t| {
        t.replacen("at = {vctrl = 0.6}", "at = {vctrl = \"mid\"}", 1)
    });
    let message = error(&vctrl);
    assert!(message.contains("vctrl"), "{message}");

    let two_points = edited("two_points", |t| {
        t.replacen("at = {vctrl = 0.6}", "at = {vctrl = 0.5}", 1)
    });
    let message = error(&two_points);
    assert!(message.contains("VCTRL"), "{message}");
}

#[test]
fn an_op_amp_specification_with_the_replica_margins_fails() {
    let message = error(&common::root().join("signoff/opamp.limits.toml"));
    assert!(message.contains("buffer_"), "{message}");
}
