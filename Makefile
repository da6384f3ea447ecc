# ============================================================================
# Makefile -- views, tests and sign-off of sirlay
# ============================================================================

CARGO   ?= cargo
SIRLAY  := target/release/sirlay
SIGNOFF ?= signoff

.PHONY: views layouts pex test signoff crosscheck devices study pex-study clean

# ---- views of every signed-off cell, and the array's reduced rc netlist
views: layouts pex

# The reduced netlist of older layouts is removed, so that no run takes it
# for the new ones when the extraction below cannot match them.
layouts:
	$(CARGO) build --release --locked
	$(SIRLAY) build
	rm -f build/pex/array16x16.spice

pex: layouts
	$(SIGNOFF) extract signoff/sram_full.toml array16x16
	mkdir -p build/pex
	cp build/extracted/array16x16.spice build/pex/array16x16_full.spice
	python3 pex/reduce.py build/pex/array16x16_full.spice build/pex/array16x16.spice

# ---- unit tests, the SNM cross-check, the N-curve, then both whole sign-off runs
test: views
	$(CARGO) test --release --locked
	python3 benches/sizing_study.py test
	bash tests/crosscheck/run.sh
	bash tests/devices_table/run.sh
	bash tests/ncurve_op/run.sh
	bash tests/benches/run.sh
	python3 benches/sense_offset.py test
	bash tests/sense_offset/run.sh
	bash benches/snm_crosscheck.sh
	$(SIGNOFF) sim signoff/sram.toml ncurve
	bash benches/ncurve_op.sh
	bash benches/sense_offset_crosscheck.sh
	$(SIGNOFF) run signoff/sram.toml
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) sim signoff/sram.toml array --corner ff_cold
	$(SIGNOFF) sim signoff/sram_full.toml array --corner ff_cold -D full_netlist=build/pex/array16x16_full.spice
	python3 benches/netlist_compare.py build/signoff/sram.sim.array/spec/array/ff_cold \
	    build/signoff/sram_full.sim.array/spec/array/ff_cold

signoff: views
	$(SIGNOFF) run signoff/sram.toml
	$(SIGNOFF) run signoff/primitives.toml

# ---- butterfly SNM against the noise-source method, tt, schematic
crosscheck: views
	bash benches/snm_crosscheck.sh

# ---- device table for the sizing checker, and the sizing study
devices: views
	bash benches/devices_table.sh

study: views
	bash benches/sizing_study.sh

# ---- the array's other rc netlists of the parasitic study
pex-study: views
	cd build/pex && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../pex/magic_rc.tcl > magic_rc.log
	python3 pex/reduce.py rename build/pex/array16x16_magic.spice build/pex/array16x16_full.spice \
	    build/pex/array16x16_magic_named.spice
	python3 pex/reduce.py leaves build/pex/array16x16_full.spice build/pex/array16x16_leaves.spice

clean:
	rm -rf build
