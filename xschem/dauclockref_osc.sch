v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cross-coupled pair, W/L=40 for deep weak inversion at I_B; L=0.3 rather than the shortest L, which drifted 2% more from 27 to -40 C and matched worse} 0 -440 0 0 0.4 0.4 {}
T {symmetrical loads: triode half on VBP, minimum diode half} 0 -90 0 0 0.4 0.4 {}
T {tail sinks I_B/2, 45 um2 each for duty matching, cascoded so that the tails copy I_B whatever the supply; the cascode keeps the source nodes light} 1400 -440 0 0 0.4 0.4 {}
T {start switch holds SA at VDD until the bias is good, so M1 is off and the loads carry no current while EN is low; matched dummy on SB} 1400 -90 0 0 0.4 0.4 {}
N 40 -310 60 -310 {lab=DB}
N 100 -360 100 -340 {lab=DA}
N 100 -280 100 -260 {lab=SA}
N 100 -310 190 -310 {lab=VSS}
N 360 -310 380 -310 {lab=DA}
N 420 -360 420 -340 {lab=DB}
N 420 -280 420 -260 {lab=SB}
N 420 -310 510 -310 {lab=VSS}
N 40 40 60 40 {lab=VBP}
N 100 -10 100 10 {lab=VDD}
N 100 70 100 90 {lab=DA}
N 100 40 190 40 {lab=VDD}
N 360 40 380 40 {lab=DA}
N 420 -10 420 10 {lab=VDD}
N 420 70 420 90 {lab=DA}
N 420 40 510 40 {lab=VDD}
N 680 40 700 40 {lab=VBP}
N 740 -10 740 10 {lab=VDD}
N 740 70 740 90 {lab=DB}
N 740 40 830 40 {lab=VDD}
N 1000 40 1020 40 {lab=DB}
N 1060 -10 1060 10 {lab=VDD}
N 1060 70 1060 90 {lab=DB}
N 1060 40 1150 40 {lab=VDD}
N 1440 -310 1460 -310 {lab=NB}
N 1500 -360 1500 -340 {lab=KA}
N 1500 -280 1500 -260 {lab=VSS}
N 1500 -310 1590 -310 {lab=VSS}
N 1760 -310 1780 -310 {lab=NB}
N 1820 -360 1820 -340 {lab=KB}
N 1820 -280 1820 -260 {lab=VSS}
N 1820 -310 1910 -310 {lab=VSS}
N 1440 40 1460 40 {lab=BG}
N 1500 -10 1500 10 {lab=VDD}
N 1500 70 1500 90 {lab=SA}
N 1500 40 1590 40 {lab=VDD}
N 1760 40 1780 40 {lab=VDD}
N 1820 -10 1820 10 {lab=VDD}
N 1820 70 1820 90 {lab=SB}
N 1820 40 1910 40 {lab=VDD}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=NB}
C {devices/ipin.sym} -200 -280 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -200 -240 0 0 {name=p5 lab=BG}
C {devices/iopin.sym} -200 -200 0 0 {name=p6 lab=SA}
C {devices/iopin.sym} -200 -160 0 0 {name=p7 lab=SB}
C {devices/opin.sym} -200 -120 0 0 {name=p8 lab=DA}
C {devices/opin.sym} -200 -80 0 0 {name=p9 lab=DB}
C {sky130_fd_pr/nfet_01v8.sym} 80 -310 0 0 {name=M1
W=12
L=0.3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 -310 0 0 {name=l1 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 100 -360 0 1 {name=l2 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l3 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 190 -310 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -310 0 0 {name=M2
W=12
L=0.3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 -310 0 0 {name=l5 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l6 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l7 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 510 -310 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 80 40 0 0 {name=LA
W=0.5
L=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 40 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 100 -10 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 90 0 1 {name=l11 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 190 40 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 40 0 0 {name=DA
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 40 0 0 {name=l13 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 90 0 1 {name=l15 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 510 40 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 40 0 0 {name=LB
W=0.5
L=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 40 0 0 {name=l17 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 740 -10 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 90 0 1 {name=l19 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 830 40 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 40 0 0 {name=DB
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l21 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l23 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1150 40 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -310 0 0 {name=TA
W=15
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1440 -310 0 0 {name=l25 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1500 -360 0 1 {name=l26 sig_type=std_logic lab=KA}
C {devices/lab_pin.sym} 1500 -260 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1590 -310 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -310 0 0 {name=TB
W=15
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1760 -310 0 0 {name=l29 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1820 -360 0 1 {name=l30 sig_type=std_logic lab=KB}
C {devices/lab_pin.sym} 1820 -260 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1910 -310 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 40 0 0 {name=SS
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1440 40 0 0 {name=l33 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 1500 -10 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 90 0 1 {name=l35 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1590 40 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 40 0 0 {name=SD
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1760 40 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -10 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l39 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1910 40 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -310 0 0 {name=CA
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2160 -310 0 1 {name=l57 sig_type=std_logic lab=NC}
N 2160 -310 2180 -310 {lab=NC}
C {devices/lab_pin.sym} 2220 -340 0 1 {name=l58 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 2220 -280 0 1 {name=l59 sig_type=std_logic lab=KA}
C {devices/lab_pin.sym} 2310 -310 0 1 {name=l60 sig_type=std_logic lab=VSS}
N 2220 -310 2310 -310 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -310 0 0 {name=CB
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2480 -310 0 1 {name=l61 sig_type=std_logic lab=NC}
N 2480 -310 2500 -310 {lab=NC}
C {devices/lab_pin.sym} 2540 -340 0 1 {name=l62 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2540 -280 0 1 {name=l63 sig_type=std_logic lab=KB}
C {devices/lab_pin.sym} 2630 -310 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 2540 -310 2630 -310 {lab=VSS}
C {devices/ipin.sym} -200 -40 0 0 {name=p10 lab=NC}
