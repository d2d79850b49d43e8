v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable inverter} 0 -440 0 0 0.4 0.4 {}
T {1:1 PMOS mirror, long L for matching (160 um2 each)} 0 -90 0 0 0.4 0.4 {}
T {unit NMOS diode, W/L=10 keeps weak inversion at I_B} 0 260 0 0 0.4 0.4 {}
T {K=32 side: 32 units as one instance with m = mult = 32. It draws one mismatch offset for the whole device,
with the kit's sigma divided by sqrt(32), which is the spread of 32 separate units in parallel, and it simulates faster} 760 -440 0 0 0.4 0.4 {}
T {Rm: 10 units of plain poly, each the value of one R_sw unit at 27 C; I_B = n*VT*ln(32)/Rm. f rises with Rm (+0.28 per unit of ln Rm) and falls with R_sw (-1), so Rm takes the higher tc1 of plain poly (0.89e-3 against 0.51e-3 for R_sw's high-resistance poly). N-diffusion (1.42e-3) would cancel more, but its junction diodes stop the simulator when the bias shuts down} 760 -90 0 0 0.4 0.4 {}
T {start-up: weak pull-up on ST against a mirror sink, so the kick lasts until I_B flows
Four L=20 PMOS in series give about 0.1 uA; W=0.6 avoids the ss model bin with negative Pclm.} 760 260 0 0 0.4 0.4 {}
T {hold capacitor: ST follows a supply ramp, so the kick starts with VDD} 2800 -440 0 0 0.4 0.4 {}
T {shutdown while EN is low; ST is held high, so the kick is armed and the hold capacitor empty} 2800 -90 0 0 0.4 0.4 {}
T {bias good: NOR(ST, ENB)} 2800 260 0 0 0.4 0.4 {}
T {wire load estimate, NB runs to every sink of the macro} 2800 610 0 0 0.4 0.4 {}
N 40 -310 60 -310 {lab=EN}
N 100 -360 100 -340 {lab=VDD}
N 100 -280 100 -260 {lab=ENB}
N 100 -310 190 -310 {lab=VDD}
N 360 -310 380 -310 {lab=EN}
N 420 -360 420 -340 {lab=ENB}
N 420 -280 420 -260 {lab=VSS}
N 420 -310 510 -310 {lab=VSS}
N 40 40 60 40 {lab=PB}
N 100 -10 100 10 {lab=VDD}
N 100 70 100 90 {lab=NB}
N 100 40 190 40 {lab=VDD}
N 360 40 380 40 {lab=PB}
N 420 -10 420 10 {lab=VDD}
N 420 70 420 90 {lab=PB}
N 420 40 510 40 {lab=VDD}
N 40 390 60 390 {lab=NB}
N 100 340 100 360 {lab=NB}
N 100 420 100 440 {lab=VSS}
N 100 390 190 390 {lab=VSS}
N 800 -310 820 -310 {lab=NB}
N 860 -360 860 -340 {lab=KD}
N 860 -280 860 -260 {lab=NR}
N 860 -310 950 -310 {lab=VSS}
N 840 -10 840 10 {lab=RM[1..9],VSS}
N 840 70 840 90 {lab=NR,RM[1..9]}
N 800 420 820 420 {lab=ENB}
N 860 370 860 390 {lab=VDD}
N 860 450 860 470 {lab=PU1}
N 860 420 950 420 {lab=VDD}
N 1120 420 1140 420 {lab=ENB}
N 1180 370 1180 390 {lab=PU1}
N 1180 450 1180 470 {lab=PU2}
N 1180 420 1270 420 {lab=VDD}
N 1440 420 1460 420 {lab=ENB}
N 1500 370 1500 390 {lab=PU2}
N 1500 450 1500 470 {lab=PU3}
N 1500 420 1590 420 {lab=VDD}
N 1760 420 1780 420 {lab=ENB}
N 1820 370 1820 390 {lab=PU3}
N 1820 450 1820 470 {lab=ST}
N 1820 420 1910 420 {lab=VDD}
N 2080 420 2100 420 {lab=NB}
N 2140 370 2140 390 {lab=ST}
N 2140 450 2140 470 {lab=VSS}
N 2140 420 2230 420 {lab=VSS}
N 2400 420 2420 420 {lab=ST}
N 2460 370 2460 390 {lab=PB}
N 2460 450 2460 470 {lab=KS}
N 2460 420 2550 420 {lab=VSS}
N 2400 600 2420 600 {lab=EN}
N 2460 550 2460 570 {lab=KS}
N 2460 630 2460 650 {lab=VSS}
N 2460 600 2550 600 {lab=VSS}
N 2880 -360 2880 -340 {lab=VDD}
N 2880 -280 2880 -260 {lab=ST}
N 2840 40 2860 40 {lab=EN}
N 2900 -10 2900 10 {lab=VDD}
N 2900 70 2900 90 {lab=PB}
N 2900 40 2990 40 {lab=VDD}
N 3160 40 3180 40 {lab=ENB}
N 3220 -10 3220 10 {lab=NB}
N 3220 70 3220 90 {lab=VSS}
N 3220 40 3310 40 {lab=VSS}
N 3480 40 3500 40 {lab=EN}
N 3540 -10 3540 10 {lab=VDD}
N 3540 70 3540 90 {lab=ST}
N 3540 40 3630 40 {lab=VDD}
N 2840 390 2860 390 {lab=ST}
N 2900 340 2900 360 {lab=VDD}
N 2900 420 2900 440 {lab=G1}
N 2900 390 2990 390 {lab=VDD}
N 3160 390 3180 390 {lab=ENB}
N 3220 340 3220 360 {lab=G1}
N 3220 420 3220 440 {lab=BG}
N 3220 390 3310 390 {lab=VDD}
N 3480 390 3500 390 {lab=ST}
N 3540 340 3540 360 {lab=BG}
N 3540 420 3540 440 {lab=VSS}
N 3540 390 3630 390 {lab=VSS}
N 3800 390 3820 390 {lab=ENB}
N 3860 340 3860 360 {lab=BG}
N 3860 420 3860 440 {lab=VSS}
N 3860 390 3950 390 {lab=VSS}
N 2880 690 2880 710 {lab=NB}
N 2880 770 2880 790 {lab=VSS}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -200 -280 0 0 {name=p4 lab=NB}
C {devices/opin.sym} -200 -240 0 0 {name=p5 lab=BG}
C {sky130_fd_pr/pfet_01v8.sym} 80 -310 0 0 {name=PI
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 -310 0 0 {name=l1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 100 -360 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 190 -310 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -310 0 0 {name=NI
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 -310 0 0 {name=l5 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l6 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 -310 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 80 40 0 0 {name=P1
W=8
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 40 0 0 {name=l9 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 100 -10 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 90 0 1 {name=l11 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 190 40 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 40 0 0 {name=P2
W=8
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 40 0 0 {name=l13 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 90 0 1 {name=l15 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 510 40 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 80 390 0 0 {name=N1
W=30
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 390 0 0 {name=l17 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 100 340 0 1 {name=l18 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 100 440 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 190 390 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 -310 0 0 {name=K
W=30
L=3
nf=1
mult=32
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 -310 0 0 {name=l21 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 860 -360 0 1 {name=l22 sig_type=std_logic lab=KD}
C {devices/lab_pin.sym} 860 -260 0 1 {name=l23 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 950 -310 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 840 40 0 0 {name=RM[1..10]
W=0.4
L=155.3
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -10 0 1 {name=l25 sig_type=std_logic lab=RM[1..9],VSS}
C {devices/lab_pin.sym} 840 90 0 1 {name=l26 sig_type=std_logic lab=NR,RM[1..9]}
C {sky130_fd_pr/pfet_01v8.sym} 840 420 0 0 {name=PU1
W=0.6
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 420 0 0 {name=l28 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 860 370 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 470 0 1 {name=l30 sig_type=std_logic lab=PU1}
C {devices/lab_pin.sym} 950 420 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1160 420 0 0 {name=PU2
W=0.6
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l32 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1180 370 0 1 {name=l33 sig_type=std_logic lab=PU1}
C {devices/lab_pin.sym} 1180 470 0 1 {name=l34 sig_type=std_logic lab=PU2}
C {devices/lab_pin.sym} 1270 420 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 420 0 0 {name=PU3
W=0.6
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1440 420 0 0 {name=l36 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l37 sig_type=std_logic lab=PU2}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l38 sig_type=std_logic lab=PU3}
C {devices/lab_pin.sym} 1590 420 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 420 0 0 {name=PU4
W=0.6
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1760 420 0 0 {name=l40 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l41 sig_type=std_logic lab=PU3}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l42 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1910 420 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2120 420 0 0 {name=NS
W=30
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2080 420 0 0 {name=l44 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2140 370 0 1 {name=l45 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 2140 470 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2230 420 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 420 0 0 {name=KICK
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2400 420 0 0 {name=l48 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 2460 370 0 1 {name=l49 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2460 470 0 1 {name=l50 sig_type=std_logic lab=KS}
C {devices/lab_pin.sym} 2550 420 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 600 0 0 {name=KEN
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2400 600 0 0 {name=l84 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2460 550 0 1 {name=l85 sig_type=std_logic lab=KS}
C {devices/lab_pin.sym} 2460 650 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2550 600 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 -310 0 0 {name=CH model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -360 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2880 -260 0 1 {name=l53 sig_type=std_logic lab=ST}
C {sky130_fd_pr/pfet_01v8.sym} 2880 40 0 0 {name=POFF
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2840 40 0 0 {name=l54 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2900 -10 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2900 90 0 1 {name=l56 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2990 40 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 40 0 0 {name=NOFF
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3160 40 0 0 {name=l58 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3220 -10 0 1 {name=l59 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3220 90 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3310 40 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3520 40 0 0 {name=PST
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3480 40 0 0 {name=l62 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3540 -10 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3540 90 0 1 {name=l64 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 3630 40 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2880 390 0 0 {name=G1
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2840 390 0 0 {name=l66 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 2900 340 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2900 440 0 1 {name=l68 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 2990 390 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 390 0 0 {name=G2
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3160 390 0 0 {name=l70 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3220 340 0 1 {name=l71 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 3220 440 0 1 {name=l72 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 3310 390 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3520 390 0 0 {name=G3
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3480 390 0 0 {name=l74 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 3540 340 0 1 {name=l75 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 3540 440 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3630 390 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3840 390 0 0 {name=G4
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3800 390 0 0 {name=l78 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3860 340 0 1 {name=l79 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 3860 440 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3950 390 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2880 740 0 0 {name=CWNB
m=1
value=20f}
C {devices/lab_pin.sym} 2880 690 0 1 {name=l82 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2880 790 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -310 0 0 {name=PC
W=8
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3560 -310 0 1 {name=l88 sig_type=std_logic lab=PB}
N 3560 -310 3580 -310 {lab=PB}
C {devices/lab_pin.sym} 3620 -340 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 -280 0 1 {name=l90 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 3710 -310 0 1 {name=l91 sig_type=std_logic lab=VDD}
N 3620 -310 3710 -310 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3920 -310 0 0 {name=NCD
W=1
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3880 -310 0 1 {name=l92 sig_type=std_logic lab=NC}
N 3880 -310 3900 -310 {lab=NC}
C {devices/lab_pin.sym} 3940 -340 0 1 {name=l93 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 3940 -280 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4030 -310 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 3940 -310 4030 -310 {lab=VSS}
T {cascode bias: I_B into a narrow long diode sits about 0.3 V above NB} 3600 -440 0 0 0.4 0.4 {}
C {devices/opin.sym} -200 -200 0 0 {name=p6 lab=NC}
C {sky130_fd_pr/nfet_01v8.sym} 4240 -310 0 0 {name=KC
W=20
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4200 -310 0 1 {name=l96 sig_type=std_logic lab=NC}
N 4200 -310 4220 -310 {lab=NC}
C {devices/lab_pin.sym} 4260 -340 0 1 {name=l97 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 4260 -280 0 1 {name=l98 sig_type=std_logic lab=KD}
C {devices/lab_pin.sym} 4350 -310 0 1 {name=l99 sig_type=std_logic lab=VSS}
N 4260 -310 4350 -310 {lab=VSS}
T {K side cascode: the K units' drains sit at a fixed level, so I_B holds over the supply} 4240 -440 0 0 0.4 0.4 {}
