v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fixed part C0: two plates in antiparallel, so both nodes see the same bottom plate} 0 -440 0 0 0.4 0.4 {}
T {bit drivers} 0 -90 0 0 0.4 0.4 {}
T {bit switches: a transmission gate on each plate, 0.84 um of width per unit, so drive and off residue scale with the bit weight
Both plates switch, so no plate floats in the on state and an enable cannot kick a floating node.} 1104 -440 0 0 0.4 0.4 {}
T {unit capacitors, 8 fF floating between the bit's plates} 2800 -440 0 0 0.4 0.4 {}
N 80 -360 80 -340 {lab=SA}
N 80 -280 80 -260 {lab=SB}
N 400 -360 400 -340 {lab=SB}
N 400 -280 400 -260 {lab=SA}
N 40 40 60 40 {lab=CODE[0:5]}
N 100 -10 100 10 {lab=VDD}
N 100 70 100 90 {lab=CB[0..5]}
N 100 40 190 40 {lab=VDD}
N 360 40 380 40 {lab=CODE[0:5]}
N 420 -10 420 10 {lab=CB[0..5]}
N 420 70 420 90 {lab=VSS}
N 420 40 510 40 {lab=VSS}
N 1144 -310 1164 -310 {lab=CODE[0]}
N 1204 -360 1204 -340 {lab=SA}
N 1204 -280 1204 -260 {lab=XA0}
N 1204 -310 1294 -310 {lab=VSS}
N 1464 -310 1484 -310 {lab=CB0}
N 1524 -360 1524 -340 {lab=XA0}
N 1524 -280 1524 -260 {lab=SA}
N 1524 -310 1614 -310 {lab=VDD}
N 1784 -310 1804 -310 {lab=CODE[0]}
N 1844 -360 1844 -340 {lab=SB}
N 1844 -280 1844 -260 {lab=XB0}
N 1844 -310 1934 -310 {lab=VSS}
N 2104 -310 2124 -310 {lab=CB0}
N 2164 -360 2164 -340 {lab=XB0}
N 2164 -280 2164 -260 {lab=SB}
N 2164 -310 2254 -310 {lab=VDD}
N 1144 -90 1164 -90 {lab=CODE[1]}
N 1204 -140 1204 -120 {lab=SA}
N 1204 -60 1204 -40 {lab=XA1}
N 1204 -90 1294 -90 {lab=VSS}
N 1464 -90 1484 -90 {lab=CB1}
N 1524 -140 1524 -120 {lab=XA1}
N 1524 -60 1524 -40 {lab=SA}
N 1524 -90 1614 -90 {lab=VDD}
N 1784 -90 1804 -90 {lab=CODE[1]}
N 1844 -140 1844 -120 {lab=SB}
N 1844 -60 1844 -40 {lab=XB1}
N 1844 -90 1934 -90 {lab=VSS}
N 2104 -90 2124 -90 {lab=CB1}
N 2164 -140 2164 -120 {lab=XB1}
N 2164 -60 2164 -40 {lab=SB}
N 2164 -90 2254 -90 {lab=VDD}
N 1144 130 1164 130 {lab=CODE[2]}
N 1204 80 1204 100 {lab=SA}
N 1204 160 1204 180 {lab=XA2}
N 1204 130 1294 130 {lab=VSS}
N 1464 130 1484 130 {lab=CB2}
N 1524 80 1524 100 {lab=XA2}
N 1524 160 1524 180 {lab=SA}
N 1524 130 1614 130 {lab=VDD}
N 1784 130 1804 130 {lab=CODE[2]}
N 1844 80 1844 100 {lab=SB}
N 1844 160 1844 180 {lab=XB2}
N 1844 130 1934 130 {lab=VSS}
N 2104 130 2124 130 {lab=CB2}
N 2164 80 2164 100 {lab=XB2}
N 2164 160 2164 180 {lab=SB}
N 2164 130 2254 130 {lab=VDD}
N 1144 350 1164 350 {lab=CODE[3]}
N 1204 300 1204 320 {lab=SA}
N 1204 380 1204 400 {lab=XA3}
N 1204 350 1294 350 {lab=VSS}
N 1464 350 1484 350 {lab=CB3}
N 1524 300 1524 320 {lab=XA3}
N 1524 380 1524 400 {lab=SA}
N 1524 350 1614 350 {lab=VDD}
N 1784 350 1804 350 {lab=CODE[3]}
N 1844 300 1844 320 {lab=SB}
N 1844 380 1844 400 {lab=XB3}
N 1844 350 1934 350 {lab=VSS}
N 2104 350 2124 350 {lab=CB3}
N 2164 300 2164 320 {lab=XB3}
N 2164 380 2164 400 {lab=SB}
N 2164 350 2254 350 {lab=VDD}
N 1144 570 1164 570 {lab=CODE[4]}
N 1204 520 1204 540 {lab=SA}
N 1204 600 1204 620 {lab=XA4}
N 1204 570 1294 570 {lab=VSS}
N 1464 570 1484 570 {lab=CB4}
N 1524 520 1524 540 {lab=XA4}
N 1524 600 1524 620 {lab=SA}
N 1524 570 1614 570 {lab=VDD}
N 1784 570 1804 570 {lab=CODE[4]}
N 1844 520 1844 540 {lab=SB}
N 1844 600 1844 620 {lab=XB4}
N 1844 570 1934 570 {lab=VSS}
N 2104 570 2124 570 {lab=CB4}
N 2164 520 2164 540 {lab=XB4}
N 2164 600 2164 620 {lab=SB}
N 2164 570 2254 570 {lab=VDD}
N 1144 790 1164 790 {lab=CODE[5]}
N 1204 740 1204 760 {lab=SA}
N 1204 820 1204 840 {lab=XA5}
N 1204 790 1294 790 {lab=VSS}
N 1464 790 1484 790 {lab=CB5}
N 1524 740 1524 760 {lab=XA5}
N 1524 820 1524 840 {lab=SA}
N 1524 790 1614 790 {lab=VDD}
N 1784 790 1804 790 {lab=CODE[5]}
N 1844 740 1844 760 {lab=SB}
N 1844 820 1844 840 {lab=XB5}
N 1844 790 1934 790 {lab=VSS}
N 2104 790 2124 790 {lab=CB5}
N 2164 740 2164 760 {lab=XB5}
N 2164 820 2164 840 {lab=SB}
N 2164 790 2254 790 {lab=VDD}
N 2880 -360 2880 -340 {lab=XA0}
N 2880 -280 2880 -260 {lab=XB0}
N 2880 -140 2880 -120 {lab=XA1}
N 2880 -60 2880 -40 {lab=XB1}
N 2880 80 2880 100 {lab=XA2}
N 2880 160 2880 180 {lab=XB2}
N 2880 300 2880 320 {lab=XA3}
N 2880 380 2880 400 {lab=XB3}
N 2880 520 2880 540 {lab=XA4}
N 2880 600 2880 620 {lab=XB4}
N 2880 740 2880 760 {lab=XA5}
N 2880 820 2880 840 {lab=XB5}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=SA}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=SB}
C {devices/iopin.sym} -200 -320 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=VSS}
C {devices/ipin.sym} -200 -240 0 0 {name=p5 lab=CODE[5:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -310 0 0 {name=C0A model=cap_mim_m3_1 W=9.42 L=9.42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -360 0 1 {name=l1 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 80 -260 0 1 {name=l2 sig_type=std_logic lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -310 0 0 {name=C0B model=cap_mim_m3_1 W=9.42 L=9.42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -360 0 1 {name=l3 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 400 -260 0 1 {name=l4 sig_type=std_logic lab=SA}
C {sky130_fd_pr/pfet_01v8.sym} 80 40 0 0 {name=IP[0..5]
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 40 0 0 {name=l5 sig_type=std_logic lab=CODE[0:5]}
C {devices/lab_pin.sym} 100 -10 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 90 0 1 {name=l7 sig_type=std_logic lab=CB[0..5]}
C {devices/lab_pin.sym} 190 40 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=IN[0..5]
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 40 0 0 {name=l9 sig_type=std_logic lab=CODE[0:5]}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l10 sig_type=std_logic lab=CB[0..5]}
C {devices/lab_pin.sym} 420 90 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 40 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1184 -310 0 0 {name=NA0
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1144 -310 0 0 {name=l13 sig_type=std_logic lab=CODE[0]}
C {devices/lab_pin.sym} 1204 -360 0 1 {name=l14 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1204 -260 0 1 {name=l15 sig_type=std_logic lab=XA0}
C {devices/lab_pin.sym} 1294 -310 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1504 -310 0 0 {name=PA0
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1464 -310 0 0 {name=l17 sig_type=std_logic lab=CB0}
C {devices/lab_pin.sym} 1524 -360 0 1 {name=l18 sig_type=std_logic lab=XA0}
C {devices/lab_pin.sym} 1524 -260 0 1 {name=l19 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1614 -310 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1824 -310 0 0 {name=NB0
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1784 -310 0 0 {name=l21 sig_type=std_logic lab=CODE[0]}
C {devices/lab_pin.sym} 1844 -360 0 1 {name=l22 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1844 -260 0 1 {name=l23 sig_type=std_logic lab=XB0}
C {devices/lab_pin.sym} 1934 -310 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2144 -310 0 0 {name=PB0
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2104 -310 0 0 {name=l25 sig_type=std_logic lab=CB0}
C {devices/lab_pin.sym} 2164 -360 0 1 {name=l26 sig_type=std_logic lab=XB0}
C {devices/lab_pin.sym} 2164 -260 0 1 {name=l27 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2254 -310 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1184 -90 0 0 {name=NA1
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1144 -90 0 0 {name=l29 sig_type=std_logic lab=CODE[1]}
C {devices/lab_pin.sym} 1204 -140 0 1 {name=l30 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1204 -40 0 1 {name=l31 sig_type=std_logic lab=XA1}
C {devices/lab_pin.sym} 1294 -90 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1504 -90 0 0 {name=PA1
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1464 -90 0 0 {name=l33 sig_type=std_logic lab=CB1}
C {devices/lab_pin.sym} 1524 -140 0 1 {name=l34 sig_type=std_logic lab=XA1}
C {devices/lab_pin.sym} 1524 -40 0 1 {name=l35 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1614 -90 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1824 -90 0 0 {name=NB1
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1784 -90 0 0 {name=l37 sig_type=std_logic lab=CODE[1]}
C {devices/lab_pin.sym} 1844 -140 0 1 {name=l38 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1844 -40 0 1 {name=l39 sig_type=std_logic lab=XB1}
C {devices/lab_pin.sym} 1934 -90 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2144 -90 0 0 {name=PB1
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2104 -90 0 0 {name=l41 sig_type=std_logic lab=CB1}
C {devices/lab_pin.sym} 2164 -140 0 1 {name=l42 sig_type=std_logic lab=XB1}
C {devices/lab_pin.sym} 2164 -40 0 1 {name=l43 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2254 -90 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1184 130 0 0 {name=NA2
W=3.36
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1144 130 0 0 {name=l45 sig_type=std_logic lab=CODE[2]}
C {devices/lab_pin.sym} 1204 80 0 1 {name=l46 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1204 180 0 1 {name=l47 sig_type=std_logic lab=XA2}
C {devices/lab_pin.sym} 1294 130 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1504 130 0 0 {name=PA2
W=3.36
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1464 130 0 0 {name=l49 sig_type=std_logic lab=CB2}
C {devices/lab_pin.sym} 1524 80 0 1 {name=l50 sig_type=std_logic lab=XA2}
C {devices/lab_pin.sym} 1524 180 0 1 {name=l51 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1614 130 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1824 130 0 0 {name=NB2
W=3.36
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1784 130 0 0 {name=l53 sig_type=std_logic lab=CODE[2]}
C {devices/lab_pin.sym} 1844 80 0 1 {name=l54 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1844 180 0 1 {name=l55 sig_type=std_logic lab=XB2}
C {devices/lab_pin.sym} 1934 130 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2144 130 0 0 {name=PB2
W=3.36
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2104 130 0 0 {name=l57 sig_type=std_logic lab=CB2}
C {devices/lab_pin.sym} 2164 80 0 1 {name=l58 sig_type=std_logic lab=XB2}
C {devices/lab_pin.sym} 2164 180 0 1 {name=l59 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2254 130 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1184 350 0 0 {name=NA3
W=6.72
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1144 350 0 0 {name=l61 sig_type=std_logic lab=CODE[3]}
C {devices/lab_pin.sym} 1204 300 0 1 {name=l62 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1204 400 0 1 {name=l63 sig_type=std_logic lab=XA3}
C {devices/lab_pin.sym} 1294 350 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1504 350 0 0 {name=PA3
W=6.72
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1464 350 0 0 {name=l65 sig_type=std_logic lab=CB3}
C {devices/lab_pin.sym} 1524 300 0 1 {name=l66 sig_type=std_logic lab=XA3}
C {devices/lab_pin.sym} 1524 400 0 1 {name=l67 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1614 350 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1824 350 0 0 {name=NB3
W=6.72
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1784 350 0 0 {name=l69 sig_type=std_logic lab=CODE[3]}
C {devices/lab_pin.sym} 1844 300 0 1 {name=l70 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1844 400 0 1 {name=l71 sig_type=std_logic lab=XB3}
C {devices/lab_pin.sym} 1934 350 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2144 350 0 0 {name=PB3
W=6.72
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2104 350 0 0 {name=l73 sig_type=std_logic lab=CB3}
C {devices/lab_pin.sym} 2164 300 0 1 {name=l74 sig_type=std_logic lab=XB3}
C {devices/lab_pin.sym} 2164 400 0 1 {name=l75 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2254 350 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1184 570 0 0 {name=NA4
W=13.44
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1144 570 0 0 {name=l77 sig_type=std_logic lab=CODE[4]}
C {devices/lab_pin.sym} 1204 520 0 1 {name=l78 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1204 620 0 1 {name=l79 sig_type=std_logic lab=XA4}
C {devices/lab_pin.sym} 1294 570 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1504 570 0 0 {name=PA4
W=13.44
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1464 570 0 0 {name=l81 sig_type=std_logic lab=CB4}
C {devices/lab_pin.sym} 1524 520 0 1 {name=l82 sig_type=std_logic lab=XA4}
C {devices/lab_pin.sym} 1524 620 0 1 {name=l83 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1614 570 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1824 570 0 0 {name=NB4
W=13.44
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1784 570 0 0 {name=l85 sig_type=std_logic lab=CODE[4]}
C {devices/lab_pin.sym} 1844 520 0 1 {name=l86 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1844 620 0 1 {name=l87 sig_type=std_logic lab=XB4}
C {devices/lab_pin.sym} 1934 570 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2144 570 0 0 {name=PB4
W=13.44
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2104 570 0 0 {name=l89 sig_type=std_logic lab=CB4}
C {devices/lab_pin.sym} 2164 520 0 1 {name=l90 sig_type=std_logic lab=XB4}
C {devices/lab_pin.sym} 2164 620 0 1 {name=l91 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2254 570 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1184 790 0 0 {name=NA5
W=26.88
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1144 790 0 0 {name=l93 sig_type=std_logic lab=CODE[5]}
C {devices/lab_pin.sym} 1204 740 0 1 {name=l94 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1204 840 0 1 {name=l95 sig_type=std_logic lab=XA5}
C {devices/lab_pin.sym} 1294 790 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1504 790 0 0 {name=PA5
W=26.88
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1464 790 0 0 {name=l97 sig_type=std_logic lab=CB5}
C {devices/lab_pin.sym} 1524 740 0 1 {name=l98 sig_type=std_logic lab=XA5}
C {devices/lab_pin.sym} 1524 840 0 1 {name=l99 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1614 790 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1824 790 0 0 {name=NB5
W=26.88
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1784 790 0 0 {name=l101 sig_type=std_logic lab=CODE[5]}
C {devices/lab_pin.sym} 1844 740 0 1 {name=l102 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1844 840 0 1 {name=l103 sig_type=std_logic lab=XB5}
C {devices/lab_pin.sym} 1934 790 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2144 790 0 0 {name=PB5
W=26.88
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2104 790 0 0 {name=l105 sig_type=std_logic lab=CB5}
C {devices/lab_pin.sym} 2164 740 0 1 {name=l106 sig_type=std_logic lab=XB5}
C {devices/lab_pin.sym} 2164 840 0 1 {name=l107 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2254 790 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 -310 0 0 {name=U0_0 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -360 0 1 {name=l109 sig_type=std_logic lab=XA0}
C {devices/lab_pin.sym} 2880 -260 0 1 {name=l110 sig_type=std_logic lab=XB0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 -90 0 0 {name=U1_[0..1] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -140 0 1 {name=l111 sig_type=std_logic lab=XA1}
C {devices/lab_pin.sym} 2880 -40 0 1 {name=l112 sig_type=std_logic lab=XB1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 130 0 0 {name=U2_[0..3] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2880 80 0 1 {name=l113 sig_type=std_logic lab=XA2}
C {devices/lab_pin.sym} 2880 180 0 1 {name=l114 sig_type=std_logic lab=XB2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 350 0 0 {name=U3_[0..7] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2880 300 0 1 {name=l115 sig_type=std_logic lab=XA3}
C {devices/lab_pin.sym} 2880 400 0 1 {name=l116 sig_type=std_logic lab=XB3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 570 0 0 {name=U4_[0..15] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2880 520 0 1 {name=l117 sig_type=std_logic lab=XA4}
C {devices/lab_pin.sym} 2880 620 0 1 {name=l118 sig_type=std_logic lab=XB4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 790 0 0 {name=U5_[0..31] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2880 740 0 1 {name=l119 sig_type=std_logic lab=XA5}
C {devices/lab_pin.sym} 2880 840 0 1 {name=l120 sig_type=std_logic lab=XB5}
