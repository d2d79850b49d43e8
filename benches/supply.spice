* SUPPLY, macro alone through 10 Ohm
VSUP VSRC 0 {vdd}
RSUP VSRC VDD 10
VDRV VDRV 0 {vdd}
