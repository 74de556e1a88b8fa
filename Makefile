# kindred-cells: build every cell from its dict, then sign off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := $(basename $(notdir $(wildcard cells/*.tcl)))
MAGS := $(CELLS:%=build/mag/%.mag)
LIB := $(wildcard lib/kindred/*.tcl)

.PHONY: all cells signoff signoff-primitives signoff-gilbert_pd check-layout devices device-table sizing test tests clean
.DELETE_ON_ERROR:

all: cells signoff

cells: $(MAGS)

build/mag/%.mag: cells/%.tcl $(LIB) tools/build.tcl
	@mkdir -p build/mag build/gds
	KINDRED_CELL=$< KINDRED_OUT=build $(MAGIC) tools/build.tcl </dev/null >build/$*.build.log 2>&1 \
		|| { cat build/$*.build.log; exit 1; }
	@tail -n 1 build/$*.build.log

# SIGNOFF OPEN passes the gate only because every open item is a row of
# signoff/pending, which CI prints. Only SIGNOFF PASS is signed off.
signoff: signoff-primitives signoff-gilbert_pd

signoff-primitives: cells
	@signoff run signoff/primitives.toml >build/signoff-primitives.txt 2>&1; \
		status=$$?; cat build/signoff-primitives.txt; \
		[ $$status -eq 0 ] && tail -n 1 build/signoff-primitives.txt | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

# The block has no layout yet, so its rows run on the schematic
signoff-gilbert_pd: signoff-primitives
	@mkdir -p build
	@signoff run signoff/gilbert_pd.toml >build/signoff-gilbert_pd.txt 2>&1; \
		status=$$?; cat build/signoff-gilbert_pd.txt; \
		[ $$status -eq 0 ] && tail -n 1 build/signoff-gilbert_pd.txt | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

# The layout check is not part of the build, so that a layout failing it
# still reaches extraction and the benches.
check-layout: cells
	@rm -f build/check-layout.txt
	@KINDRED_CHECK='$(foreach cell,$(CELLS),{cells/$(cell).tcl build/mag/$(cell).mag})' \
		KINDRED_CHECK_REPORT=build/check-layout.txt \
		$(MAGIC) check/matched.tcl </dev/null >build/check-layout.log 2>&1; \
		status=$$?; cat build/check-layout.txt 2>/dev/null; \
		[ $$status -eq 0 ] && tail -n 1 build/check-layout.txt | grep -q '^layout check: PASS'

# The cross-quad's wiring fit for the block's sizing, drawn and extracted anew
devices: device-table
	PDK_ROOT=$(PDK_ROOT) tclsh tools/quad_fit.tcl

# The device table for the block's sizing, from single kit devices
device-table:
	PDK_ROOT=$(PDK_ROOT) tclsh tools/devices.tcl

# The block's sizes and operating point from the device table and the wiring fit
sizing:
	tclsh blocks/gilbert_pd/sizing.tcl

tests:
	tclsh tests/all.tcl

test: tests all check-layout

clean:
	rm -rf build
