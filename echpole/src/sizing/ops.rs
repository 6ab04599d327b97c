//! Operating points read from the gm/ID tables at any current density, VSB and VDS in range.

use crate::table::{OperatingPoint, Table};
use crate::units::{ChannelLength, PerVolt, Volt};

/// VSB values of the NMOS tables; between them points are interpolated linearly.
pub const VSB_SWEPT: [f64; 2] = [0.0, 0.3];
/// VDS range of the tables; a device outside it is read at the nearer end.
pub const VDS_SWEPT: [f64; 2] = [0.15, 0.9];
/// VGS range of the tables.
const VGS_SWEPT: [f64; 2] = [0.0, 1.2];

pub fn clamp_vds(vds: f64) -> Volt {
    Volt(vds.clamp(VDS_SWEPT[0], VDS_SWEPT[1]))
}

/// Reads at both swept VSB values and interpolates; a table swept at VSB = 0 alone (PMOS) is
/// read there. The current density is interpolated in its logarithm, because below threshold it
/// falls exponentially with VSB: a linear blend read the bias core's wide device, 56 mV above
/// VSS, 7 % above the kit's own current.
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
    Ok(between_vsb(
        &low,
        &high,
        (vsb - VSB_SWEPT[0]) / (VSB_SWEPT[1] - VSB_SWEPT[0]),
    ))
}

/// The point a fraction `t` of the way from `low` to `high` in VSB, the current density in its
/// logarithm and every other field linearly.
fn between_vsb(low: &OperatingPoint, high: &OperatingPoint, t: f64) -> OperatingPoint {
    let mut point = low.toward(high, t);
    if low.id_w > 0.0 && high.id_w > 0.0 {
        point.id_w = low.id_w.powf(1.0 - t) * high.id_w.powf(t);
    }
    point
}

/// A device below the swept VDS but still saturated, such as the tail or a diode at a low VGS:
/// its current density is carried down from the edge of the range along its own output
/// conductance, where reading it at the edge put the tail's current 2 % high at ss_cold.
fn below_range(mut point: OperatingPoint, vds: f64) -> OperatingPoint {
    if vds < VDS_SWEPT[0] {
        point.id_w *= (1.0 + point.gds_id.0 * (vds - VDS_SWEPT[0])).max(0.5);
    }
    point
}

pub fn at_vgs(
    table: &Table,
    l: ChannelLength,
    vds: f64,
    vsb: f64,
    vgs: f64,
) -> Result<OperatingPoint, String> {
    let point = over_vsb(table, vsb, |v| {
        table.at_vgs(l, clamp_vds(vds), v, Volt(vgs))
    })?;
    Ok(below_range(point, vds))
}

pub fn at_gm_id(
    table: &Table,
    l: ChannelLength,
    vds: f64,
    vsb: f64,
    gm_id: f64,
) -> Result<OperatingPoint, String> {
    let point = over_vsb(table, vsb, |v| {
        table.at_gm_id(l, clamp_vds(vds), v, PerVolt(gm_id))
    })?;
    Ok(below_range(point, vds))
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::units::RadPerSec;

    fn point(vsb: f64, id_w: f64, gm_id: f64) -> OperatingPoint {
        OperatingPoint {
            l: ChannelLength::from_um(2.0),
            vds: Volt(0.3),
            vsb: Volt(vsb),
            vgs: Volt(0.32),
            id_w,
            gm_id: PerVolt(gm_id),
            gds_id: PerVolt(0.6),
            gm_cgg: RadPerSec(1e9),
            cgg_w: 8e-9,
            cdd_w: 0.6e-9,
            cdg_w: 2e-9,
            vth: Volt(0.4),
        }
    }

    #[test]
    fn the_current_density_between_vsb_values_is_geometric() {
        // a quarter of the current at 0.3 V is half of it at 0.15 V, where a linear blend gives
        // five eighths
        let (low, high) = (point(0.0, 0.2, 28.0), point(0.3, 0.05, 35.0));
        let middle = between_vsb(&low, &high, 0.5);
        assert!((middle.id_w - 0.1).abs() < 1e-12);
        assert!((middle.gm_id.0 - 31.5).abs() < 1e-12);
        assert!((middle.vsb.0 - 0.15).abs() < 1e-12);
        assert_eq!(between_vsb(&low, &high, 0.0).id_w, low.id_w);
        assert!((between_vsb(&low, &high, 1.0).id_w - high.id_w).abs() < 1e-15);
    }

    #[test]
    fn a_device_below_the_range_follows_its_output_conductance() {
        let edge = point(0.0, 0.2, 28.0);
        assert_eq!(below_range(edge, 0.15).id_w, 0.2);
        assert_eq!(below_range(edge, 0.6).id_w, 0.2);
        // 0.6 /V over 50 mV takes 3 %
        assert!((below_range(edge, 0.10).id_w - 0.2 * 0.97).abs() < 1e-12);
    }
}
