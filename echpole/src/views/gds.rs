//! The GDS view of a flat cell, written with gds21.

use std::path::Path;

use crate::geom::Layout;
use crate::tech::Purpose;

impl Layout {
    pub fn to_gds(&self) -> gds21::GdsLibrary {
        let mut library = gds21::GdsLibrary::new("echpole");
        library.units = gds21::GdsUnits::new(1e-3, 1e-9);
        library.dates = fixed_dates();
        let mut cell = gds21::GdsStruct::new(&self.name);
        cell.dates = fixed_dates();
        for shape in &self.shapes {
            let Some(datatype) = shape.layer.datatype(shape.purpose) else {
                continue;
            };
            let r = shape.rect;
            let points = [
                (r.x0, r.y0),
                (r.x1, r.y0),
                (r.x1, r.y1),
                (r.x0, r.y1),
                (r.x0, r.y0),
            ];
            cell.elems
                .push(gds21::GdsElement::GdsBoundary(gds21::GdsBoundary {
                    layer: shape.layer.number(),
                    datatype,
                    xy: points
                        .iter()
                        .map(|(x, y)| gds21::GdsPoint::new(x.0 as i32, y.0 as i32))
                        .collect(),
                    ..Default::default()
                }));
        }
        for label in &self.labels {
            let Some(texttype) = label.layer.datatype(Purpose::Text) else {
                continue;
            };
            cell.elems
                .push(gds21::GdsElement::GdsTextElem(gds21::GdsTextElem {
                    string: label.text.clone(),
                    layer: label.layer.number(),
                    texttype,
                    xy: gds21::GdsPoint::new(label.x.0 as i32, label.y.0 as i32),
                    ..Default::default()
                }));
        }
        library.structs.push(cell);
        library
    }

    pub fn write_gds(&self, path: &Path) -> Result<(), String> {
        self.to_gds()
            .save(path)
            .map_err(|error| format!("cannot write {}: {error:?}", path.display()))
    }
}

/// GDS dates fixed at the epoch, so that a rebuilt GDS equals the last one byte for byte.
fn fixed_dates() -> gds21::GdsDateTimes {
    let epoch = chrono::DateTime::from_timestamp(0, 0)
        .expect("the epoch is a valid time")
        .naive_utc();
    gds21::GdsDateTimes {
        modified: epoch,
        accessed: epoch,
    }
}

#[cfg(test)]
mod tests {
    use crate::geom::{Layout, Rect};
    use crate::tech::Layer;
    use crate::units::Nm;

    #[test]
    fn gds_round_trip_keeps_shapes_and_labels() {
        let mut layout = Layout::new("probe");
        layout.rect(Layer::Activ, Rect::new(Nm(0), Nm(0), Nm(1000), Nm(500)));
        layout.pin(
            "VSS",
            Layer::Metal1,
            Rect::new(Nm(0), Nm(0), Nm(1000), Nm(260)),
        );
        let bytes = {
            let mut buffer = Vec::new();
            layout.to_gds().write(&mut buffer).unwrap();
            buffer
        };
        let read = gds21::GdsLibrary::from_bytes(bytes).unwrap();
        let cell = &read.structs[0];
        assert_eq!(cell.name, "probe");
        let boundaries = cell
            .elems
            .iter()
            .filter(|e| matches!(e, gds21::GdsElement::GdsBoundary(_)))
            .count();
        let texts: Vec<_> = cell
            .elems
            .iter()
            .filter_map(|e| match e {
                gds21::GdsElement::GdsTextElem(t) => Some((t.string.clone(), t.layer, t.texttype)),
                _ => None,
            })
            .collect();
        assert_eq!(boundaries, 3);
        assert_eq!(texts, vec![("VSS".to_string(), 8, 25)]);
    }
}
