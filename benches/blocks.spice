* BLOCKS AROUND THE CORE, schematics
* A configuration that lists one of these blocks supplies its own netlist
* and drops this copy.
.include ../build/dauclockref_bias.spice
.include ../build/dauclockref_replica.spice
.include ../build/dauclockref_comp.spice
.include ../build/dauclockref_buf.spice
