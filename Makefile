# Cutwell jobs

CORNER ?= tt
CONFIG = signoff/cutwell.toml
BENCHES = function sfdr ripple vgs pedestal pedestal_core stability clocks sampling_shift switch stress model startup
PYTHON ?= python3
# Python with the klayout module, for the layout and the LU.b measurement
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: sim test pytest lock deps layout lub $(BENCHES) logic flow ripple-reltol sfdr-reltol model-speed generated clean supply-ripple clock-supply plots datasheet pedestal-whole pedestal-offsets start-mismatch vgs-nodes

# Install the Python packages that the scripts and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

# Run the function bench at one corner and print its figures
sim: deps function

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run the sequencer's testbench and reset test, or take it through the OpenROAD flow into build/flow
logic flow:
	signoff sim $(CONFIG) $@

# Rerun the ripple bench with reltol cut tenfold; the spur must move by less than 0.5 dB
ripple-reltol:
	$(PYTHON) scripts/reltol_rerun.py --config $(CONFIG) --corner $(CORNER)

# Rerun the sfdr bench with reltol cut tenfold, which tells the worst spur from the simulator's
# error where floor_dbc lies within about 10 dB of it (ss_cold); CI does not run it
sfdr-reltol: layout
	$(PYTHON) scripts/reltol_rerun.py --config $(CONFIG) --corner $(CORNER) --bench sfdr --figure sfdr_dbc

# Time the model against the sfdr deck on the same 64-sample record at tt and print the ratio; CI does not run it
model-speed: layout
	$(PYTHON) scripts/model_speed.py

# Run the whole-circuit pedestal bench, 30 fixed-seed samples at tt, two at a time; CI does not run it
pedestal-whole:
	signoff sim config/pedestal_whole.toml pedestal --corner tt -j 2

# Run both pedestal benches at tt with and without the kit's MOS length and width offsets, 30 samples each; CI does not run it
pedestal-offsets: layout
	signoff sim signoff/cutwell.toml pedestal pedestal_core --corner tt --samples 30 -j 2 --out build/pedestal_offsets/kit
	signoff sim config/pedestal_offsets.toml pedestal pedestal_core --corner tt --samples 30 -j 2 --out build/pedestal_offsets/zero

# Rerun the sfdr deck at ss_cold with its first two fixed-seed mismatch samples, three at a time; the
# second sample once stopped at 0.84 ns of the clock supply's ramp. CI does not run it.
start-mismatch: layout
	signoff sim $(CONFIG) sfdr --corner ss_cold --samples 2 -j 3 --out build/start_mismatch

# Rerun the vgs deck at one corner with the P half's plates written out, and print what C_X gives up in each track; CI does not run it
vgs-nodes: layout
	signoff sim config/vgs_nodes.toml vgs_nodes --corner $(CORNER) -j 1 --out build/vgs_nodes
	$(PYTHON) scripts/vgs_nodes.py build/vgs_nodes/spec/vgs_nodes/$(CORNER)/nodes.txt

# Run the clock supply spur at the three corners, three simulations at a time; CI runs its worst corner alone
clock-supply: layout
	signoff sim $(CONFIG) clock_supply --corner tt,ss_cold,ff_hot -j 3 --out build/clock_supply

# Measure the ripple that each supply may carry, at the three corners, six simulations at a time; CI does not run it
supply-ripple: layout
	signoff sim config/supply_ripple.toml supply_ripple --corner tt,ss_cold,ff_hot -j 6 --out build/supply_ripple || \
	  echo "signoff sim exits non-zero while any amplitude misses its row, so the figures decide"
	$(PYTHON) scripts/supply_ripple.py --values build/supply_ripple/spec/values.csv

# Draw the datasheet's plots from the tt runs of signoff sim, or from RUN, a spec folder such as build/signoff/cutwell/spec
plots: deps
	$(PYTHON) scripts/plots.py $(if $(RUN),--run $(RUN) --model $(RUN)/ripple/tt/model.txt) --supply-ripple build/supply_ripple/spec/values.csv

# Write the datasheet's tables from its figures file
datasheet:
	$(PYTHON) scripts/datasheet_tables.py write

# Run the sfdr, block and core benches once at the four crossing corners, two simulations at a time
CROSSING_CORNERS = ss_cold_high,ff_hot_low,ss_bcs,ff_wcs
.PHONY: crossings
crossings: layout
	status=0; \
	signoff sim config/crossings.toml sfdr clocks switch stability --corner $(CROSSING_CORNERS) -j 2 --out build/crossings || status=1; \
	signoff sim config/th_core_crossings.toml core --corner $(CROSSING_CORNERS) -j 2 --out build/crossings_core || status=1; \
	exit $$status

# Regenerate the switch bench and the function bench's stress probes from the schematics
generated:
	$(PYTHON) scripts/switch_bench.py

# Draw the core, the VB generator and the clock generator from the kit's PCells into build/gds
layout:
	$(LAYOUT_PYTHON) layout/th_core.py
	$(LAYOUT_PYTHON) layout/vb_generator.py
	$(LAYOUT_PYTHON) layout/clock_generator.py

# Measure LU.b on the drawn blocks as the specification states it
lub: layout
	$(LAYOUT_PYTHON) scripts/lub_check.py build/gds/th_core.gds th_core
	$(LAYOUT_PYTHON) scripts/lub_check.py build/gds/vb_generator.gds vb_generator
	$(LAYOUT_PYTHON) scripts/lub_check.py build/gds/clock_generator.gds clock_generator

pytest: deps
	$(PYTHON) -m pytest -q tests

lock:
	signoff lock

# Run the kit's antenna rules on the drawn cells, one thread, into build/antenna
ANTENNA_CELLS ?= th_core vb_generator clock_generator
.PHONY: antenna
antenna: layout
	$(LAYOUT_PYTHON) scripts/antenna_check.py build/gds --cells $(ANTENNA_CELLS) --out build/antenna

# Run the script tests, then every configuration in signoff/
test: pytest lock layout lub antenna
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
