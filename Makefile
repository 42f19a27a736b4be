MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(shell tclsh lib/names.tcl)
TRANSMISSION_GATES := $(shell tclsh lib/names.tcl transmission_gate)
CAPACITOR_ARRAYS := $(shell tclsh lib/names.tcl capacitor_array)
DIFFERENTIAL_PAIRS := $(shell tclsh lib/names.tcl differential_pair)
CASCODE_MIRRORS := $(shell tclsh lib/names.tcl cascode_mirror)
GUARD_RINGS := $(shell tclsh lib/names.tcl guard_ring)
RINGED := $(DIFFERENTIAL_PAIRS) $(CASCODE_MIRRORS) $(GUARD_RINGS)
LIBRARY := $(wildcard lib/*.tcl)

.PHONY: all cells transmission_gate capacitor_array differential_pair cascode_mirror guard_ring rings test clean

all: cells

cells: $(CELLS:%=build/gds/%.gds)

transmission_gate: $(TRANSMISSION_GATES:%=build/gds/%.gds)

capacitor_array: $(CAPACITOR_ARRAYS:%=build/gds/%.gds)

differential_pair: $(DIFFERENTIAL_PAIRS:%=build/gds/%.gds)

cascode_mirror: $(CASCODE_MIRRORS:%=build/gds/%.gds)

guard_ring: $(GUARD_RINGS:%=build/gds/%.gds)

# Every cell of a generator that draws rings must have declared them, so a
# missing declaration fails like an open ring.
rings: $(RINGED:%=build/gds/%.gds)
	@status=0; for cell in $(RINGED); do \
	    python3 check/ring_continuity.py build/gds/$$cell.gds build/rings/$$cell.rings || status=1; \
	done; exit $$status

# magic adds to a saved cell, so the old views go first
build/gds/%.gds: $(LIBRARY)
	@mkdir -p build/gds build/mag build/reports build/log
	rm -f build/gds/$*.gds build/mag/$*.mag build/rings/$*.rings
	CELL=$* $(MAGIC) lib/build.tcl > build/log/$*.log 2>&1 || (tail -20 build/log/$*.log; exit 1)
	@test -s $@ || (tail -20 build/log/$*.log; exit 1)

test: cells
	bash tests/run

clean:
	rm -rf build
