v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {squaring inverters} 0 -440 0 0 0.4 0.4 {}
T {CLK gate: NAND3(C1, ENL, BG), so CLK stays low until the bias is good} 0 -90 0 0 0.4 0.4 {}
T {output driver for a clkbuf_4 input and 50 fF of wire} 2040 -440 0 0 0.4 0.4 {}
T {EN hold, ENL = EN | (ENL & CLK): EN low takes effect only once CLK is low} 2040 -90 0 0 0.4 0.4 {}
T {ENL driver, strong so that the CLK edge cannot pull ENL to mid-rail} 2040 260 0 0 0.4 0.4 {}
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
N 40 40 60 40 {lab=C1}
N 100 -10 100 10 {lab=VDD}
N 100 70 100 90 {lab=CLKB}
N 100 40 190 40 {lab=VDD}
N 360 40 380 40 {lab=ENL}
N 420 -10 420 10 {lab=VDD}
N 420 70 420 90 {lab=CLKB}
N 420 40 510 40 {lab=VDD}
N 680 40 700 40 {lab=BG}
N 740 -10 740 10 {lab=VDD}
N 740 70 740 90 {lab=CLKB}
N 740 40 830 40 {lab=VDD}
N 1000 40 1020 40 {lab=C1}
N 1060 -10 1060 10 {lab=CLKB}
N 1060 70 1060 90 {lab=N3A}
N 1060 40 1150 40 {lab=VSS}
N 1320 40 1340 40 {lab=ENL}
N 1380 -10 1380 10 {lab=N3A}
N 1380 70 1380 90 {lab=N3B}
N 1380 40 1470 40 {lab=VSS}
N 1640 40 1660 40 {lab=BG}
N 1700 -10 1700 10 {lab=N3B}
N 1700 70 1700 90 {lab=VSS}
N 1700 40 1790 40 {lab=VSS}
N 2080 -310 2100 -310 {lab=CLKB}
N 2140 -360 2140 -340 {lab=VDD}
N 2140 -280 2140 -260 {lab=CLK}
N 2140 -310 2230 -310 {lab=VDD}
N 2400 -310 2420 -310 {lab=CLKB}
N 2460 -360 2460 -340 {lab=CLK}
N 2460 -280 2460 -260 {lab=VSS}
N 2460 -310 2550 -310 {lab=VSS}
N 2080 40 2100 40 {lab=EN}
N 2140 -10 2140 10 {lab=VDD}
N 2140 70 2140 90 {lab=O1}
N 2140 40 2230 40 {lab=VDD}
N 2400 40 2420 40 {lab=ENL}
N 2460 -10 2460 10 {lab=O1}
N 2460 70 2460 90 {lab=ENLB}
N 2460 40 2550 40 {lab=VDD}
N 2720 40 2740 40 {lab=CLK}
N 2780 -10 2780 10 {lab=O1}
N 2780 70 2780 90 {lab=ENLB}
N 2780 40 2870 40 {lab=VDD}
N 3040 40 3060 40 {lab=EN}
N 3100 -10 3100 10 {lab=ENLB}
N 3100 70 3100 90 {lab=VSS}
N 3100 40 3190 40 {lab=VSS}
N 3360 40 3380 40 {lab=ENL}
N 3420 -10 3420 10 {lab=ENLB}
N 3420 70 3420 90 {lab=O2}
N 3420 40 3510 40 {lab=VSS}
N 3680 40 3700 40 {lab=CLK}
N 3740 -10 3740 10 {lab=O2}
N 3740 70 3740 90 {lab=VSS}
N 3740 40 3830 40 {lab=VSS}
N 2080 390 2100 390 {lab=ENLB}
N 2140 340 2140 360 {lab=VDD}
N 2140 420 2140 440 {lab=ENL}
N 2140 390 2230 390 {lab=VDD}
N 2400 390 2420 390 {lab=ENLB}
N 2460 340 2460 360 {lab=ENL}
N 2460 420 2460 440 {lab=VSS}
N 2460 390 2550 390 {lab=VSS}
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
C {sky130_fd_pr/pfet_01v8.sym} 80 40 0 0 {name=N3P1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 40 0 0 {name=l17 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 100 -10 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 90 0 1 {name=l19 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 190 40 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 40 0 0 {name=N3P2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 40 0 0 {name=l21 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 90 0 1 {name=l23 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 510 40 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 40 0 0 {name=N3P3
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 40 0 0 {name=l25 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 740 -10 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 90 0 1 {name=l27 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 830 40 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 40 0 0 {name=N3N1
W=1.26
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l29 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l30 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l31 sig_type=std_logic lab=N3A}
C {devices/lab_pin.sym} 1150 40 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 40 0 0 {name=N3N2
W=1.26
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 40 0 0 {name=l33 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 1380 -10 0 1 {name=l34 sig_type=std_logic lab=N3A}
C {devices/lab_pin.sym} 1380 90 0 1 {name=l35 sig_type=std_logic lab=N3B}
C {devices/lab_pin.sym} 1470 40 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 40 0 0 {name=N3N3
W=1.26
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 40 0 0 {name=l37 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 1700 -10 0 1 {name=l38 sig_type=std_logic lab=N3B}
C {devices/lab_pin.sym} 1700 90 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1790 40 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -310 0 0 {name=OP
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2080 -310 0 0 {name=l41 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2140 -360 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 -260 0 1 {name=l43 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2230 -310 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -310 0 0 {name=ON
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2400 -310 0 0 {name=l45 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2460 -360 0 1 {name=l46 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2460 -260 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2550 -310 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 40 0 0 {name=O1P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2080 40 0 0 {name=l49 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2140 -10 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 90 0 1 {name=l51 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 2230 40 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2440 40 0 0 {name=O2P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2400 40 0 0 {name=l53 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 2460 -10 0 1 {name=l54 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 2460 90 0 1 {name=l55 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 2550 40 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2760 40 0 0 {name=O3P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 40 0 0 {name=l57 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2780 -10 0 1 {name=l58 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 2780 90 0 1 {name=l59 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 2870 40 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3080 40 0 0 {name=O1N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3040 40 0 0 {name=l61 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3100 -10 0 1 {name=l62 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 3100 90 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3190 40 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 40 0 0 {name=O2N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3360 40 0 0 {name=l65 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 3420 -10 0 1 {name=l66 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 3420 90 0 1 {name=l67 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 3510 40 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3720 40 0 0 {name=O3N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3680 40 0 0 {name=l69 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 3740 -10 0 1 {name=l70 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 3740 90 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3830 40 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 390 0 0 {name=L2P
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2080 390 0 0 {name=l73 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 2140 340 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 440 0 1 {name=l75 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 2230 390 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 390 0 0 {name=L2N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2400 390 0 0 {name=l77 sig_type=std_logic lab=ENLB}
C {devices/lab_pin.sym} 2460 340 0 1 {name=l78 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 2460 440 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2550 390 0 1 {name=l80 sig_type=std_logic lab=VSS}
