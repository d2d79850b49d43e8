* dauclockref core: multivibrator and its trim array, the schematic view of
* the cell drawn by layout/dauclockref_core.tcl (LVS reference, sweep bench)
.subckt dauclockref_core VDD VSS NB NC VBP BG CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] DA DB
XOSC VDD VSS NB VBP BG SA SB DA DB NC dauclockref_osc
XARRAY SA SB VDD VSS CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] dauclockref_cmarray
.ends
