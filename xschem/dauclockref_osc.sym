v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -60 130 -60 {}
L 4 130 -60 130 60 {}
L 4 -130 60 130 60 {}
L 4 -130 -60 -130 60 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 0 -130 0 {}
L 4 -150 20 -130 20 {}
L 4 -150 40 -130 40 {}
L 4 130 -40 150 -40 {}
L 4 130 -20 150 -20 {}
L 4 130 0 150 0 {}
L 4 130 20 150 20 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VDD dir=inout}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VSS dir=inout}
B 5 -152.5 -2.5 -147.5 2.5 {name=NB dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=VBP dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=BG dir=in}
B 5 147.5 -42.5 152.5 -37.5 {name=SA dir=inout}
B 5 147.5 -22.5 152.5 -17.5 {name=SB dir=inout}
B 5 147.5 -2.5 152.5 2.5 {name=DA dir=out}
B 5 147.5 17.5 152.5 22.5 {name=DB dir=out}
T {VDD} -125 -44 0 0 0.2 0.2 {}
T {VSS} -125 -24 0 0 0.2 0.2 {}
T {NB} -125 -4 0 0 0.2 0.2 {}
T {VBP} -125 16 0 0 0.2 0.2 {}
T {BG} -125 36 0 0 0.2 0.2 {}
T {SA} 125 -44 0 1 0.2 0.2 {}
T {SB} 125 -24 0 1 0.2 0.2 {}
T {DA} 125 -4 0 1 0.2 0.2 {}
T {DB} 125 16 0 1 0.2 0.2 {}
T {@symname} -130 -90 0 0 0.3 0.3 {}
T {@name} 130 65 0 1 0.2 0.2 {}
L 4 130 40 150 40 {}
B 5 147.5 37.5 152.5 42.5 {name=NC dir=in}
T {NC} 125 36 0 1 0.2 0.2 {}
