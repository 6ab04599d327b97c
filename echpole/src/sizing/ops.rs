//! Operating points read from the gm/ID tables at any current density, VSB and VDS in range.

use crate::table::{OperatingPoint, Table};
use crate::units::{ChannelLength, PerVolt, Volt};

/// VSB values of the NMOS tables; between them points are interpolated linearly.
pub const VSB_SWEPT: [f64; 2] = [0.0, 0.3];
/// VDS range of the tables; a device outside it is read at the nearer end.
pub const VDS_SWEPT: [f64; 2] = [0.3, 0.9];
/// VGS range of the tables.
const VGS_SWEPT: [f64; 2] = [0.0, 1.2];

pub fn clamp_vds(vds: f64) -> Volt {
    Volt(vds.clamp(VDS_SWEPT[0], VDS_SWEPT[1]))
}

/// Reads at both swept VSB values and interpolates; a table swept at VSB = 0 alone (PMOS) is
/// read there.
fn over_vsb(
    table: &Table,
    vsb: f64,
    read: impl Fn(Volt) -> Result<OperatingPoint, String>,
) -> Result<OperatingPoint, String> {
    let vsb = vsb.clamp(VSB_SWEPT[0], VSB_SWEPT[1]);
    if table.vsb_values().len() < 2 || vsb == VSB_SWEPT[0] {
        return read(Volt(VSB_SWEPT[0]));
    }
    let low = read(Volt(VSB_SWEPT[0]))?;
    let high = read(Volt(VSB_SWEPT[1]))?;
    Ok(low.toward(&high, (vsb - VSB_SWEPT[0]) / (VSB_SWEPT[1] - VSB_SWEPT[0])))
}

pub fn at_vgs(
    table: &Table,
    l: ChannelLength,
    vds: f64,
    vsb: f64,
    vgs: f64,
) -> Result<OperatingPoint, String> {
    over_vsb(table, vsb, |v| {
        table.at_vgs(l, clamp_vds(vds), v, Volt(vgs))
    })
}

pub fn at_gm_id(
    table: &Table,
    l: ChannelLength,
    vds: f64,
    vsb: f64,
    gm_id: f64,
) -> Result<OperatingPoint, String> {
    over_vsb(table, vsb, |v| {
        table.at_gm_id(l, clamp_vds(vds), v, PerVolt(gm_id))
    })
}

/// The point at a current density in A/m, found by bisection in VGS.
pub fn at_id_w(
    table: &Table,
    l: ChannelLength,
    vds: f64,
    vsb: f64,
    id_w: f64,
) -> Result<OperatingPoint, String> {
    if !(id_w.is_finite() && id_w > 0.0) {
        return Err(format!(
            "{} at {}: no operating point at a current density of {id_w} A/m",
            table.model, table.corner
        ));
    }
    let (mut low, mut high) = (VGS_SWEPT[0], VGS_SWEPT[1]);
    let top = at_vgs(table, l, vds, vsb, high)?;
    if top.id_w < id_w {
        return Err(format!(
            "{} at {}, L = {} um, VDS = {vds:.3} V, VSB = {vsb:.3} V: {id_w:.3e} A/m is beyond the table's {:.3e} A/m at VGS = {high} V",
            table.model,
            table.corner,
            l.um(),
            top.id_w
        ));
    }
    if at_vgs(table, l, vds, vsb, low)?.id_w > id_w {
        return Err(format!(
            "{} at {}, L = {} um, VDS = {vds:.3} V, VSB = {vsb:.3} V: {id_w:.3e} A/m is below the table's range",
            table.model,
            table.corner,
            l.um()
        ));
    }
    for _ in 0..36 {
        let middle = 0.5 * (low + high);
        if at_vgs(table, l, vds, vsb, middle)?.id_w < id_w {
            low = middle;
        } else {
            high = middle;
        }
    }
    at_vgs(table, l, vds, vsb, 0.5 * (low + high))
}

/// A diode-connected device, VDS equal to VGS, at a current density.
pub fn diode_at_id_w(
    table: &Table,
    l: ChannelLength,
    vsb: f64,
    id_w: f64,
) -> Result<OperatingPoint, String> {
    let mut vds = 0.6;
    let mut point = at_id_w(table, l, vds, vsb, id_w)?;
    for _ in 0..3 {
        vds = point.vgs.0;
        point = at_id_w(table, l, vds, vsb, id_w)?;
    }
    Ok(point)
}

/// A diode-connected device at a gm/ID.
pub fn diode_at_gm_id(
    table: &Table,
    l: ChannelLength,
    vsb: f64,
    gm_id: f64,
) -> Result<OperatingPoint, String> {
    let mut point = at_gm_id(table, l, 0.6, vsb, gm_id)?;
    for _ in 0..3 {
        point = at_gm_id(table, l, point.vgs.0, vsb, gm_id)?;
    }
    Ok(point)
}
