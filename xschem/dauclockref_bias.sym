v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -40 130 -40 {}
L 4 130 -40 130 40 {}
L 4 -130 40 130 40 {}
L 4 -130 -40 -130 40 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 0 -130 0 {}
L 4 -150 20 -130 20 {}
L 4 130 -20 150 -20 {}
L 4 130 0 150 0 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VDD dir=inout}
B 5 -152.5 -2.5 -147.5 2.5 {name=VSS dir=inout}
B 5 -152.5 17.5 -147.5 22.5 {name=EN dir=in}
B 5 147.5 -22.5 152.5 -17.5 {name=NB dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=BG dir=out}
T {VDD} -125 -24 0 0 0.2 0.2 {}
T {VSS} -125 -4 0 0 0.2 0.2 {}
T {EN} -125 16 0 0 0.2 0.2 {}
T {NB} 125 -24 0 1 0.2 0.2 {}
T {BG} 125 -4 0 1 0.2 0.2 {}
T {@symname} -130 -70 0 0 0.3 0.3 {}
T {@name} 130 45 0 1 0.2 0.2 {}
L 4 130 20 150 20 {}
B 5 147.5 17.5 152.5 22.5 {name=NC dir=out}
T {NC} 125 16 0 1 0.2 0.2 {}
