* TRIM CODE, from kit inverters
XCDRV5 CIN5 0 0 VDRV VDRV CODE5 sky130_fd_sc_hd__inv_1
XCDRV4 CIN4 0 0 VDRV VDRV CODE4 sky130_fd_sc_hd__inv_1
XCDRV3 CIN3 0 0 VDRV VDRV CODE3 sky130_fd_sc_hd__inv_1
XCDRV2 CIN2 0 0 VDRV VDRV CODE2 sky130_fd_sc_hd__inv_1
XCDRV1 CIN1 0 0 VDRV VDRV CODE1 sky130_fd_sc_hd__inv_1
XCDRV0 CIN0 0 0 VDRV VDRV CODE0 sky130_fd_sc_hd__inv_1

* MACRO
XDUT VDD 0 EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CLK dauclockref

* CLK LOAD, one clkbuf_4 input and 50 fF of wire
XLOAD CLK 0 0 VDRV VDRV CLKOUT sky130_fd_sc_hd__clkbuf_4
CWIRE CLK 0 50f
