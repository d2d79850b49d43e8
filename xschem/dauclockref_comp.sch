v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

T {FOLLOWERS} 0 -440 0 0 0.4 0.4 {}
T {2 um2 for offset} 40 -230 0 0 0.2 0.2 {}
T {2 um2 for offset} 360 -230 0 0 0.2 0.2 {}
T {I_B/2 from the bias mirror} 680 -230 0 0 0.2 0.2 {}
T {I_B/2 from the bias mirror} 1000 -230 0 0 0.2 0.2 {}
T {SET HALF, O1 falls when DA rises above DB} 0 110 0 0 0.4 0.4 {}
T {2 um2 for offset} 40 320 0 0 0.2 0.2 {}
T {2 um2 for offset} 360 320 0 0 0.2 0.2 {}
T {I_B} 680 320 0 0 0.2 0.2 {}
T {mirror diode, 4 um2 for offset} 1000 320 0 0 0.2 0.2 {}
T {1.5 times the diode, so O1 stays high at balance} 1320 320 0 0 0.2 0.2 {}
T {weak, for a low input threshold} 1640 320 0 0 0.2 0.2 {}
T {strong, for a low input threshold} 1960 320 0 0 0.2 0.2 {}
T {from NB, so a floating O1 draws nothing while disabled} 2280 320 0 0 0.2 0.2 {}
T {RESET HALF, O2 falls when DB rises above DA} 0 660 0 0 0.4 0.4 {}
T {2 um2 for offset} 40 870 0 0 0.2 0.2 {}
T {2 um2 for offset} 360 870 0 0 0.2 0.2 {}
T {I_B} 680 870 0 0 0.2 0.2 {}
T {mirror diode, 4 um2 for offset} 1000 870 0 0 0.2 0.2 {}
T {1.5 times the diode, so O2 stays high at balance} 1320 870 0 0 0.2 0.2 {}
T {weak, for a low input threshold} 1640 870 0 0 0.2 0.2 {}
T {strong, for a low input threshold} 1960 870 0 0 0.2 0.2 {}
T {from NB, so a floating O2 draws nothing while disabled} 2280 870 0 0 0.2 0.2 {}
T {LATCH, NOR pair set by S and reset by R} 0 1210 0 0 0.4 0.4 {}
T {minimum} 40 1420 0 0 0.2 0.2 {}
T {minimum} 360 1420 0 0 0.2 0.2 {}
T {twice the NMOS for the series pair} 680 1420 0 0 0.2 0.2 {}
T {twice the NMOS for the series pair} 1000 1420 0 0 0.2 0.2 {}
T {minimum} 1320 1420 0 0 0.2 0.2 {}
T {minimum} 1640 1420 0 0 0.2 0.2 {}
T {twice the NMOS for the series pair} 1960 1420 0 0 0.2 0.2 {}
T {twice the NMOS for the series pair} 2280 1420 0 0 0.2 0.2 {}
T {drives the buffer input} 40 1870 0 0 0.2 0.2 {}
T {drives the buffer input} 360 1870 0 0 0.2 0.2 {}
T {wire load estimate} 680 1870 0 0 0.2 0.2 {}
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
N 40 240 60 240 {lab=FB}
N 100 190 100 210 {lab=X1}
N 100 270 100 290 {lab=T1}
N 100 240 190 240 {lab=VSS}
N 360 240 380 240 {lab=FA}
N 420 190 420 210 {lab=O1}
N 420 270 420 290 {lab=T1}
N 420 240 510 240 {lab=VSS}
N 680 240 700 240 {lab=NB}
N 740 190 740 210 {lab=T1}
N 740 270 740 290 {lab=VSS}
N 740 240 830 240 {lab=VSS}
N 1000 240 1020 240 {lab=X1}
N 1060 190 1060 210 {lab=VDD}
N 1060 270 1060 290 {lab=X1}
N 1060 240 1150 240 {lab=VDD}
N 1320 240 1340 240 {lab=X1}
N 1380 190 1380 210 {lab=VDD}
N 1380 270 1380 290 {lab=O1}
N 1380 240 1470 240 {lab=VDD}
N 1640 240 1660 240 {lab=O1}
N 1700 190 1700 210 {lab=VDD}
N 1700 270 1700 290 {lab=S}
N 1700 240 1790 240 {lab=VDD}
N 1960 240 1980 240 {lab=O1}
N 2020 190 2020 210 {lab=S}
N 2020 270 2020 290 {lab=SN}
N 2020 240 2110 240 {lab=VSS}
N 2280 240 2300 240 {lab=NB}
N 2340 190 2340 210 {lab=SN}
N 2340 270 2340 290 {lab=VSS}
N 2340 240 2430 240 {lab=VSS}
N 40 790 60 790 {lab=FA}
N 100 740 100 760 {lab=X2}
N 100 820 100 840 {lab=T2}
N 100 790 190 790 {lab=VSS}
N 360 790 380 790 {lab=FB}
N 420 740 420 760 {lab=O2}
N 420 820 420 840 {lab=T2}
N 420 790 510 790 {lab=VSS}
N 680 790 700 790 {lab=NB}
N 740 740 740 760 {lab=T2}
N 740 820 740 840 {lab=VSS}
N 740 790 830 790 {lab=VSS}
N 1000 790 1020 790 {lab=X2}
N 1060 740 1060 760 {lab=VDD}
N 1060 820 1060 840 {lab=X2}
N 1060 790 1150 790 {lab=VDD}
N 1320 790 1340 790 {lab=X2}
N 1380 740 1380 760 {lab=VDD}
N 1380 820 1380 840 {lab=O2}
N 1380 790 1470 790 {lab=VDD}
N 1640 790 1660 790 {lab=O2}
N 1700 740 1700 760 {lab=VDD}
N 1700 820 1700 840 {lab=R}
N 1700 790 1790 790 {lab=VDD}
N 1960 790 1980 790 {lab=O2}
N 2020 740 2020 760 {lab=R}
N 2020 820 2020 840 {lab=RN}
N 2020 790 2110 790 {lab=VSS}
N 2280 790 2300 790 {lab=NB}
N 2340 740 2340 760 {lab=RN}
N 2340 820 2340 840 {lab=VSS}
N 2340 790 2430 790 {lab=VSS}
N 40 1340 60 1340 {lab=S}
N 100 1290 100 1310 {lab=QB}
N 100 1370 100 1390 {lab=VSS}
N 100 1340 190 1340 {lab=VSS}
N 360 1340 380 1340 {lab=Q}
N 420 1290 420 1310 {lab=QB}
N 420 1370 420 1390 {lab=VSS}
N 420 1340 510 1340 {lab=VSS}
N 680 1340 700 1340 {lab=S}
N 740 1290 740 1310 {lab=VDD}
N 740 1370 740 1390 {lab=QP}
N 740 1340 830 1340 {lab=VDD}
N 1000 1340 1020 1340 {lab=Q}
N 1060 1290 1060 1310 {lab=QP}
N 1060 1370 1060 1390 {lab=QB}
N 1060 1340 1150 1340 {lab=VDD}
N 1320 1340 1340 1340 {lab=R}
N 1380 1290 1380 1310 {lab=Q}
N 1380 1370 1380 1390 {lab=VSS}
N 1380 1340 1470 1340 {lab=VSS}
N 1640 1340 1660 1340 {lab=QB}
N 1700 1290 1700 1310 {lab=Q}
N 1700 1370 1700 1390 {lab=VSS}
N 1700 1340 1790 1340 {lab=VSS}
N 1960 1340 1980 1340 {lab=R}
N 2020 1290 2020 1310 {lab=VDD}
N 2020 1370 2020 1390 {lab=RP}
N 2020 1340 2110 1340 {lab=VDD}
N 2280 1340 2300 1340 {lab=QB}
N 2340 1290 2340 1310 {lab=RP}
N 2340 1370 2340 1390 {lab=Q}
N 2340 1340 2430 1340 {lab=VDD}
N 40 1790 60 1790 {lab=QB}
N 100 1740 100 1760 {lab=VDD}
N 100 1820 100 1840 {lab=COUT}
N 100 1790 190 1790 {lab=VDD}
N 360 1790 380 1790 {lab=QB}
N 420 1740 420 1760 {lab=COUT}
N 420 1820 420 1840 {lab=VSS}
N 420 1790 510 1790 {lab=VSS}
N 720 1740 720 1760 {lab=COUT}
N 720 1820 720 1840 {lab=VSS}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=NB}
C {devices/ipin.sym} -200 -280 0 0 {name=p4 lab=DA}
C {devices/ipin.sym} -200 -240 0 0 {name=p5 lab=DB}
C {devices/opin.sym} -200 -200 0 0 {name=p6 lab=COUT}
C {sky130_fd_pr/nfet_01v8.sym} 80 -310 0 0 {name=FA
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 -310 0 0 {name=l1 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 100 -360 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l3 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 190 -310 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -310 0 0 {name=FB
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 -310 0 0 {name=l5 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l7 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 510 -310 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -310 0 0 {name=SA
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
C {sky130_fd_pr/nfet_01v8.sym} 1040 -310 0 0 {name=SB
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
C {sky130_fd_pr/nfet_01v8.sym} 80 240 0 0 {name=P1
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 240 0 0 {name=l17 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 100 190 0 1 {name=l18 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 100 290 0 1 {name=l19 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 190 240 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=N1
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 240 0 0 {name=l21 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 420 190 0 1 {name=l22 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 420 290 0 1 {name=l23 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 510 240 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=T1
W=30
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 240 0 0 {name=l25 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 740 190 0 1 {name=l26 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 740 290 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 240 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 240 0 0 {name=D1
W=2
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l29 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l31 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1150 240 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 240 0 0 {name=M1
W=3
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l33 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1380 190 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l35 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1470 240 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 240 0 0 {name=I1P
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 240 0 0 {name=l37 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l39 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1790 240 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 240 0 0 {name=I1N
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1960 240 0 0 {name=l41 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 2020 190 0 1 {name=l42 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l43 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2110 240 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2320 240 0 0 {name=I1S
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2280 240 0 0 {name=l45 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2340 190 0 1 {name=l46 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2340 290 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 240 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 790 0 0 {name=P2
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 790 0 0 {name=l49 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 100 740 0 1 {name=l50 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 100 840 0 1 {name=l51 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 190 790 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 790 0 0 {name=N2
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 790 0 0 {name=l53 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 420 740 0 1 {name=l54 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 420 840 0 1 {name=l55 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 510 790 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 790 0 0 {name=T2
W=30
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 790 0 0 {name=l57 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 740 740 0 1 {name=l58 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 740 840 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 790 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 790 0 0 {name=D2
W=2
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 790 0 0 {name=l61 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1060 740 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l63 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1150 790 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 790 0 0 {name=M2
W=3
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 790 0 0 {name=l65 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1380 740 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 840 0 1 {name=l67 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1470 790 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 790 0 0 {name=I2P
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 790 0 0 {name=l69 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1700 740 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 840 0 1 {name=l71 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 1790 790 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 790 0 0 {name=I2N
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1960 790 0 0 {name=l73 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 2020 740 0 1 {name=l74 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 2020 840 0 1 {name=l75 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 2110 790 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2320 790 0 0 {name=I2S
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2280 790 0 0 {name=l77 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2340 740 0 1 {name=l78 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 2340 840 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 790 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 1340 0 0 {name=QN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 1340 0 0 {name=l81 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 100 1290 0 1 {name=l82 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 100 1390 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 190 1340 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1340 0 0 {name=QN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 1340 0 0 {name=l85 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 420 1290 0 1 {name=l86 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 420 1390 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 1340 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 1340 0 0 {name=QP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 1340 0 0 {name=l89 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 740 1290 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1390 0 1 {name=l91 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 830 1340 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1340 0 0 {name=QP2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 1340 0 0 {name=l93 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1060 1290 0 1 {name=l94 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1060 1390 0 1 {name=l95 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1150 1340 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1340 0 0 {name=RN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 1340 0 0 {name=l97 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 1380 1290 0 1 {name=l98 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1380 1390 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1470 1340 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1340 0 0 {name=RN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 1340 0 0 {name=l101 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1700 1290 0 1 {name=l102 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1700 1390 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1790 1340 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1340 0 0 {name=RP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1960 1340 0 0 {name=l105 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 2020 1290 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1390 0 1 {name=l107 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 2110 1340 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2320 1340 0 0 {name=RP2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2280 1340 0 0 {name=l109 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2340 1290 0 1 {name=l110 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 2340 1390 0 1 {name=l111 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2430 1340 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 80 1790 0 0 {name=OP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 1790 0 0 {name=l113 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 100 1740 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1840 0 1 {name=l115 sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} 190 1790 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1790 0 0 {name=ON
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 1790 0 0 {name=l117 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 420 1740 0 1 {name=l118 sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} 420 1840 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 1790 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 720 1790 0 0 {name=CWCO
m=1
value=3f}
C {devices/lab_pin.sym} 720 1740 0 1 {name=l121 sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} 720 1840 0 1 {name=l122 sig_type=std_logic lab=VSS}
