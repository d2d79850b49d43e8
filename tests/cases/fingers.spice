* three fingers of one switch, two of them turned over, a wider device on
* the same nodes, a shorted dummy of two fingers, and a capacitor
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.2 ps=2 w=0.42 l=0.35
X1 B G A VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=3 as=0.4 ps=4 w=0.42 l=0.35
X2 B G A VSS sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0.6 ps=6 w=0.42 l=0.35
X3 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=5 as=0.5 ps=5 w=0.84 l=0.35
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=6 l=0.3
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=6 l=0.3
X6 A B sky130_fd_pr__cap_mim_m3_1 l=1.85 w=1.85
C0 A VSS 1.5f
.ends cell
