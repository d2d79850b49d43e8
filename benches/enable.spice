* ENABLE, from a kit inverter
VENIN ENIN 0 pwl(0 {vdd*enlow} {ten} {vdd*enlow} {ten+2n} 0)
XENDRV ENIN 0 0 VDRV VDRV EN sky130_fd_sc_hd__inv_1
