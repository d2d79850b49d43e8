v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica half circuit: the oscillator load at the on-side current I_B} 0 -440 0 0 0.4 0.4 {}
T {R_sw reference: 18 high-resistance poly units, each the value of one Rm unit at 27 C, so w = ln(32)*18/10, about 6.2} 0 -90 0 0 0.4 0.4 {}
T {followers shift both inputs down to where an NMOS pair has tail headroom; L=4 for a larger shift, so the pair keeps its Vds when VBP sits near 0.45 V at 1.62 V and 85 C} 0 260 0 0 0.4 0.4 {}
T {OTA: VR above RD pulls VBA down, which strengthens the load} 1400 -440 0 0 0.4 0.4 {}
T {dominant pole on the amplifier output} 1400 -90 0 0 0.4 0.4 {}
T {loads off while EN is low} 1400 260 0 0 0.4 0.4 {}
T {wire load estimate} 1400 610 0 0 0.4 0.4 {}
N 40 -310 60 -310 {lab=VBP}
N 100 -360 100 -340 {lab=VDD}
N 100 -280 100 -260 {lab=RD}
N 100 -310 190 -310 {lab=VDD}
N 360 -310 380 -310 {lab=RD}
N 420 -360 420 -340 {lab=VDD}
N 420 -280 420 -260 {lab=RD}
N 420 -310 510 -310 {lab=VDD}
N 680 -310 700 -310 {lab=NB}
N 740 -360 740 -340 {lab=KR}
N 740 -280 740 -260 {lab=VSS}
N 740 -310 830 -310 {lab=VSS}
N 80 -10 80 10 {lab=SW[1..17],VR}
N 80 70 80 90 {lab=VDD,SW[1..17]}
N 40 40 60 40 {lab=VSS}
N 360 40 380 40 {lab=NB}
N 420 -10 420 10 {lab=KV}
N 420 70 420 90 {lab=VSS}
N 420 40 510 40 {lab=VSS}
N 40 390 60 390 {lab=RD}
N 100 340 100 360 {lab=VDD}
N 100 420 100 440 {lab=FR}
N 100 390 190 390 {lab=VSS}
N 360 390 380 390 {lab=VR}
N 420 340 420 360 {lab=VDD}
N 420 420 420 440 {lab=FV}
N 420 390 510 390 {lab=VSS}
N 680 390 700 390 {lab=NB}
N 740 340 740 360 {lab=FR}
N 740 420 740 440 {lab=VSS}
N 740 390 830 390 {lab=VSS}
N 1000 390 1020 390 {lab=NB}
N 1060 340 1060 360 {lab=FV}
N 1060 420 1060 440 {lab=VSS}
N 1060 390 1150 390 {lab=VSS}
N 1440 -310 1460 -310 {lab=FR}
N 1500 -360 1500 -340 {lab=PM}
N 1500 -280 1500 -260 {lab=TA}
N 1500 -310 1590 -310 {lab=VSS}
N 1760 -310 1780 -310 {lab=FV}
N 1820 -360 1820 -340 {lab=VBA}
N 1820 -280 1820 -260 {lab=TA}
N 1820 -310 1910 -310 {lab=VSS}
N 2080 -310 2100 -310 {lab=NB}
N 2140 -360 2140 -340 {lab=TA}
N 2140 -280 2140 -260 {lab=VSS}
N 2140 -310 2230 -310 {lab=VSS}
N 2400 -310 2420 -310 {lab=PM}
N 2460 -360 2460 -340 {lab=VDD}
N 2460 -280 2460 -260 {lab=PM}
N 2460 -310 2550 -310 {lab=VDD}
N 2720 -310 2740 -310 {lab=PM}
N 2780 -360 2780 -340 {lab=VDD}
N 2780 -280 2780 -260 {lab=VBA}
N 2780 -310 2870 -310 {lab=VDD}
N 1480 -10 1480 10 {lab=VBA}
N 1480 70 1480 90 {lab=VSS}
N 1440 390 1460 390 {lab=EN}
N 1500 340 1500 360 {lab=VDD}
N 1500 420 1500 440 {lab=VBA}
N 1500 390 1590 390 {lab=VDD}
N 1480 690 1480 710 {lab=VBA}
N 1480 770 1480 790 {lab=VSS}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -200 -280 0 0 {name=p4 lab=NB}
C {devices/opin.sym} -200 -240 0 0 {name=p5 lab=VBA}
C {devices/ipin.sym} -200 -200 0 0 {name=p6 lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 80 -310 0 0 {name=RL
W=0.5
L=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 -310 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 100 -360 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l3 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 190 -310 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -310 0 0 {name=RD
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 -310 0 0 {name=l5 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l7 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 510 -310 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 -310 0 0 {name=RS
W=30
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 -310 0 0 {name=l9 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 740 -360 0 1 {name=l10 sig_type=std_logic lab=KR}
C {devices/lab_pin.sym} 740 -260 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 -310 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 80 40 0 0 {name=SW[1..18]
W=0.35
L=20.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l13 sig_type=std_logic lab=SW[1..17],VR}
C {devices/lab_pin.sym} 80 90 0 1 {name=l14 sig_type=std_logic lab=VDD,SW[1..17]}
C {devices/lab_pin.sym} 40 40 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=VS
W=30
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 40 0 0 {name=l16 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l17 sig_type=std_logic lab=KV}
C {devices/lab_pin.sym} 420 90 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 40 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 390 0 0 {name=F1
W=1
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 390 0 0 {name=l20 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 100 340 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 440 0 1 {name=l22 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 190 390 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 390 0 0 {name=F2
W=1
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 390 0 0 {name=l24 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 420 340 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 440 0 1 {name=l26 sig_type=std_logic lab=FV}
C {devices/lab_pin.sym} 510 390 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 390 0 0 {name=F1S
W=3
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 390 0 0 {name=l28 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 740 340 0 1 {name=l29 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 740 440 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 390 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 390 0 0 {name=F2S
W=3
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 390 0 0 {name=l32 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1060 340 0 1 {name=l33 sig_type=std_logic lab=FV}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1150 390 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -310 0 0 {name=A1
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1440 -310 0 0 {name=l36 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 1500 -360 0 1 {name=l37 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 1500 -260 0 1 {name=l38 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 1590 -310 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -310 0 0 {name=A2
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1760 -310 0 0 {name=l40 sig_type=std_logic lab=FV}
C {devices/lab_pin.sym} 1820 -360 0 1 {name=l41 sig_type=std_logic lab=VBA}
C {devices/lab_pin.sym} 1820 -260 0 1 {name=l42 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 1910 -310 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -310 0 0 {name=AT
W=3
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2080 -310 0 0 {name=l44 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2140 -360 0 1 {name=l45 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 2140 -260 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2230 -310 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -310 0 0 {name=A3
W=2
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2400 -310 0 0 {name=l48 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 2460 -360 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2460 -260 0 1 {name=l50 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 2550 -310 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -310 0 0 {name=A4
W=2
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 -310 0 0 {name=l52 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 2780 -360 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -260 0 1 {name=l54 sig_type=std_logic lab=VBA}
C {devices/lab_pin.sym} 2870 -310 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 40 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -10 0 1 {name=l56 sig_type=std_logic lab=VBA}
C {devices/lab_pin.sym} 1480 90 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 390 0 0 {name=OFF
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1440 390 0 0 {name=l58 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1500 340 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 440 0 1 {name=l60 sig_type=std_logic lab=VBA}
C {devices/lab_pin.sym} 1590 390 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 1480 740 0 0 {name=CWVBP
m=1
value=10f}
C {devices/lab_pin.sym} 1480 690 0 1 {name=l62 sig_type=std_logic lab=VBA}
C {devices/lab_pin.sym} 1480 790 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3080 -310 0 0 {name=RC
W=8
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3040 -310 0 1 {name=l64 sig_type=std_logic lab=NC}
N 3040 -310 3060 -310 {lab=NC}
C {devices/lab_pin.sym} 3100 -340 0 1 {name=l65 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 3100 -280 0 1 {name=l66 sig_type=std_logic lab=KR}
C {devices/lab_pin.sym} 3190 -310 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 3100 -310 3190 -310 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -310 0 0 {name=VC
W=8
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3360 -310 0 1 {name=l68 sig_type=std_logic lab=NC}
N 3360 -310 3380 -310 {lab=NC}
C {devices/lab_pin.sym} 3420 -340 0 1 {name=l69 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 3420 -280 0 1 {name=l70 sig_type=std_logic lab=KV}
C {devices/lab_pin.sym} 3510 -310 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 3420 -310 3510 -310 {lab=VSS}
T {cascodes on both sinks, so R_sw and the load carry I_B at any supply} 3080 -440 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -160 0 0 {name=p7 lab=NC}
