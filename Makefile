MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(shell tclsh lib/names.tcl)
TRANSMISSION_GATES := $(shell tclsh lib/names.tcl transmission_gate)
TRIM_BITS := $(shell tclsh lib/names.tcl trim_bit)
CAPACITOR_ARRAYS := $(shell tclsh lib/names.tcl capacitor_array)
DIFFERENTIAL_PAIRS := $(shell tclsh lib/names.tcl differential_pair)
CASCODE_MIRRORS := $(shell tclsh lib/names.tcl cascode_mirror)
GUARD_RINGS := $(shell tclsh lib/names.tcl guard_ring)
TRANSISTORS := $(shell tclsh lib/names.tcl transistor)
BLOCKS := ota bias_network
RINGED := $(DIFFERENTIAL_PAIRS) $(CASCODE_MIRRORS) $(GUARD_RINGS) $(TRANSISTORS) $(BLOCKS)
SIMULATED_CELLS := $(filter-out $(GUARD_RINGS),$(CELLS))
LIBRARY := $(wildcard lib/*.tcl)
SCHEMATICS := $(wildcard lib/*.spice blocks/*/*.spice)

.PHONY: all calibrate loss-study cells merged transmission_gate trim_bit capacitor_array differential_pair cascode_mirror guard_ring transistor rings test clean

all: cells blocks merged sc_biquad

cells: $(CELLS:%=build/gds/%.gds) $(SIMULATED_CELLS:%=build/merged/%.spice)

merged: $(SIMULATED_CELLS:%=build/merged/%.spice) $(BLOCKS:%=build/merged/%.spice)

transmission_gate: $(TRANSMISSION_GATES:%=build/gds/%.gds) $(TRANSMISSION_GATES:%=build/merged/%.spice)

trim_bit: $(TRIM_BITS:%=build/gds/%.gds) $(TRIM_BITS:%=build/merged/%.spice)

capacitor_array: $(CAPACITOR_ARRAYS:%=build/gds/%.gds) $(CAPACITOR_ARRAYS:%=build/merged/%.spice)

differential_pair: $(DIFFERENTIAL_PAIRS:%=build/gds/%.gds) $(DIFFERENTIAL_PAIRS:%=build/merged/%.spice)

cascode_mirror: $(CASCODE_MIRRORS:%=build/gds/%.gds) $(CASCODE_MIRRORS:%=build/merged/%.spice)

guard_ring: $(GUARD_RINGS:%=build/gds/%.gds)

transistor: $(TRANSISTORS:%=build/gds/%.gds) $(TRANSISTORS:%=build/merged/%.spice)

# Every cell of a generator that draws rings must have declared them, so a
# missing declaration fails like an open ring.
rings: $(RINGED:%=build/gds/%.gds)
	@status=0; for cell in $(RINGED); do \
	    python3 check/ring_continuity.py build/gds/$$cell.gds build/rings/$$cell.rings || status=1; \
	done; exit $$status

# magic adds to a saved cell, so the old views go first
build/gds/%.gds: $(LIBRARY)
	@mkdir -p build/gds build/mag build/reports build/log
	rm -f build/gds/$*.gds build/mag/$*.mag build/rings/$*.rings build/merged/$*.spice
	CELL=$* $(MAGIC) lib/build.tcl > build/log/$*.log 2>&1 || (tail -20 build/log/$*.log; exit 1)
	@test -s $@ || (tail -20 build/log/$*.log; exit 1)

# The benches simulate a flat extraction with parallel devices of equal size
# merged, which signoff takes as each cell's extracted netlist.
build/merged/%.spice: build/gds/%.gds lib/extract_merged.tcl lib/merged.tcl $(SCHEMATICS)
	@mkdir -p build/merged build/log
	rm -f $@
	CELL=$* $(MAGIC) lib/extract_merged.tcl > build/log/$*.merged.log 2>&1 || (tail -20 build/log/$*.merged.log; exit 1)
	@test -s $@ || (tail -20 build/log/$*.merged.log; exit 1)

test: cells blocks merged sc_biquad
	bash tests/run

# the biquad's calibration at the typical corner
calibrate: sc_biquad
	signoff sim signoff/sc_biquad.toml calibrate --corner tt --samples 0

# The extracted loss study runs outside CI, on as many cores as JOBS gives.
loss-study: sc_biquad
	tclsh bench/loss_study.tcl

clean:
	rm -rf build

# blocks
OTA_CELLS := pair_plvt_w7_l0p6_f56_abba_d2 mirror_p_w7_l0p5_p_w7_l0p5_i0c0_o18c18_d2 \
    mirror_n_w7_l1_nlvt_w7_l1_i0c0_o6c2_6c2_taps_d2 mirror_p_w7_l0p35_p_w7_l0p5_i1c3_o1c3_d2
BIAS_NETWORK_CELLS := mirror_n_w7_l1_nlvt_w7_l1_i1c2_o1c2_1c2_d2 mirror_p_w7_l0p5_p_w7_l0p5_i2c2_o2c2_d2 \
    mos_n_w7_l6_u1_diode_d2 mos_p_w7_l4_u1_diode_d2 mos_n_w1_l1_u1_d2 \
    mos_n_w7_l4_u2_capacitor_d0 mos_p_w7_l4_u2_capacitor_d0

.PHONY: blocks ota bias_network

blocks: $(BLOCKS:%=build/gds/%.gds) $(BLOCKS:%=build/merged/%.spice)

ota: build/gds/ota.gds build/merged/ota.spice

bias_network: build/gds/bias_network.gds build/merged/bias_network.spice

build/gds/ota.gds: $(OTA_CELLS:%=build/gds/%.gds)

build/gds/bias_network.gds: $(BIAS_NETWORK_CELLS:%=build/gds/%.gds)

$(BLOCKS:%=build/gds/%.gds): build/gds/%.gds: blocks/ota/%.tcl
	@mkdir -p build/gds build/mag build/log
	rm -f build/gds/$*.gds build/mag/$*.mag build/rings/$*.rings build/merged/$*.spice
	$(MAGIC) blocks/ota/$*.tcl > build/log/$*.log 2>&1 || (tail -20 build/log/$*.log; exit 1)
	@test -s $@ || (tail -20 build/log/$*.log; exit 1)

# biquad
BIQUAD_CELLS := capacitor_array_cau50_cbu117_k1u24t5_k2u52t6s2_k3u2t4_k0u2f3 \
    tg_n10_p10_l0p15_f2 tg_n20_p20_l0p15_f4 $(TRIM_BITS) ota bias_network

.PHONY: sc_biquad

sc_biquad: build/gds/sc_biquad.gds build/merged/sc_biquad.spice

build/gds/sc_biquad.gds: blocks/sc_biquad/sc_biquad.tcl $(LIBRARY) $(BIQUAD_CELLS:%=build/gds/%.gds)
	@mkdir -p build/gds build/mag build/log
	rm -f build/gds/sc_biquad.gds build/mag/sc_biquad.mag build/merged/sc_biquad.spice
	$(MAGIC) blocks/sc_biquad/sc_biquad.tcl > build/log/sc_biquad.log 2>&1 || (tail -20 build/log/sc_biquad.log; exit 1)
	@test -s $@ || (tail -20 build/log/sc_biquad.log; exit 1)
