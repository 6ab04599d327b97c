// The committed PMOS table of the typical corner equals a fresh run of its deck.
use std::path::{Path, PathBuf};

use echpole::table::Table;

/// Printed values keep five significant digits, so two prints of one value differ by at most one
/// unit in the fifth digit, 1e-4 of the value. No value of this table is near zero.
const RELATIVE: f64 = 2e-4;

fn agree(committed: f64, rerun: f64) -> bool {
    (committed - rerun).abs() <= RELATIVE * committed.abs().max(rerun.abs())
}

#[test]
fn the_committed_pmos_table_equals_a_rerun() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("..");
    let run = Path::new(env!("CARGO_TARGET_TMPDIR")).join("sweep_rerun");
    if run.exists() {
        std::fs::remove_dir_all(&run).unwrap();
    }
    let limits = root.join("signoff/opamp.limits.toml");
    echpole::sweep::run_cli(
        &run.join("tables"),
        &run.join("work"),
        &limits,
        1,
        Some("sg13_lv_pmos_tt"),
    )
    .unwrap_or_else(|e| panic!("the rerun failed: {e}"));

    // both tables
    let pdk_root = PathBuf::from(
        std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder that holds ihp-sg13g2"),
    );
    let load = |folder: &Path| {
        Table::load(folder, &pdk_root, "ihp-sg13g2", "sg13_lv_pmos", "tt")
            .unwrap_or_else(|e| panic!("{e}"))
    };
    let committed = load(&root.join("tables"));
    let rerun = load(&run.join("tables"));
    assert_eq!(
        (committed.process.as_str(), committed.temp),
        (rerun.process.as_str(), rerun.temp)
    );
    assert_eq!(committed.points().len(), 7 * 6 * 121);
    assert_eq!(committed.points().len(), rerun.points().len());

    // point by point
    for (a, b) in committed.points().iter().zip(rerun.points()) {
        assert_eq!((a.l, a.vds, a.vsb, a.vgs), (b.l, b.vds, b.vsb, b.vgs));
        let pairs = [
            ("id_w", a.id_w, b.id_w),
            ("gm_id", a.gm_id.0, b.gm_id.0),
            ("gds_id", a.gds_id.0, b.gds_id.0),
            ("gm_cgg", a.gm_cgg.0, b.gm_cgg.0),
            ("cgg_w", a.cgg_w, b.cgg_w),
            ("cdd_w", a.cdd_w, b.cdd_w),
            ("cdg_w", a.cdg_w, b.cdg_w),
            ("vth", a.vth.0, b.vth.0),
        ];
        for (name, x, y) in pairs {
            assert!(
                agree(x, y),
                "{name} at L = {} um, VDS = {} V, VGS = {} V: committed {x}, rerun {y}",
                a.l.um(),
                a.vds.0,
                a.vgs.0
            );
        }
    }
}
