PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEM ?= xschem
TCLSH ?= tclsh
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

BLOCKS := bias replica osc cmarray comp buf
NETLISTS := $(BLOCKS:%=build/dauclockref_%.spice)

.PHONY: netlists layout extract run test signoff crossings records plots clean FORCE
.DELETE_ON_ERROR:

netlists: $(NETLISTS) build/dauclockref_core.spice

# The core's schematic for LVS: both blocks and the core subcircuit in one
# generated file.
build/dauclockref_core.spice: build/dauclockref_osc.spice build/dauclockref_cmarray.spice spice/dauclockref_core.spice
	cat $^ > $@

# LAYOUT
# The drawn core, as GDS and .mag with the kit's generated devices. Magic
# would load the last run's cell and draw on top of it, so every run starts
# from an empty folder.
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole \
	    -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    $(CURDIR)/layout/dauclockref_core.tcl </dev/null > magic.log 2>&1 || \
	    { tail -20 magic.log; exit 1; }
	@grep -q "^core " build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }

# EXTRACTION FOR SIMULATION
# Magic's extraction of the drawn core, written by signoff with the
# schematic's net names, then each device's parallel fingers as one
# instance with m and mult (tools/merge_fingers.tcl): the same circuit,
# with 105 MOSFETs in place of 472. The models configuration simulates
# this netlist in every bench that holds the core, the sweep excepted.
extract: netlists
	signoff extract signoff/dauclockref_core.toml
	$(TCLSH) tools/merge_fingers.tcl build/extracted/dauclockref_core.spice \
	    build/extracted/dauclockref_core.merged.spice

# MAIN JOB
# The whole macro at tt, code 32, enabled from cold: prints its frequency
# and output swing.
run: netlists layout extract
	signoff sim signoff/dauclockref.toml clock --corner tt

test:
	$(TCLSH) tests/all.tcl

signoff: netlists layout extract
	signoff run signoff/dauclockref.toml

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's
# ranges. It is run by hand before the corners are closed, never in CI,
# and writes to a folder of its own so that it leaves the sign-off run's
# reports alone.
crossings: netlists
	signoff run -j 2 --out build/crossings crossings/dauclockref.toml

# RECORDS
# Benches outside sign-off, run by hand and never in CI, into a folder of
# their own: the code-step bench, and the model's block runs at every
# corner over temperature and supply, from which tools/records.tcl writes
# the calibration record (doc/calibration.rst) on the model. A row that
# fails there is part of the record, so the verdict does not stop it.
records: netlists layout extract
	-signoff run --out build/records records/dauclockref_records.toml
	$(TCLSH) tools/records.tcl build/records doc/calibration.rst

# DATASHEET PLOTS
# From a sign-off run folder (RUN, by default the last `make signoff`) and
# the drawn core, into doc/plots.
RUN ?= build/signoff/dauclockref
plots:
	$(TCLSH) tools/plots.tcl $(RUN)

# NETLISTS
# Netlists are always rewritten, so a copy left in build/ by hand is never
# taken for xschem output. xschem seeds the names of its /tmp folders with
# the time in seconds, and runs started together collide, so every run
# gets a folder of its own.
build/%.spice: xschem/%.sch xschem/%.sym tools/check_netlist.tcl FORCE
	@mkdir -p build "$$HOME/.xschem"
	scratch=$$(mktemp -d) && \
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl "set XSCHEM_TMP_DIR $$scratch; set top_is_subckt 1; set undo_type memory" \
	    -o $(CURDIR)/build -N $(@F) $<; \
	status=$$?; rm -rf "$$scratch"; exit $$status
	$(TCLSH) tools/check_netlist.tcl $* $@

FORCE:

clean:
	rm -f $(NETLISTS) build/dauclockref_core.spice
	rm -rf build/layout
