v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {followers from the drains, sinks sized for a 10 ns falling edge} 0 -440 0 0 0.4 0.4 {}
T {NMOS pair with diode loads} 0 -90 0 0 0.4 0.4 {}
T {push-pull output, 1:2 mirrors both ways so rise and fall currents match} 1720 -440 0 0 0.4 0.4 {}
T {wire load estimate} 1720 -90 0 0 0.4 0.4 {}
N 40 -310 60 -310 {lab=DA}
N 100 -360 100 -340 {lab=VDD}
N 100 -280 100 -260 {lab=FA}
N 100 -310 190 -310 {lab=VSS}
N 360 -310 380 -310 {lab=DB}
N 420 -360 420 -340 {lab=VDD}
N 420 -280 420 -260 {lab=FB}
N 420 -310 510 -310 {lab=VSS}
N 680 -310 700 -310 {lab=NB}
N 740 -360 740 -340 {lab=FA}
N 740 -280 740 -260 {lab=VSS}
N 740 -310 830 -310 {lab=VSS}
N 1000 -310 1020 -310 {lab=NB}
N 1060 -360 1060 -340 {lab=FB}
N 1060 -280 1060 -260 {lab=VSS}
N 1060 -310 1150 -310 {lab=VSS}
N 40 40 60 40 {lab=FA}
N 100 -10 100 10 {lab=P1}
N 100 70 100 90 {lab=TC}
N 100 40 190 40 {lab=VSS}
N 360 40 380 40 {lab=FB}
N 420 -10 420 10 {lab=P2}
N 420 70 420 90 {lab=TC}
N 420 40 510 40 {lab=VSS}
N 680 40 700 40 {lab=NB}
N 740 -10 740 10 {lab=TC}
N 740 70 740 90 {lab=VSS}
N 740 40 830 40 {lab=VSS}
N 1000 40 1020 40 {lab=P1}
N 1060 -10 1060 10 {lab=VDD}
N 1060 70 1060 90 {lab=P1}
N 1060 40 1150 40 {lab=VDD}
N 1320 40 1340 40 {lab=P2}
N 1380 -10 1380 10 {lab=VDD}
N 1380 70 1380 90 {lab=P2}
N 1380 40 1470 40 {lab=VDD}
N 1760 -310 1780 -310 {lab=P1}
N 1820 -360 1820 -340 {lab=VDD}
N 1820 -280 1820 -260 {lab=COUT}
N 1820 -310 1910 -310 {lab=VDD}
N 2080 -310 2100 -310 {lab=P2}
N 2140 -360 2140 -340 {lab=VDD}
N 2140 -280 2140 -260 {lab=N1}
N 2140 -310 2230 -310 {lab=VDD}
N 2400 -310 2420 -310 {lab=N1}
N 2460 -360 2460 -340 {lab=N1}
N 2460 -280 2460 -260 {lab=VSS}
N 2460 -310 2550 -310 {lab=VSS}
N 2720 -310 2740 -310 {lab=N1}
N 2780 -360 2780 -340 {lab=COUT}
N 2780 -280 2780 -260 {lab=VSS}
N 2780 -310 2870 -310 {lab=VSS}
N 1800 -10 1800 10 {lab=COUT}
N 1800 70 1800 90 {lab=VSS}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=NB}
C {devices/ipin.sym} -200 -280 0 0 {name=p4 lab=DA}
C {devices/ipin.sym} -200 -240 0 0 {name=p5 lab=DB}
C {devices/opin.sym} -200 -200 0 0 {name=p6 lab=COUT}
C {sky130_fd_pr/nfet_01v8.sym} 80 -310 0 0 {name=F1
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 -310 0 0 {name=l1 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 100 -360 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l3 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 190 -310 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -310 0 0 {name=F2
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 -310 0 0 {name=l5 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l7 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 510 -310 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -310 0 0 {name=F1S
W=15
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 -310 0 0 {name=l9 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 740 -360 0 1 {name=l10 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 740 -260 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 -310 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -310 0 0 {name=F2S
W=15
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -310 0 0 {name=l13 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1060 -360 0 1 {name=l14 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1060 -260 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1150 -310 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 40 0 0 {name=C1
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 40 0 0 {name=l17 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 100 -10 0 1 {name=l18 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 100 90 0 1 {name=l19 sig_type=std_logic lab=TC}
C {devices/lab_pin.sym} 190 40 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=C2
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 40 0 0 {name=l21 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l22 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 420 90 0 1 {name=l23 sig_type=std_logic lab=TC}
C {devices/lab_pin.sym} 510 40 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 40 0 0 {name=CT
W=30
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 40 0 0 {name=l25 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 740 -10 0 1 {name=l26 sig_type=std_logic lab=TC}
C {devices/lab_pin.sym} 740 90 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 40 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 40 0 0 {name=C3
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l29 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l31 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1150 40 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 40 0 0 {name=C4
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 40 0 0 {name=l33 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1380 -10 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 90 0 1 {name=l35 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1470 40 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -310 0 0 {name=C5
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1760 -310 0 0 {name=l37 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1820 -360 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -260 0 1 {name=l39 sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} 1910 -310 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -310 0 0 {name=C6
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2080 -310 0 0 {name=l41 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2140 -360 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 -260 0 1 {name=l43 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2230 -310 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -310 0 0 {name=C7
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2400 -310 0 0 {name=l45 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2460 -360 0 1 {name=l46 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2460 -260 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2550 -310 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -310 0 0 {name=C8
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 -310 0 0 {name=l49 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2780 -360 0 1 {name=l50 sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} 2780 -260 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2870 -310 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1800 40 0 0 {name=CWCO
m=1
value=3f}
C {devices/lab_pin.sym} 1800 -10 0 1 {name=l53 sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} 1800 90 0 1 {name=l54 sig_type=std_logic lab=VSS}
