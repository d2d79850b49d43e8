v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

T {SQUARING INVERTERS, C1 follows COUT and C1N is taken from C1} 0 -440 0 0 0.4 0.4 {}
T {minimum} 40 -230 0 0 0.2 0.2 {}
T {minimum} 360 -230 0 0 0.2 0.2 {}
T {minimum} 680 -230 0 0 0.2 0.2 {}
T {minimum} 1000 -230 0 0 0.2 0.2 {}
T {minimum} 1320 -230 0 0 0.2 0.2 {}
T {minimum} 1640 -230 0 0 0.2 0.2 {}
T {GATE INPUT, GB = NAND(BG, ENL) and OK = BG.ENL} 0 110 0 0 0.4 0.4 {}
T {minimum} 40 320 0 0 0.2 0.2 {}
T {minimum} 360 320 0 0 0.2 0.2 {}
T {twice minimum for the series pair} 680 320 0 0 0.2 0.2 {}
T {twice minimum for the series pair} 1000 320 0 0 0.2 0.2 {}
T {CLK GATE, CLKB = NAND(C1, GL)} 0 2260 0 0 0.4 0.4 {}
T {minimum} 40 2470 0 0 0.2 0.2 {}
T {minimum} 360 2470 0 0 0.2 0.2 {}
T {twice minimum for the series pair} 680 2470 0 0 0.2 0.2 {}
T {twice minimum for the series pair} 1000 2470 0 0 0.2 0.2 {}
T {OUTPUT DRIVER, for a clkbuf_4 input and 50 fF of wire} 0 2810 0 0 0.4 0.4 {}
T {10 ns edges into 60 fF} 40 3020 0 0 0.2 0.2 {}
T {10 ns edges into 60 fF} 360 3020 0 0 0.2 0.2 {}
T {EN HOLD, ENL = EN + ENL.CLK, so EN low takes effect only once CLK is low} 0 3360 0 0 0.4 0.4 {}
T {minimum} 40 3570 0 0 0.2 0.2 {}
T {minimum} 360 3570 0 0 0.2 0.2 {}
T {minimum} 680 3570 0 0 0.2 0.2 {}
T {minimum} 1000 3570 0 0 0.2 0.2 {}
T {minimum} 1320 3570 0 0 0.2 0.2 {}
T {minimum} 1640 3570 0 0 0.2 0.2 {}
T {strong, so a CLK edge cannot pull ENL to mid-rail} 1960 3570 0 0 0.2 0.2 {}
T {strong, so a CLK edge cannot pull ENL to mid-rail} 2280 3570 0 0 0.2 0.2 {}
N 40 -310 60 -310 {lab=COUT}
N 100 -360 100 -340 {lab=VDD}
N 100 -280 100 -260 {lab=C1B}
N 100 -310 190 -310 {lab=VDD}
N 360 -310 380 -310 {lab=COUT}
N 420 -360 420 -340 {lab=C1B}
N 420 -280 420 -260 {lab=VSS}
N 420 -310 510 -310 {lab=VSS}
N 680 -310 700 -310 {lab=C1B}
N 740 -360 740 -340 {lab=VDD}
N 740 -280 740 -260 {lab=C1}
N 740 -310 830 -310 {lab=VDD}
N 1000 -310 1020 -310 {lab=C1B}
N 1060 -360 1060 -340 {lab=C1}
N 1060 -280 1060 -260 {lab=VSS}
N 1060 -310 1150 -310 {lab=VSS}
N 1320 -310 1340 -310 {lab=C1}
N 1380 -360 1380 -340 {lab=VDD}
N 1380 -280 1380 -260 {lab=C1N}
N 1380 -310 1470 -310 {lab=VDD}
N 1640 -310 1660 -310 {lab=C1}
N 1700 -360 1700 -340 {lab=C1N}
N 1700 -280 1700 -260 {lab=VSS}
N 1700 -310 1790 -310 {lab=VSS}
N 40 240 60 240 {lab=BG}
N 100 190 100 210 {lab=VDD}
N 100 270 100 290 {lab=GB}
N 100 240 190 240 {lab=VDD}
N 360 240 380 240 {lab=ENL}
N 420 190 420 210 {lab=VDD}
N 420 270 420 290 {lab=GB}
N 420 240 510 240 {lab=VDD}
N 680 240 700 240 {lab=BG}
N 740 190 740 210 {lab=GB}
N 740 270 740 290 {lab=GN}
N 740 240 830 240 {lab=VSS}
N 1000 240 1020 240 {lab=ENL}
N 1060 190 1060 210 {lab=GN}
N 1060 270 1060 290 {lab=VSS}
N 1060 240 1150 240 {lab=VSS}
N 40 2390 60 2390 {lab=C1}
N 100 2340 100 2360 {lab=VDD}
N 100 2420 100 2440 {lab=CLKB}
N 100 2390 190 2390 {lab=VDD}
N 360 2390 380 2390 {lab=GL}
N 420 2340 420 2360 {lab=VDD}
N 420 2420 420 2440 {lab=CLKB}
N 420 2390 510 2390 {lab=VDD}
N 680 2390 700 2390 {lab=C1}
N 740 2340 740 2360 {lab=CLKB}
N 740 2420 740 2440 {lab=AN}
N 740 2390 830 2390 {lab=VSS}
N 1000 2390 1020 2390 {lab=GL}
N 1060 2340 1060 2360 {lab=AN}
N 1060 2420 1060 2440 {lab=VSS}
N 1060 2390 1150 2390 {lab=VSS}
N 40 2940 60 2940 {lab=CLKB}
N 100 2890 100 2910 {lab=VDD}
N 100 2970 100 2990 {lab=CLK}
N 100 2940 190 2940 {lab=VDD}
N 360 2940 380 2940 {lab=CLKB}
N 420 2890 420 2910 {lab=CLK}
N 420 2970 420 2990 {lab=VSS}
N 420 2940 510 2940 {lab=VSS}
N 40 3490 60 3490 {lab=EN}
N 100 3440 100 3460 {lab=VDD}
N 100 3520 100 3540 {lab=O1}
N 100 3490 190 3490 {lab=VDD}
N 360 3490 380 3490 {lab=ENL}
N 420 3440 420 3460 {lab=O1}
N 420 3520 420 3540 {lab=ENLB}
N 420 3490 510 3490 {lab=VDD}
N 680 3490 700 3490 {lab=CLK}
N 740 3440 740 3460 {lab=O1}
N 740 3520 740 3540 {lab=ENLB}
N 740 3490 830 3490 {lab=VDD}
N 1000 3490 1020 3490 {lab=EN}
N 1060 3440 1060 3460 {lab=ENLB}
N 1060 3520 1060 3540 {lab=VSS}
N 1060 3490 1150 3490 {lab=VSS}
N 1320 3490 1340 3490 {lab=ENL}
N 1380 3440 1380 3460 {lab=ENLB}
N 1380 3520 1380 3540 {lab=O2}
N 1380 3490 1470 3490 {lab=VSS}
N 1640 3490 1660 3490 {lab=CLK}
N 1700 3440 1700 3460 {lab=O2}
N 1700 3520 1700 3540 {lab=VSS}
N 1700 3490 1790 3490 {lab=VSS}
N 1960 3490 1980 3490 {lab=ENLB}
N 2020 3440 2020 3460 {lab=VDD}
N 2020 3520 2020 3540 {lab=ENL}
N 2020 3490 2110 3490 {lab=VDD}
N 2280 3490 2300 3490 {lab=ENLB}
N 2340 3440 2340 3460 {lab=ENL}
N 2340 3520 2340 3540 {lab=VSS}
N 2340 3490 2430 3490 {lab=VSS}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=COUT}
C {devices/ipin.sym} -200 -280 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -200 -240 0 0 {name=p5 lab=BG}
C {devices/opin.sym} -200 -200 0 0 {name=p6 lab=CLK}
C {devices/opin.sym} -200 -160 0 0 {name=p7 lab=ENL}
C {sky130_fd_pr/pfet_01v8.sym} 80 -310 0 0 {name=I1P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 -310 0 0 {name=l1 sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} 100 -360 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l3 sig_type=std_logic lab=C1B}
C {devices/lab_pin.sym} 190 -310 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -310 0 0 {name=I1N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 -310 0 0 {name=l5 sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l6 sig_type=std_logic lab=C1B}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 -310 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 -310 0 0 {name=I2P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 -310 0 0 {name=l9 sig_type=std_logic lab=C1B}
C {devices/lab_pin.sym} 740 -360 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -260 0 1 {name=l11 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 830 -310 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -310 0 0 {name=I2N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -310 0 0 {name=l13 sig_type=std_logic lab=C1B}
C {devices/lab_pin.sym} 1060 -360 0 1 {name=l14 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 1060 -260 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1150 -310 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -310 0 0 {name=I3P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -310 0 0 {name=l17 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 1380 -360 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -260 0 1 {name=l19 sig_type=std_logic lab=C1N}
C {devices/lab_pin.sym} 1470 -310 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -310 0 0 {name=I3N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 -310 0 0 {name=l21 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 1700 -360 0 1 {name=l22 sig_type=std_logic lab=C1N}
C {devices/lab_pin.sym} 1700 -260 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1790 -310 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 80 240 0 0 {name=GP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 240 0 0 {name=l25 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 100 190 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 290 0 1 {name=l27 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 190 240 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=GP2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 240 0 0 {name=l29 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 420 190 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 290 0 1 {name=l31 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 510 240 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=GN1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 240 0 0 {name=l33 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 740 190 0 1 {name=l34 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 740 290 0 1 {name=l35 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 830 240 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=GN2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l37 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l38 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1150 240 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 80 2390 0 0 {name=AP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 2390 0 0 {name=l89 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 100 2340 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 2440 0 1 {name=l91 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 190 2390 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 2390 0 0 {name=AP2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 2390 0 0 {name=l93 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 420 2340 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 2440 0 1 {name=l95 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 510 2390 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 2390 0 0 {name=AN1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 2390 0 0 {name=l97 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 740 2340 0 1 {name=l98 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 740 2440 0 1 {name=l99 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 830 2390 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2390 0 0 {name=AN2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 2390 0 0 {name=l101 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 1060 2340 0 1 {name=l102 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1060 2440 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1150 2390 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 80 2940 0 0 {name=OP
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 2940 0 0 {name=l105 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 100 2890 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 2990 0 1 {name=l107 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 190 2940 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2940 0 0 {name=ON
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 2940 0 0 {name=l109 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 420 2890 0 1 {name=l110 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 420 2990 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 2940 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 80 3490 0 0 {name=O1P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 3490 0 0 {name=l113 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 100 3440 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 3540 0 1 {name=l115 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 190 3490 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 3490 0 0 {name=O2P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 3490 0 0 {name=l117 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 420 3440 0 1 {name=l118 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 420 3540 0 1 {name=l119 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 510 3490 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 3490 0 0 {name=O3P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 3490 0 0 {name=l121 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 740 3440 0 1 {name=l122 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 740 3540 0 1 {name=l123 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 830 3490 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3490 0 0 {name=O1N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 3490 0 0 {name=l125 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1060 3440 0 1 {name=l126 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 1060 3540 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1150 3490 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3490 0 0 {name=O2N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 3490 0 0 {name=l129 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 1380 3440 0 1 {name=l130 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 1380 3540 0 1 {name=l131 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1470 3490 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3490 0 0 {name=O3N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 3490 0 0 {name=l133 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1700 3440 0 1 {name=l134 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1700 3540 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1790 3490 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3490 0 0 {name=L2P
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1960 3490 0 0 {name=l137 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 2020 3440 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 3540 0 1 {name=l139 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 2110 3490 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2320 3490 0 0 {name=L2N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2280 3490 0 0 {name=l141 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 2340 3440 0 1 {name=l142 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 2340 3540 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 3490 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 240 0 0 {name=OKP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 240 0 1 {name=l225 sig_type=std_logic lab=GB}
N 1320 240 1340 240 {lab=GB}
C {devices/lab_pin.sym} 1380 210 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l227 sig_type=std_logic lab=OK}
C {devices/lab_pin.sym} 1470 240 0 1 {name=l228 sig_type=std_logic lab=VDD}
N 1380 240 1470 240 {lab=VDD}
T {minimum} 1320 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 240 0 0 {name=OKN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 240 0 1 {name=l229 sig_type=std_logic lab=GB}
N 1640 240 1660 240 {lab=GB}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l230 sig_type=std_logic lab=OK}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1790 240 0 1 {name=l232 sig_type=std_logic lab=VSS}
N 1700 240 1790 240 {lab=VSS}
T {minimum} 1640 320 0 0 0.2 0.2 {}
T {Each latch holds its state on its B node through a weak keeper and about 90 fF of gate capacitance,
so a solver step of 5 ns moves a held node by 0.4 V at most and cannot flip it when COUT switches.
Set and reset are strong, never on together, and driven by C1, C1N, OK, ARM, PRIME and BG only.} 0 470 0 0 0.3 0.3 {}
T {ARM LATCH, ARMB pulled low while C1 is low with OK, high at once by OK low; ARM = not ARMB} 0 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 790 0 0 {name=ASN1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 790 0 1 {name=l233 sig_type=std_logic lab=C1N}
N 40 790 60 790 {lab=C1N}
C {devices/lab_pin.sym} 100 760 0 1 {name=l234 sig_type=std_logic lab=ARMB}
C {devices/lab_pin.sym} 100 820 0 1 {name=l235 sig_type=std_logic lab=ASX}
C {devices/lab_pin.sym} 190 790 0 1 {name=l236 sig_type=std_logic lab=VSS}
N 100 790 190 790 {lab=VSS}
T {twice minimum for the series stack} 40 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 790 0 0 {name=ASN2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 790 0 1 {name=l237 sig_type=std_logic lab=OK}
N 360 790 380 790 {lab=OK}
C {devices/lab_pin.sym} 420 760 0 1 {name=l238 sig_type=std_logic lab=ASX}
C {devices/lab_pin.sym} 420 820 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 790 0 1 {name=l240 sig_type=std_logic lab=VSS}
N 420 790 510 790 {lab=VSS}
T {twice minimum for the series stack} 360 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 790 0 0 {name=ARP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 790 0 1 {name=l241 sig_type=std_logic lab=OK}
N 680 790 700 790 {lab=OK}
C {devices/lab_pin.sym} 740 760 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 820 0 1 {name=l243 sig_type=std_logic lab=ARMB}
C {devices/lab_pin.sym} 830 790 0 1 {name=l244 sig_type=std_logic lab=VDD}
N 740 790 830 790 {lab=VDD}
T {OK low clears ARM} 680 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 790 0 0 {name=AKP
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 790 0 1 {name=l245 sig_type=std_logic lab=ARM}
N 1000 790 1020 790 {lab=ARM}
C {devices/lab_pin.sym} 1060 760 0 1 {name=l246 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 820 0 1 {name=l247 sig_type=std_logic lab=ARMB}
C {devices/lab_pin.sym} 1150 790 0 1 {name=l248 sig_type=std_logic lab=VDD}
N 1060 790 1150 790 {lab=VDD}
T {weak keeper, 5 uA at most
(ff, -40 C, 1.98 V)} 1000 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 790 0 0 {name=AKN
W=0.42
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 790 0 1 {name=l249 sig_type=std_logic lab=ARM}
N 1320 790 1340 790 {lab=ARM}
C {devices/lab_pin.sym} 1380 760 0 1 {name=l250 sig_type=std_logic lab=ARMB}
C {devices/lab_pin.sym} 1380 820 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1470 790 0 1 {name=l252 sig_type=std_logic lab=VSS}
N 1380 790 1470 790 {lab=VSS}
T {weak keeper, 7 uA at most
(ff, -40 C, 1.98 V)} 1320 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 790 0 0 {name=AIP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 790 0 1 {name=l253 sig_type=std_logic lab=ARMB}
N 1640 790 1660 790 {lab=ARMB}
C {devices/lab_pin.sym} 1700 760 0 1 {name=l254 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 820 0 1 {name=l255 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1790 790 0 1 {name=l256 sig_type=std_logic lab=VDD}
N 1700 790 1790 790 {lab=VDD}
T {minimum} 1640 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 790 0 0 {name=AIN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1960 790 0 1 {name=l257 sig_type=std_logic lab=ARMB}
N 1960 790 1980 790 {lab=ARMB}
C {devices/lab_pin.sym} 2020 760 0 1 {name=l258 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 2020 820 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2110 790 0 1 {name=l260 sig_type=std_logic lab=VSS}
N 2020 790 2110 790 {lab=VSS}
T {minimum} 1960 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 790 0 0 {name=ACN
W=3
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2280 790 0 1 {name=l261 sig_type=std_logic lab=ARMB}
N 2280 790 2300 790 {lab=ARMB}
C {devices/lab_pin.sym} 2340 760 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 820 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 790 0 1 {name=l264 sig_type=std_logic lab=VSS}
N 2340 790 2430 790 {lab=VSS}
T {with ACP, 90 fF at either rail} 2280 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 1010 0 0 {name=ACP
W=3
L=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 1010 0 1 {name=l265 sig_type=std_logic lab=ARMB}
N 40 1010 60 1010 {lab=ARMB}
C {devices/lab_pin.sym} 100 980 0 1 {name=l266 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1040 0 1 {name=l267 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 190 1010 0 1 {name=l268 sig_type=std_logic lab=VDD}
N 100 1010 190 1010 {lab=VDD}
T {holds ARMB while it is low} 40 1090 0 0 0.2 0.2 {}
T {PRIME LATCH, PRIMEB pulled low while C1 is high with ARM, so only by a whole high phase begun with OK, high while ARM is low; PRIME = not PRIMEB} 0 1140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 1270 0 0 {name=PSN1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 1270 0 1 {name=l269 sig_type=std_logic lab=C1}
N 40 1270 60 1270 {lab=C1}
C {devices/lab_pin.sym} 100 1240 0 1 {name=l270 sig_type=std_logic lab=PRIMEB}
C {devices/lab_pin.sym} 100 1300 0 1 {name=l271 sig_type=std_logic lab=PSX}
C {devices/lab_pin.sym} 190 1270 0 1 {name=l272 sig_type=std_logic lab=VSS}
N 100 1270 190 1270 {lab=VSS}
T {twice minimum for the series stack} 40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1270 0 0 {name=PSN2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 1270 0 1 {name=l273 sig_type=std_logic lab=ARM}
N 360 1270 380 1270 {lab=ARM}
C {devices/lab_pin.sym} 420 1240 0 1 {name=l274 sig_type=std_logic lab=PSX}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 1270 0 1 {name=l276 sig_type=std_logic lab=VSS}
N 420 1270 510 1270 {lab=VSS}
T {twice minimum for the series stack} 360 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1270 0 0 {name=PRP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 1270 0 1 {name=l277 sig_type=std_logic lab=ARM}
N 680 1270 700 1270 {lab=ARM}
C {devices/lab_pin.sym} 740 1240 0 1 {name=l278 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l279 sig_type=std_logic lab=PRIMEB}
C {devices/lab_pin.sym} 830 1270 0 1 {name=l280 sig_type=std_logic lab=VDD}
N 740 1270 830 1270 {lab=VDD}
T {ARM low clears PRIME} 680 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1270 0 0 {name=PKP
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 1270 0 1 {name=l281 sig_type=std_logic lab=PRIME}
N 1000 1270 1020 1270 {lab=PRIME}
C {devices/lab_pin.sym} 1060 1240 0 1 {name=l282 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l283 sig_type=std_logic lab=PRIMEB}
C {devices/lab_pin.sym} 1150 1270 0 1 {name=l284 sig_type=std_logic lab=VDD}
N 1060 1270 1150 1270 {lab=VDD}
T {weak keeper, 5 uA at most
(ff, -40 C, 1.98 V)} 1000 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1270 0 0 {name=PKN
W=0.42
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=l285 sig_type=std_logic lab=PRIME}
N 1320 1270 1340 1270 {lab=PRIME}
C {devices/lab_pin.sym} 1380 1240 0 1 {name=l286 sig_type=std_logic lab=PRIMEB}
C {devices/lab_pin.sym} 1380 1300 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1470 1270 0 1 {name=l288 sig_type=std_logic lab=VSS}
N 1380 1270 1470 1270 {lab=VSS}
T {weak keeper, 7 uA at most
(ff, -40 C, 1.98 V)} 1320 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1270 0 0 {name=PIP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 1270 0 1 {name=l289 sig_type=std_logic lab=PRIMEB}
N 1640 1270 1660 1270 {lab=PRIMEB}
C {devices/lab_pin.sym} 1700 1240 0 1 {name=l290 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 1300 0 1 {name=l291 sig_type=std_logic lab=PRIME}
C {devices/lab_pin.sym} 1790 1270 0 1 {name=l292 sig_type=std_logic lab=VDD}
N 1700 1270 1790 1270 {lab=VDD}
T {minimum} 1640 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1270 0 0 {name=PIN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1960 1270 0 1 {name=l293 sig_type=std_logic lab=PRIMEB}
N 1960 1270 1980 1270 {lab=PRIMEB}
C {devices/lab_pin.sym} 2020 1240 0 1 {name=l294 sig_type=std_logic lab=PRIME}
C {devices/lab_pin.sym} 2020 1300 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2110 1270 0 1 {name=l296 sig_type=std_logic lab=VSS}
N 2020 1270 2110 1270 {lab=VSS}
T {minimum} 1960 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 1270 0 0 {name=PCN
W=3
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2280 1270 0 1 {name=l297 sig_type=std_logic lab=PRIMEB}
N 2280 1270 2300 1270 {lab=PRIMEB}
C {devices/lab_pin.sym} 2340 1240 0 1 {name=l298 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 1300 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 1270 0 1 {name=l300 sig_type=std_logic lab=VSS}
N 2340 1270 2430 1270 {lab=VSS}
T {with PCP, 90 fF at either rail} 2280 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 1490 0 0 {name=PCP
W=3
L=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 1490 0 1 {name=l301 sig_type=std_logic lab=PRIMEB}
N 40 1490 60 1490 {lab=PRIMEB}
C {devices/lab_pin.sym} 100 1460 0 1 {name=l302 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1520 0 1 {name=l303 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 190 1490 0 1 {name=l304 sig_type=std_logic lab=VDD}
N 100 1490 190 1490 {lab=VDD}
T {holds PRIMEB while it is low} 40 1570 0 0 0.2 0.2 {}
T {GATE LATCH, GLB pulled low while C1 is low with PRIME and BG, high while C1 is low without PRIME, or at once by BG low; GL = not GLB} 0 1620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 1750 0 0 {name=GSN1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 1750 0 1 {name=l305 sig_type=std_logic lab=C1N}
N 40 1750 60 1750 {lab=C1N}
C {devices/lab_pin.sym} 100 1720 0 1 {name=l306 sig_type=std_logic lab=GLB}
C {devices/lab_pin.sym} 100 1780 0 1 {name=l307 sig_type=std_logic lab=GSX1}
C {devices/lab_pin.sym} 190 1750 0 1 {name=l308 sig_type=std_logic lab=VSS}
N 100 1750 190 1750 {lab=VSS}
T {C1N, not C1B, so GL opens
only after C1 has fallen} 40 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1750 0 0 {name=GSN2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 1750 0 1 {name=l309 sig_type=std_logic lab=PRIME}
N 360 1750 380 1750 {lab=PRIME}
C {devices/lab_pin.sym} 420 1720 0 1 {name=l310 sig_type=std_logic lab=GSX1}
C {devices/lab_pin.sym} 420 1780 0 1 {name=l311 sig_type=std_logic lab=GSX2}
C {devices/lab_pin.sym} 510 1750 0 1 {name=l312 sig_type=std_logic lab=VSS}
N 420 1750 510 1750 {lab=VSS}
T {twice minimum for the series stack} 360 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1750 0 0 {name=GSN3
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 1750 0 1 {name=l313 sig_type=std_logic lab=BG}
N 680 1750 700 1750 {lab=BG}
C {devices/lab_pin.sym} 740 1720 0 1 {name=l314 sig_type=std_logic lab=GSX2}
C {devices/lab_pin.sym} 740 1780 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 1750 0 1 {name=l316 sig_type=std_logic lab=VSS}
N 740 1750 830 1750 {lab=VSS}
T {BG in the set, so it never
meets the BG clear} 680 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1750 0 0 {name=GRP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 1750 0 1 {name=l317 sig_type=std_logic lab=C1}
N 1000 1750 1020 1750 {lab=C1}
C {devices/lab_pin.sym} 1060 1720 0 1 {name=l318 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1780 0 1 {name=l319 sig_type=std_logic lab=GRX}
C {devices/lab_pin.sym} 1150 1750 0 1 {name=l320 sig_type=std_logic lab=VDD}
N 1060 1750 1150 1750 {lab=VDD}
T {reset only while C1 is low,
so EN low never cuts a CLK pulse} 1000 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1750 0 0 {name=GRP2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 1750 0 1 {name=l321 sig_type=std_logic lab=PRIME}
N 1320 1750 1340 1750 {lab=PRIME}
C {devices/lab_pin.sym} 1380 1720 0 1 {name=l322 sig_type=std_logic lab=GRX}
C {devices/lab_pin.sym} 1380 1780 0 1 {name=l323 sig_type=std_logic lab=GLB}
C {devices/lab_pin.sym} 1470 1750 0 1 {name=l324 sig_type=std_logic lab=VDD}
N 1380 1750 1470 1750 {lab=VDD}
T {twice minimum for the series pair} 1320 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1750 0 0 {name=GBP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 1750 0 1 {name=l325 sig_type=std_logic lab=BG}
N 1640 1750 1660 1750 {lab=BG}
C {devices/lab_pin.sym} 1700 1720 0 1 {name=l326 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 1780 0 1 {name=l327 sig_type=std_logic lab=GLB}
C {devices/lab_pin.sym} 1790 1750 0 1 {name=l328 sig_type=std_logic lab=VDD}
N 1700 1750 1790 1750 {lab=VDD}
T {BG low clears GL in either phase} 1640 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1750 0 0 {name=GKP
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1960 1750 0 1 {name=l329 sig_type=std_logic lab=GL}
N 1960 1750 1980 1750 {lab=GL}
C {devices/lab_pin.sym} 2020 1720 0 1 {name=l330 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1780 0 1 {name=l331 sig_type=std_logic lab=GLB}
C {devices/lab_pin.sym} 2110 1750 0 1 {name=l332 sig_type=std_logic lab=VDD}
N 2020 1750 2110 1750 {lab=VDD}
T {weak keeper, 5 uA at most
(ff, -40 C, 1.98 V)} 1960 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 1750 0 0 {name=GKN
W=0.42
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2280 1750 0 1 {name=l333 sig_type=std_logic lab=GL}
N 2280 1750 2300 1750 {lab=GL}
C {devices/lab_pin.sym} 2340 1720 0 1 {name=l334 sig_type=std_logic lab=GLB}
C {devices/lab_pin.sym} 2340 1780 0 1 {name=l335 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 1750 0 1 {name=l336 sig_type=std_logic lab=VSS}
N 2340 1750 2430 1750 {lab=VSS}
T {weak keeper, 7 uA at most
(ff, -40 C, 1.98 V)} 2280 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 1970 0 0 {name=GIP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 1970 0 1 {name=l337 sig_type=std_logic lab=GLB}
N 40 1970 60 1970 {lab=GLB}
C {devices/lab_pin.sym} 100 1940 0 1 {name=l338 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 2000 0 1 {name=l339 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 190 1970 0 1 {name=l340 sig_type=std_logic lab=VDD}
N 100 1970 190 1970 {lab=VDD}
T {minimum} 40 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1970 0 0 {name=GIN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 1970 0 1 {name=l341 sig_type=std_logic lab=GLB}
N 360 1970 380 1970 {lab=GLB}
C {devices/lab_pin.sym} 420 1940 0 1 {name=l342 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l343 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 1970 0 1 {name=l344 sig_type=std_logic lab=VSS}
N 420 1970 510 1970 {lab=VSS}
T {minimum} 360 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1970 0 0 {name=GCN
W=3
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 1970 0 1 {name=l345 sig_type=std_logic lab=GLB}
N 680 1970 700 1970 {lab=GLB}
C {devices/lab_pin.sym} 740 1940 0 1 {name=l346 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 2000 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 1970 0 1 {name=l348 sig_type=std_logic lab=VSS}
N 740 1970 830 1970 {lab=VSS}
T {with GCP, 90 fF at either rail} 680 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1970 0 0 {name=GCP
W=3
L=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 1970 0 1 {name=l349 sig_type=std_logic lab=GLB}
N 1000 1970 1020 1970 {lab=GLB}
C {devices/lab_pin.sym} 1060 1940 0 1 {name=l350 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 2000 0 1 {name=l351 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1150 1970 0 1 {name=l352 sig_type=std_logic lab=VDD}
N 1060 1970 1150 1970 {lab=VDD}
T {holds GLB while it is low} 1000 2050 0 0 0.2 0.2 {}
