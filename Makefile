# Giarb build and test

TCLSH ?= tclsh
LEAVES = $(wildcard cells/*.mag)
TABLES = build/tables/sky130A/runs.txt

.PHONY: all tables pnp netlist layout test unit signoff update-netlist clean

all: tables pnp netlist layout

# Characterise the kit's devices, as many ngspice runs at a time as there are cores
tables: $(TABLES)

$(TABLES): giarb/characterise.tcl giarb/ngspice.tcl giarb/giarb.tcl
	$(TCLSH) giarb/giarb.tcl tables

# Choose the pnp unit of each target
pnp: build/bgr_0v6/pnp_unit.md

build/bgr_0v6/pnp_unit.md: $(TABLES) targets/bgr_0v6.tcl giarb/pnp_unit.tcl giarb/tables.tcl giarb/target.tcl
	$(TCLSH) giarb/giarb.tcl pnp bgr_0v6

# Emit the schematics into build/ for comparison with the committed copies
netlist: build/netlist/giarb_pnp_array.spice

build/netlist/giarb_pnp_array.spice: giarb/pnp_array.tcl giarb/giarb.tcl
	$(TCLSH) giarb/giarb.tcl emit pnp_array $@

# Tile the arrays in Magic batch
layout: build/mag/giarb_pnp_array.mag

build/mag/giarb_pnp_array.mag: giarb/pnp_array.tcl giarb/layout/build.tcl giarb/layout/pnp_array.tcl $(LEAVES)
	$(TCLSH) giarb/giarb.tcl layout

# Copy freshly emitted schematics over the committed ones
update-netlist: netlist
	cp build/netlist/giarb_pnp_array.spice netlist/giarb_pnp_array.spice

# Run the unit tests, then sign-off whole, and fail if either failed
test: all
	@status=0; start=$$(date +%s); \
	$(TCLSH) tests/all.tcl || status=1; \
	echo "step unit_tests $$(( $$(date +%s) - start )) s"; start=$$(date +%s); \
	signoff run -v signoff/bgr_0v6.toml || status=1; \
	echo "step signoff $$(( $$(date +%s) - start )) s"; \
	exit $$status

unit:
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/bgr_0v6.toml

clean:
	rm -rf build
