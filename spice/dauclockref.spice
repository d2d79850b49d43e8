* dauclockref macro
.subckt dauclockref VDD VSS EN CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] CLK
XBIAS VDD VSS ENL NB BG NC dauclockref_bias
XREPLICA VDD VSS ENL NB VBP VBP NC dauclockref_replica
XCORE VDD VSS NB NC VBP BG CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] DA DB dauclockref_core
XCOMP VDD VSS NB DB DA COUT dauclockref_comp
XBUF VDD VSS COUT EN BG CLK ENL dauclockref_buf
.ends
