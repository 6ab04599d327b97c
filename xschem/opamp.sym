v {xschem version=3.4.7 file_version=1.2
* opamp: written by echpole build from echpole/src/views/xschem.rs; do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist opamp"
template="name=x1"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 -80 -100 -80 100 {}
L 4 -80 -100 120 0 {}
L 4 -80 100 120 0 {}
L 4 -120 -40 -80 -40 {}
L 4 -120 40 -80 40 {}
L 4 160 0 120 0 {}
L 4 -120 80 -80 80 {}
L 4 0 -100 0 -60 {}
L 4 0 100 0 60 {}
L 4 -72 -40 -60 -40 {}
L 4 -72 40 -60 40 {}
L 4 -66 -46 -66 -34 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VINP dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=VINN dir=in}
B 5 157.5 -2.5 162.5 2.5 {name=VOUT dir=out}
B 5 -122.5 77.5 -117.5 82.5 {name=EN dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VINP} -115 -55 0 0 0.2 0.2 {}
T {VINN} -115 25 0 0 0.2 0.2 {}
T {VOUT} 125 -15 0 0 0.2 0.2 {}
T {EN} -115 65 0 0 0.2 0.2 {}
T {VDD} 5 -100 0 0 0.2 0.2 {}
T {VSS} 5 85 0 0 0.2 0.2 {}
T {@symname} -40 -8 0 0 0.3 0.3 {}
T {@name} 30 -80 0 0 0.2 0.2 {}
