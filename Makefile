# Giarb build and test

TCLSH ?= tclsh
LEAVES = $(wildcard cells/*.mag)
TABLES = build/tables/sky130A/runs.txt

.PHONY: all tables pnp size netlist benches layout check test unit signoff update-netlist update-predictions clean

all: tables pnp size netlist benches layout

# Characterise the kit's devices, as many ngspice runs at a time as there are cores
tables: $(TABLES)

$(TABLES): giarb/characterise.tcl giarb/ngspice.tcl giarb/giarb.tcl
	$(TCLSH) giarb/giarb.tcl tables

# Choose the pnp unit of each target
pnp: build/bgr_0v6/pnp_unit.md

build/bgr_0v6/pnp_unit.md: $(TABLES) targets/bgr_0v6.tcl giarb/pnp_unit.tcl giarb/tables.tcl giarb/target.tcl
	$(TCLSH) giarb/giarb.tcl pnp bgr_0v6

# Copy the limits to JSON for Giarb, which has no TOML reader
LIMITS = build/bgr_0v6/limits.json

$(LIMITS): signoff/bgr_0v6.limits.toml giarb/limits_json.py
	python3 giarb/limits_json.py signoff/bgr_0v6.limits.toml $@

# Size the reference from the tables and its target
SIZING = build/bgr_0v6/sizing.tcl
size: $(SIZING)

$(SIZING): $(TABLES) $(LIMITS) targets/bgr_0v6.tcl netlist/giarb_pnp_array_access.txt giarb/pnp_array.tcl giarb/core.tcl giarb/amp.tcl giarb/equaliser.tcl giarb/pairs.tcl giarb/noise.tcl giarb/mismatch.tcl giarb/bgr.tcl giarb/tables.tcl giarb/target.tcl giarb/limits.tcl giarb/pnp_unit.tcl giarb/leaves.tcl giarb/giarb.tcl $(LEAVES)
	$(TCLSH) giarb/giarb.tcl size bgr_0v6

# Emit the schematics into build/ for comparison with the committed copies
TILES = res_array pair_abba mirror_cc
TILE_SOURCES = giarb/tiles.tcl giarb/res_array.tcl giarb/mos_tiles.tcl giarb/leaves.tcl giarb/netlist_edit.tcl
netlist: build/netlist/giarb_pnp_array.spice build/netlist/bgr_0v6.spice $(TILES:%=build/netlist/giarb_%.spice) build/netlist/giarb_pnp_array_access.txt

build/netlist/bgr_0v6.spice: $(SIZING) giarb/bgr.tcl netlist/giarb_pnp_array.spice
	$(TCLSH) giarb/giarb.tcl emit bgr_0v6 $@

# Fill the bench templates from the limits
BENCH_TEMPLATES = $(wildcard giarb/benches/*.sp)
benches: build/benches/op.sp

build/benches/op.sp: $(LIMITS) $(BENCH_TEMPLATES) giarb/benches.tcl
	$(TCLSH) giarb/giarb.tcl benches bgr_0v6 build/benches

build/netlist/giarb_pnp_array.spice: giarb/pnp_array.tcl giarb/giarb.tcl
	$(TCLSH) giarb/giarb.tcl emit pnp_array $@

# Plan each tile from the sized netlist and emit its schematic
build/netlist/giarb_%.spice: build/netlist/bgr_0v6.spice $(TILE_SOURCES) giarb/giarb.tcl $(LEAVES)
	$(TCLSH) giarb/giarb.tcl emit $* $@

# Extract the pnp array with resistance for its emitter access resistance.
# The sizing reads the committed copy, so it never waits for the layout.
build/netlist/giarb_pnp_array_access.txt: build/mag/giarb_pnp_array.mag giarb/pnp_array.tcl giarb/giarb.tcl
	$(TCLSH) giarb/giarb.tcl access $@

# Tile the arrays in Magic batch, all in one run
layout: build/mag/giarb_pnp_array.mag

build/mag/giarb_pnp_array.mag: giarb/pnp_array.tcl giarb/layout/build.tcl giarb/layout/tile.tcl build/netlist/bgr_0v6.spice $(TILE_SOURCES) $(LEAVES)
	$(TCLSH) giarb/giarb.tcl layout

# Copy freshly emitted schematics over the committed ones
update-netlist: netlist benches
	cp build/netlist/giarb_pnp_array.spice netlist/giarb_pnp_array.spice
	cp build/netlist/giarb_pnp_array_access.txt netlist/giarb_pnp_array_access.txt
	cp build/netlist/bgr_0v6.spice netlist/bgr_0v6.spice
	for tile in $(TILES); do cp build/netlist/giarb_$$tile.spice netlist/; done
	cp build/benches/op.sp build/benches/tc.sp build/benches/line.sp build/benches/startup.sp build/benches/psrr.sp build/benches/noise.sp benches/

# Compare Giarb's predictions with ngspice .op and .noise and the loop probes
check: all
	$(TCLSH) giarb/giarb.tcl check bgr_0v6

# Run the check again and copy its report over the committed one
update-predictions: all
	-$(TCLSH) giarb/giarb.tcl check bgr_0v6
	cp build/bgr_0v6/predictions.md doc/predictions.md

# Run the unit tests, the prediction check, then sign-off whole, and fail if any failed
test: all
	@status=0; start=$$(date +%s); \
	$(TCLSH) tests/all.tcl || status=1; \
	echo "step unit_tests $$(( $$(date +%s) - start )) s"; start=$$(date +%s); \
	$(TCLSH) giarb/giarb.tcl check bgr_0v6 || status=1; \
	echo "step check $$(( $$(date +%s) - start )) s"; start=$$(date +%s); \
	signoff run -v signoff/bgr_0v6.toml || status=1; \
	echo "step signoff $$(( $$(date +%s) - start )) s"; \
	exit $$status

unit:
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/bgr_0v6.toml

clean:
	rm -rf build
