v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 100 -110 100 110 {}
L 4 100 110 -100 110 {}
L 4 -100 110 -100 -110 {}
L 4 -60 -90 -60 10 {}
L 4 -60 -90 40 -40 {}
L 4 -60 10 40 -40 {}
L 4 -140 -60 -60 -60 {}
L 4 -140 -20 -60 -20 {}
L 4 0 -60 140 -60 {}
L 4 0 -20 140 -20 {}
L 4 -140 20 -100 20 {}
L 4 -140 40 -100 40 {}
L 4 -140 60 -100 60 {}
L 4 -140 80 -100 80 {}
L 4 -140 100 -100 100 {}
L 4 100 40 140 40 {}
L 4 0 -140 0 -110 {}
L 4 0 110 0 140 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inp dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inn dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=outp dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=outn dir=out}
B 5 -142.5 17.5 -137.5 22.5 {name=trim3 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=trim2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=trim1 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=trim0 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=en dir=in}
B 5 137.5 37.5 142.5 42.5 {name=wake dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {inp} -135 -74 0 0 0.2 0.2 {}
T {inn} -135 -34 0 0 0.2 0.2 {}
T {outp} 135 -74 0 1 0.2 0.2 {}
T {outn} 135 -34 0 1 0.2 0.2 {}
T {trim3} -95 14 0 0 0.2 0.2 {}
T {trim2} -95 34 0 0 0.2 0.2 {}
T {trim1} -95 54 0 0 0.2 0.2 {}
T {trim0} -95 74 0 0 0.2 0.2 {}
T {en} -95 94 0 0 0.2 0.2 {}
T {wake} 95 34 0 1 0.2 0.2 {}
T {vdd} 5 -106 0 0 0.2 0.2 {}
T {vss} 5 94 0 0 0.2 0.2 {}
T {+} -55 -70 0 0 0.2 0.2 {}
T {-} -55 -30 0 0 0.2 0.2 {}
T {birga} -30 20 0 0 0.4 0.4 {}
T {wideband LNA, 0.1-1.5 GHz
16 dB after trim (trim3 MSB)
outputs for 0.5 pF each
en = 1 on; wake: strong tone} -30 50 0 0 0.15 0.15 {}
T {@name} 105 -130 0 0 0.2 0.2 {}
