# kindred-cells: build every cell from its dict, then sign off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := $(basename $(notdir $(wildcard cells/*.tcl)))
MAGS := $(CELLS:%=build/mag/%.mag)
LIB := $(wildcard lib/kindred/*.tcl)

.PHONY: all cells signoff test tests clean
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
signoff: cells
	@signoff run signoff/primitives.toml >build/signoff-primitives.txt 2>&1; \
		status=$$?; cat build/signoff-primitives.txt; \
		[ $$status -eq 0 ] && tail -n 1 build/signoff-primitives.txt | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

tests:
	tclsh tests/all.tcl

test: tests all

clean:
	rm -rf build
