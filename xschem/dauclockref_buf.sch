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
T {GATE INPUT, GB = NAND(BG, ENL)} 0 110 0 0 0.4 0.4 {}
T {minimum} 40 320 0 0 0.2 0.2 {}
T {minimum} 360 320 0 0 0.2 0.2 {}
T {twice minimum for the series pair} 680 320 0 0 0.2 0.2 {}
T {twice minimum for the series pair} 1000 320 0 0 0.2 0.2 {}
T {CLK GATE, CLKB = NAND(C1, GL)} 0 1660 0 0 0.4 0.4 {}
T {minimum} 40 1870 0 0 0.2 0.2 {}
T {minimum} 360 1870 0 0 0.2 0.2 {}
T {twice minimum for the series pair} 680 1870 0 0 0.2 0.2 {}
T {twice minimum for the series pair} 1000 1870 0 0 0.2 0.2 {}
T {OUTPUT DRIVER, for a clkbuf_4 input and 50 fF of wire} 0 2210 0 0 0.4 0.4 {}
T {10 ns edges into 60 fF} 40 2420 0 0 0.2 0.2 {}
T {10 ns edges into 60 fF} 360 2420 0 0 0.2 0.2 {}
T {EN HOLD, ENL = EN + ENL.CLK, so EN low takes effect only once CLK is low} 0 2760 0 0 0.4 0.4 {}
T {minimum} 40 2970 0 0 0.2 0.2 {}
T {minimum} 360 2970 0 0 0.2 0.2 {}
T {minimum} 680 2970 0 0 0.2 0.2 {}
T {minimum} 1000 2970 0 0 0.2 0.2 {}
T {minimum} 1320 2970 0 0 0.2 0.2 {}
T {minimum} 1640 2970 0 0 0.2 0.2 {}
T {strong, so a CLK edge cannot pull ENL to mid-rail} 1960 2970 0 0 0.2 0.2 {}
T {strong, so a CLK edge cannot pull ENL to mid-rail} 2280 2970 0 0 0.2 0.2 {}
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
N 40 1790 60 1790 {lab=C1}
N 100 1740 100 1760 {lab=VDD}
N 100 1820 100 1840 {lab=CLKB}
N 100 1790 190 1790 {lab=VDD}
N 360 1790 380 1790 {lab=GL}
N 420 1740 420 1760 {lab=VDD}
N 420 1820 420 1840 {lab=CLKB}
N 420 1790 510 1790 {lab=VDD}
N 680 1790 700 1790 {lab=C1}
N 740 1740 740 1760 {lab=CLKB}
N 740 1820 740 1840 {lab=AN}
N 740 1790 830 1790 {lab=VSS}
N 1000 1790 1020 1790 {lab=GL}
N 1060 1740 1060 1760 {lab=AN}
N 1060 1820 1060 1840 {lab=VSS}
N 1060 1790 1150 1790 {lab=VSS}
N 40 2340 60 2340 {lab=CLKB}
N 100 2290 100 2310 {lab=VDD}
N 100 2370 100 2390 {lab=CLK}
N 100 2340 190 2340 {lab=VDD}
N 360 2340 380 2340 {lab=CLKB}
N 420 2290 420 2310 {lab=CLK}
N 420 2370 420 2390 {lab=VSS}
N 420 2340 510 2340 {lab=VSS}
N 40 2890 60 2890 {lab=EN}
N 100 2840 100 2860 {lab=VDD}
N 100 2920 100 2940 {lab=O1}
N 100 2890 190 2890 {lab=VDD}
N 360 2890 380 2890 {lab=ENL}
N 420 2840 420 2860 {lab=O1}
N 420 2920 420 2940 {lab=ENLB}
N 420 2890 510 2890 {lab=VDD}
N 680 2890 700 2890 {lab=CLK}
N 740 2840 740 2860 {lab=O1}
N 740 2920 740 2940 {lab=ENLB}
N 740 2890 830 2890 {lab=VDD}
N 1000 2890 1020 2890 {lab=EN}
N 1060 2840 1060 2860 {lab=ENLB}
N 1060 2920 1060 2940 {lab=VSS}
N 1060 2890 1150 2890 {lab=VSS}
N 1320 2890 1340 2890 {lab=ENL}
N 1380 2840 1380 2860 {lab=ENLB}
N 1380 2920 1380 2940 {lab=O2}
N 1380 2890 1470 2890 {lab=VSS}
N 1640 2890 1660 2890 {lab=CLK}
N 1700 2840 1700 2860 {lab=O2}
N 1700 2920 1700 2940 {lab=VSS}
N 1700 2890 1790 2890 {lab=VSS}
N 1960 2890 1980 2890 {lab=ENLB}
N 2020 2840 2020 2860 {lab=VDD}
N 2020 2920 2020 2940 {lab=ENL}
N 2020 2890 2110 2890 {lab=VDD}
N 2280 2890 2300 2890 {lab=ENLB}
N 2340 2840 2340 2860 {lab=ENL}
N 2340 2920 2340 2940 {lab=VSS}
N 2340 2890 2430 2890 {lab=VSS}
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
C {sky130_fd_pr/pfet_01v8.sym} 80 1790 0 0 {name=AP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 1790 0 0 {name=l89 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 100 1740 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1840 0 1 {name=l91 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 190 1790 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1790 0 0 {name=AP2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 1790 0 0 {name=l93 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 420 1740 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1840 0 1 {name=l95 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 510 1790 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1790 0 0 {name=AN1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 1790 0 0 {name=l97 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 740 1740 0 1 {name=l98 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 740 1840 0 1 {name=l99 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 830 1790 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1790 0 0 {name=AN2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 1790 0 0 {name=l101 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 1060 1740 0 1 {name=l102 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1060 1840 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1150 1790 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 80 2340 0 0 {name=OP
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 2340 0 0 {name=l105 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 100 2290 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 2390 0 1 {name=l107 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 190 2340 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2340 0 0 {name=ON
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 2340 0 0 {name=l109 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 420 2290 0 1 {name=l110 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 420 2390 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 2340 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 80 2890 0 0 {name=O1P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 2890 0 0 {name=l113 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 100 2840 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 2940 0 1 {name=l115 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 190 2890 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 2890 0 0 {name=O2P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 2890 0 0 {name=l117 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 420 2840 0 1 {name=l118 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 420 2940 0 1 {name=l119 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 510 2890 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 2890 0 0 {name=O3P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 2890 0 0 {name=l121 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 740 2840 0 1 {name=l122 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 740 2940 0 1 {name=l123 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 830 2890 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2890 0 0 {name=O1N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 2890 0 0 {name=l125 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1060 2840 0 1 {name=l126 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 1060 2940 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1150 2890 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2890 0 0 {name=O2N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 2890 0 0 {name=l129 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 1380 2840 0 1 {name=l130 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 1380 2940 0 1 {name=l131 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1470 2890 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2890 0 0 {name=O3N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 2890 0 0 {name=l133 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1700 2840 0 1 {name=l134 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1700 2940 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1790 2890 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2890 0 0 {name=L2P
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1960 2890 0 0 {name=l137 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 2020 2840 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 2940 0 1 {name=l139 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 2110 2890 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2320 2890 0 0 {name=L2N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2280 2890 0 0 {name=l141 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 2340 2840 0 1 {name=l142 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 2340 2940 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 2890 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {GATE LATCH, GL set while C1 is low and BG.ENL, reset while C1 is low and not, or at once by BG low; static gates only, so no node floats at a clock edge} 0 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 790 0 0 {name=OKP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 790 0 1 {name=l145 sig_type=std_logic lab=GB}
N 40 790 60 790 {lab=GB}
C {devices/lab_pin.sym} 100 760 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 820 0 1 {name=l147 sig_type=std_logic lab=OK}
C {devices/lab_pin.sym} 190 790 0 1 {name=l148 sig_type=std_logic lab=VDD}
N 100 790 190 790 {lab=VDD}
T {minimum} 40 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 790 0 0 {name=OKN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 790 0 1 {name=l149 sig_type=std_logic lab=GB}
N 360 790 380 790 {lab=GB}
C {devices/lab_pin.sym} 420 760 0 1 {name=l150 sig_type=std_logic lab=OK}
C {devices/lab_pin.sym} 420 820 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 790 0 1 {name=l152 sig_type=std_logic lab=VSS}
N 420 790 510 790 {lab=VSS}
T {minimum} 360 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 790 0 0 {name=SP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 790 0 1 {name=l153 sig_type=std_logic lab=C1N}
N 680 790 700 790 {lab=C1N}
C {devices/lab_pin.sym} 740 760 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 820 0 1 {name=l155 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 830 790 0 1 {name=l156 sig_type=std_logic lab=VDD}
N 740 790 830 790 {lab=VDD}
T {C1N, not C1B, so GL opens} 680 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 790 0 0 {name=SP2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 790 0 1 {name=l157 sig_type=std_logic lab=OK}
N 1000 790 1020 790 {lab=OK}
C {devices/lab_pin.sym} 1060 760 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 820 0 1 {name=l159 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1150 790 0 1 {name=l160 sig_type=std_logic lab=VDD}
N 1060 790 1150 790 {lab=VDD}
T {only after C1 has fallen} 1000 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 790 0 0 {name=SN1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 790 0 1 {name=l161 sig_type=std_logic lab=C1N}
N 1320 790 1340 790 {lab=C1N}
C {devices/lab_pin.sym} 1380 760 0 1 {name=l162 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1380 820 0 1 {name=l163 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} 1470 790 0 1 {name=l164 sig_type=std_logic lab=VSS}
N 1380 790 1470 790 {lab=VSS}
T {twice minimum for the series pair} 1320 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 790 0 0 {name=SN2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 790 0 1 {name=l165 sig_type=std_logic lab=OK}
N 1640 790 1660 790 {lab=OK}
C {devices/lab_pin.sym} 1700 760 0 1 {name=l166 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} 1700 820 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1790 790 0 1 {name=l168 sig_type=std_logic lab=VSS}
N 1700 790 1790 790 {lab=VSS}
T {twice minimum for the series pair} 1640 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 790 0 0 {name=RP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1960 790 0 1 {name=l169 sig_type=std_logic lab=C1N}
N 1960 790 1980 790 {lab=C1N}
C {devices/lab_pin.sym} 2020 760 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 820 0 1 {name=l171 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 2110 790 0 1 {name=l172 sig_type=std_logic lab=VDD}
N 2020 790 2110 790 {lab=VDD}
T {minimum} 1960 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 1010 0 0 {name=RP2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 1010 0 1 {name=l173 sig_type=std_logic lab=GB}
N 40 1010 60 1010 {lab=GB}
C {devices/lab_pin.sym} 100 980 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1040 0 1 {name=l175 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 190 1010 0 1 {name=l176 sig_type=std_logic lab=VDD}
N 100 1010 190 1010 {lab=VDD}
T {minimum} 40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1010 0 0 {name=RN1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 1010 0 1 {name=l177 sig_type=std_logic lab=C1N}
N 360 1010 380 1010 {lab=C1N}
C {devices/lab_pin.sym} 420 980 0 1 {name=l178 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 420 1040 0 1 {name=l179 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 510 1010 0 1 {name=l180 sig_type=std_logic lab=VSS}
N 420 1010 510 1010 {lab=VSS}
T {twice minimum for the series pair} 360 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1010 0 0 {name=RN2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 1010 0 1 {name=l181 sig_type=std_logic lab=GB}
N 680 1010 700 1010 {lab=GB}
C {devices/lab_pin.sym} 740 980 0 1 {name=l182 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 1010 0 1 {name=l184 sig_type=std_logic lab=VSS}
N 740 1010 830 1010 {lab=VSS}
T {twice minimum for the series pair} 680 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1010 0 0 {name=LP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l185 sig_type=std_logic lab=SETB}
N 1000 1010 1020 1010 {lab=SETB}
C {devices/lab_pin.sym} 1060 980 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=l187 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 1150 1010 0 1 {name=l188 sig_type=std_logic lab=VDD}
N 1060 1010 1150 1010 {lab=VDD}
T {minimum} 1000 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1010 0 0 {name=LP2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 1010 0 1 {name=l189 sig_type=std_logic lab=GLB}
N 1320 1010 1340 1010 {lab=GLB}
C {devices/lab_pin.sym} 1380 980 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 1040 0 1 {name=l191 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 1470 1010 0 1 {name=l192 sig_type=std_logic lab=VDD}
N 1380 1010 1470 1010 {lab=VDD}
T {minimum} 1320 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1010 0 0 {name=LN1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 1010 0 1 {name=l193 sig_type=std_logic lab=SETB}
N 1640 1010 1660 1010 {lab=SETB}
C {devices/lab_pin.sym} 1700 980 0 1 {name=l194 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 1700 1040 0 1 {name=l195 sig_type=std_logic lab=LX}
C {devices/lab_pin.sym} 1790 1010 0 1 {name=l196 sig_type=std_logic lab=VSS}
N 1700 1010 1790 1010 {lab=VSS}
T {twice minimum for the series pair} 1640 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1010 0 0 {name=LN2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1960 1010 0 1 {name=l197 sig_type=std_logic lab=GLB}
N 1960 1010 1980 1010 {lab=GLB}
C {devices/lab_pin.sym} 2020 980 0 1 {name=l198 sig_type=std_logic lab=LX}
C {devices/lab_pin.sym} 2020 1040 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2110 1010 0 1 {name=l200 sig_type=std_logic lab=VSS}
N 2020 1010 2110 1010 {lab=VSS}
T {twice minimum for the series pair} 1960 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 1240 0 0 {name=BP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 1240 0 1 {name=l201 sig_type=std_logic lab=RSTB}
N 40 1240 60 1240 {lab=RSTB}
C {devices/lab_pin.sym} 100 1210 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1270 0 1 {name=l203 sig_type=std_logic lab=GLB}
C {devices/lab_pin.sym} 190 1240 0 1 {name=l204 sig_type=std_logic lab=VDD}
N 100 1240 190 1240 {lab=VDD}
T {minimum} 40 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1240 0 0 {name=BP2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 1240 0 1 {name=l205 sig_type=std_logic lab=GL}
N 360 1240 380 1240 {lab=GL}
C {devices/lab_pin.sym} 420 1210 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l207 sig_type=std_logic lab=GLB}
C {devices/lab_pin.sym} 510 1240 0 1 {name=l208 sig_type=std_logic lab=VDD}
N 420 1240 510 1240 {lab=VDD}
T {minimum} 360 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1240 0 0 {name=BP3
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 1240 0 1 {name=l209 sig_type=std_logic lab=BG}
N 680 1240 700 1240 {lab=BG}
C {devices/lab_pin.sym} 740 1210 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l211 sig_type=std_logic lab=GLB}
C {devices/lab_pin.sym} 830 1240 0 1 {name=l212 sig_type=std_logic lab=VDD}
N 740 1240 830 1240 {lab=VDD}
T {BG low clears GL in either phase} 680 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1240 0 0 {name=BN1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 1240 0 1 {name=l213 sig_type=std_logic lab=RSTB}
N 1000 1240 1020 1240 {lab=RSTB}
C {devices/lab_pin.sym} 1060 1210 0 1 {name=l214 sig_type=std_logic lab=GLB}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l215 sig_type=std_logic lab=BX1}
C {devices/lab_pin.sym} 1150 1240 0 1 {name=l216 sig_type=std_logic lab=VSS}
N 1060 1240 1150 1240 {lab=VSS}
T {twice minimum for the series stack} 1000 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1240 0 0 {name=BN2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 1240 0 1 {name=l217 sig_type=std_logic lab=GL}
N 1320 1240 1340 1240 {lab=GL}
C {devices/lab_pin.sym} 1380 1210 0 1 {name=l218 sig_type=std_logic lab=BX1}
C {devices/lab_pin.sym} 1380 1270 0 1 {name=l219 sig_type=std_logic lab=BX2}
C {devices/lab_pin.sym} 1470 1240 0 1 {name=l220 sig_type=std_logic lab=VSS}
N 1380 1240 1470 1240 {lab=VSS}
T {twice minimum for the series stack} 1320 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1240 0 0 {name=BN3
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 1240 0 1 {name=l221 sig_type=std_logic lab=BG}
N 1640 1240 1660 1240 {lab=BG}
C {devices/lab_pin.sym} 1700 1210 0 1 {name=l222 sig_type=std_logic lab=BX2}
C {devices/lab_pin.sym} 1700 1270 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1790 1240 0 1 {name=l224 sig_type=std_logic lab=VSS}
N 1700 1240 1790 1240 {lab=VSS}
T {twice minimum for the series stack} 1640 1320 0 0 0.2 0.2 {}
