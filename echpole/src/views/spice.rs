//! The SPICE view: each cell as one subcircuit of kit devices and our own cells, the LVS
//! schematic that sign-off reads.

use crate::cell::{Instance, MosInstance, PinSet, Schematic};
use crate::device::{Cmim, Rppd};
use crate::units::format_um;

impl<P: PinSet> MosInstance<P> {
    pub fn spice_line(&self) -> String {
        let nets: Vec<&str> = self.terminals.iter().map(|net| net.name()).collect();
        format!(
            "X{} {} {} w={}u l={}u ng={}",
            self.name,
            nets.join(" "),
            self.model,
            format_um(self.total_width),
            format_um(self.length),
            self.fingers
        )
    }
}

impl<P: PinSet> Instance<P> {
    pub fn spice_line(&self) -> String {
        match self {
            Instance::Mos(m) => m.spice_line(),
            Instance::Resistor(r) => format!(
                "X{} {} {} {} {} w={}u l={}u b=0",
                r.name,
                r.ends[0].name(),
                r.ends[1].name(),
                r.body.name(),
                Rppd::MODEL,
                format_um(r.resistor.width()),
                format_um(r.resistor.length())
            ),
            Instance::Capacitor(c) => format!(
                "X{} {} {} {} w={}u l={}u",
                c.name,
                c.top.name(),
                c.bottom.name(),
                Cmim::MODEL,
                format_um(c.capacitor.width()),
                format_um(c.capacitor.length())
            ),
            Instance::Subcell(x) => {
                let nets: Vec<&str> = x.nets.iter().map(|net| net.name()).collect();
                format!("X{} {} {}", x.name, nets.join(" "), x.cell)
            }
        }
    }
}

/// The LVS schematic of every cell: one subcircuit with the pins in the order of the pin enum.
pub trait SpiceView {
    fn spice(&self) -> String;
}

impl<T: Schematic + ?Sized> SpiceView for T {
    fn spice(&self) -> String {
        subcircuit(self)
    }
}

/// One subcircuit with the pins in the order of the pin enum, headed by the line that names its
/// generator.
pub fn subcircuit<S: Schematic + ?Sized>(cell: &S) -> String {
    let pins: Vec<&str> = S::Pin::ALL.iter().map(|pin| pin.name()).collect();
    let mut text = format!(
        "* {}: written by echpole build from {}; do not edit\n.subckt {} {}\n",
        cell.name(),
        cell.source(),
        cell.name(),
        pins.join(" ")
    );
    for instance in cell.instances() {
        text.push_str(&instance.spice_line());
        text.push('\n');
    }
    text.push_str(".ends\n");
    text
}
