//! The LEF abstract of a drawn block, written with lef21: its size, each pin on its own metal,
//! and an obstruction over the metal of every layer.

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::geom::{Layout, Rect};
use crate::tech::{Layer, Purpose};
use crate::units::Nm;

/// How a pin is driven and what it carries.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum PinKind {
    AnalogInput,
    /// An analog output that floats while the block is powered down.
    AnalogTristate,
    DigitalInput,
    Power,
    Ground,
}

fn decimal(value: Nm) -> LefDecimal {
    LefDecimal::new(value.0, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(r.x0), decimal(r.y0)),
        LefPoint::new(decimal(r.x1), decimal(r.y1)),
    ))
}

fn on_layer(layer: Layer, shapes: &[Rect]) -> Result<LefLayerGeometries, String> {
    let name = layer
        .lef_name()
        .ok_or_else(|| format!("{layer:?} has no LEF name"))?;
    Ok(LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: shapes.iter().map(rect).collect(),
        ..Default::default()
    })
}

/// The LEF of `layout` as a block whose lower-left corner lies at the origin; `pins` names every
/// pin with its kind. A pin without a shape, a shape without a pin, or a layout away from the
/// origin fails.
pub fn block(layout: &Layout, pins: &[(&str, PinKind)], source: &str) -> Result<String, String> {
    let bbox = layout.bbox().ok_or("the layout is empty")?;
    if bbox.x0 != Nm::ZERO || bbox.y0 != Nm::ZERO {
        return Err(format!(
            "{}: the layout's lower-left corner is at {:?}, not at the origin",
            layout.name,
            (bbox.x0, bbox.y0)
        ));
    }
    for shape in &layout.pins {
        if !pins.iter().any(|(name, _)| *name == shape.name) {
            return Err(format!(
                "{}: no kind is given for the pin {}",
                layout.name, shape.name
            ));
        }
    }

    let mut lef_pins = Vec::new();
    for (name, kind) in pins {
        let shapes: Vec<_> = layout.pins.iter().filter(|p| p.name == *name).collect();
        if shapes.is_empty() {
            return Err(format!("{}: the pin {name} has no shape", layout.name));
        }
        let mut layers = Vec::new();
        for shape in shapes {
            layers.push(on_layer(shape.layer, &[shape.rect])?);
        }
        let (direction, use_) = match kind {
            PinKind::AnalogInput => (LefPinDirection::Input, LefPinUse::Analog),
            PinKind::AnalogTristate => (
                LefPinDirection::Output { tristate: true },
                LefPinUse::Analog,
            ),
            PinKind::DigitalInput => (LefPinDirection::Input, LefPinUse::Signal),
            PinKind::Power => (LefPinDirection::Inout, LefPinUse::Power),
            PinKind::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
        };
        lef_pins.push(LefPin {
            name: name.to_string(),
            ports: vec![LefPort {
                class: None,
                layers,
            }],
            direction: Some(direction),
            use_: Some(use_),
            ..Default::default()
        });
    }

    // one obstruction over all drawn metal of each layer
    let mut obs = Vec::new();
    for layer in Layer::ALL.iter().filter(|l| l.is_metal()) {
        let extent = layout
            .shapes
            .iter()
            .filter(|s| s.layer == *layer && s.purpose == Purpose::Drawing)
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b));
        if let Some(extent) = extent {
            obs.push(on_layer(*layer, &[extent])?);
        }
    }

    let mut block = LefMacro::new(layout.name.clone());
    block.class = Some(LefMacroClass::Block { tp: None });
    block.origin = Some(LefPoint::new(decimal(Nm::ZERO), decimal(Nm::ZERO)));
    block.size = Some((decimal(bbox.x1), decimal(bbox.y1)));
    block.pins = lef_pins;
    block.obs = obs;
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(block);
    let written = library
        .to_string()
        .map_err(|e| format!("{}: cannot write the LEF: {e:?}", layout.name))?;
    // lef21 0.2.0 ends the MACRO line with a semicolon, which LEF does not allow and which lef21
    // itself refuses on reading (fixed upstream in Layout21 pull request 50, not yet released)
    let macro_line = format!("MACRO {} ; ", layout.name);
    if !written.contains(&macro_line) {
        return Err(format!(
            "{}: lef21 wrote no line {macro_line:?}",
            layout.name
        ));
    }
    let text = written.replacen(&macro_line, &format!("MACRO {}", layout.name), 1);
    Ok(format!(
        "# {}: written by echpole build from {source}; do not edit\n{text}",
        layout.name
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn probe() -> Layout {
        let mut layout = Layout::new("probe");
        layout.rect(Layer::Metal1, Rect::new(Nm(0), Nm(0), Nm(5000), Nm(3000)));
        layout.pin(
            "A",
            Layer::Metal2,
            Rect::new(Nm(0), Nm(1000), Nm(1000), Nm(1290)),
        );
        layout.pin(
            "VSS",
            Layer::Metal1,
            Rect::new(Nm(0), Nm(0), Nm(5000), Nm(500)),
        );
        layout
    }

    #[test]
    fn the_abstract_has_the_size_pins_and_obstructions() {
        let text = block(
            &probe(),
            &[("A", PinKind::AnalogInput), ("VSS", PinKind::Ground)],
            "probe.rs",
        )
        .unwrap();
        assert!(text.starts_with("# probe: written by echpole build from probe.rs"));
        assert!(text.contains("SIZE 5.000 BY 3.000"), "{text}");
        assert!(text.contains("PIN A"));
        assert!(text.contains("USE GROUND"));
        assert!(text.contains("OBS"));
        // lef21 reads back what it wrote, with our comment line
        let path = std::env::temp_dir().join(format!("echpole_probe_{}.lef", std::process::id()));
        std::fs::write(&path, &text).unwrap();
        let read = lef21::LefLibrary::open(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        assert_eq!(read.macros[0].pins.len(), 2);
    }

    #[test]
    fn a_pin_left_out_or_without_a_shape_or_a_layout_off_the_origin_fails() {
        assert!(block(&probe(), &[("A", PinKind::AnalogInput)], "probe.rs").is_err());
        assert!(block(
            &probe(),
            &[
                ("A", PinKind::AnalogInput),
                ("VSS", PinKind::Ground),
                ("B", PinKind::AnalogInput)
            ],
            "probe.rs"
        )
        .is_err());
        let mut moved = probe();
        moved.rect(Layer::Metal1, Rect::new(Nm(-100), Nm(0), Nm(0), Nm(100)));
        assert!(block(
            &moved,
            &[("A", PinKind::AnalogInput), ("VSS", PinKind::Ground)],
            "probe.rs"
        )
        .is_err());
    }
}
