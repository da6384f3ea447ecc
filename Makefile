# ============================================================================
# Makefile -- views, tests and sign-off of sirlay
# ============================================================================

CARGO   ?= cargo
SIRLAY  := target/release/sirlay
SIGNOFF ?= signoff

.PHONY: views test signoff crosscheck devices study clean

# ---- views of every signed-off cell
views:
	$(CARGO) build --release --locked
	$(SIRLAY) build

# ---- unit tests, the SNM cross-check, the N-curve, then both whole sign-off runs
test: views
	$(CARGO) test --release --locked
	python3 benches/sizing_study.py test
	bash tests/crosscheck/run.sh
	bash tests/devices_table/run.sh
	bash tests/benches/run.sh
	bash benches/snm_crosscheck.sh
	$(SIGNOFF) sim signoff/sram.toml ncurve
	$(SIGNOFF) run signoff/sram.toml
	$(SIGNOFF) run signoff/primitives.toml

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

clean:
	rm -rf build
