# ------------------------------------------------------------------
# Makefile   build, simulate and sign off the fujclamp rail clamp
# ------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := idle hbm hbm_negative ramp_fast ramp_slow overshoot turnon powered step second model
CROSSINGS := slow_cold_bcs slow_hot_bcs fast_hot_wcs fast_cold_wcs fast_hot_low
LV_BENCHES := idle hbm hbm_negative ramp_fast ramp_slow overshoot turnon powered step second
CORNER  ?= tt

.PHONY: all setup build gds model rules pytest signoff pending test sim crossings crossings-lv leakage-temperature ramp-time step-fire lv-switch-size kit-clamp lv-compare plots well-network pnp-scaling lv-leakage-check clean

all: build

# ------------------------------------------------------------------
# machine set-up
# ------------------------------------------------------------------
setup:
	bash scripts/setup.sh

# ------------------------------------------------------------------
# build
# ------------------------------------------------------------------
# The circuits are netlists. The drawn cells are built from their Magic
# scripts into build/gds, then every configuration is read.
# Each drawn cell is signed off on its own extraction: signoff's extract
# (with the folded netlist's path emptied, since it does not exist yet),
# folded back into the schematic's device form.
DRAWN   := $(patsubst layout/%.tcl,%,$(wildcard layout/fujclamp_*.tcl))
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
FOLDED  := $(DRAWN:%=build/folded/%.spice)

build: gds model
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

gds: $(LAYOUTS) $(FOLDED)

# The model bench compiles its own copy in each run; this one shows that
# the model builds.
model: build/model/fujclamp.osdi

build/model/fujclamp.osdi: model/fujclamp.va
	@mkdir -p $(@D)
	openvaf $< -o $@

.SECONDARY: $(DRAWN:%=build/extracted/%.spice)

build/gds/%.gds: layout/%.tcl layout/common.tcl scripts/magic_gds.sh scripts/gds_resistor_layers.py
	bash scripts/magic_gds.sh $*

build/extracted/%.spice: build/gds/%.gds circuits/%.sp signoff/%.toml
	signoff extract -D folded= signoff/$*.toml $*

build/folded/%.spice: build/extracted/%.spice scripts/fold_extracted.py
	$(PYTHON) scripts/fold_extracted.py circuits/$*.sp $< $@

# Magic does not see the kit's ESD diodes, and signoff's extract refuses a
# cell that holds one. Such a cell takes its wiring capacitance from Magic
# and its devices from the kit's KLayout deck; signoff's lvs matches it.
ESD_CELLS := fujclamp_reverse_unit

$(ESD_CELLS:%=build/extracted/%.spice): build/extracted/%.spice: build/gds/%.gds scripts/extract_esd.sh
	bash scripts/extract_esd.sh $*

$(ESD_CELLS:%=build/folded/%.spice): build/folded/%.spice: build/extracted/%.spice scripts/fold_extracted.py
	$(PYTHON) scripts/fold_extracted.py --devices build/extracted/$*.devices.cir circuits/$*.sp $< $@

# ------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

# The kit's deck checks LU.b only for N+ areas with no part near a tie, and
# counts a bare p+ area as one; the own script measures every point.
rules: gds
	$(PYTHON) scripts/layout_rules.py $(LAYOUTS)

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "--- signoff/pending ---"; cat signoff/pending

# signoff validates every configuration first, so test does not build again.
test: pytest
	@status=0; $(MAKE) --no-print-directory rules || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# ------------------------------------------------------------------
# design loop
# ------------------------------------------------------------------
sim:
	@for bench in $(BENCHES); do \
	  signoff sim signoff/fujclamp.toml $$bench --corner $(CORNER) --samples 0 || exit 1; done

# Every bench at the crossed corners of crossings/, outside CI: the clamp's
# benches, then each drawn cell's unit bench. signoff sim judges every row
# at every corner, the typical-only quiescent row too, so every run goes
# ahead and those that returned non-zero are listed at the end.
UNITS := $(patsubst crossings/%_crossings.toml,%,$(filter-out crossings/fujclamp_crossings.toml crossings/fujclamp_lv_crossings.toml,$(wildcard crossings/fujclamp_*_crossings.toml)))

crossings: gds
	@failed=""; for corner in $(CROSSINGS); do for bench in $(BENCHES); do \
	  signoff sim crossings/fujclamp_crossings.toml $$bench --corner $$corner --samples 0 \
	    || failed="$$failed $$bench/$$corner"; done; done; \
	for unit in $(UNITS); do \
	  bench=$$(sed -n 's/^name *= *"\(unit_[a-z_]*\)"/\1/p' signoff/$$unit.toml); \
	  [ -n "$$bench" ] || { echo "crossings: no unit bench in signoff/$$unit.toml"; exit 1; }; \
	  for corner in $(CROSSINGS); do \
	    signoff sim crossings/$${unit}_crossings.toml $$bench --corner $$corner --samples 0 \
	      || failed="$$failed $$bench/$$corner"; done; done; \
	if [ -n "$$failed" ]; then echo "crossings: non-zero exit from$$failed"; exit 1; fi; \
	echo "crossings: every run returned zero"

# The 1.2 V clamp's benches at its own crossed corners (crossings/corners_lv.toml),
# outside CI. No cell of it is drawn yet, so this needs no build. Its idle
# runs at the two hot ff crossings return non-zero on the typical-only
# quiescent row, as above.
crossings-lv:
	@failed=""; for corner in $(CROSSINGS); do for bench in $(LV_BENCHES); do \
	  signoff sim crossings/fujclamp_lv_crossings.toml $$bench --corner $$corner --samples 0 \
	    || failed="$$failed $$bench/$$corner"; done; done; \
	if [ -n "$$failed" ]; then echo "crossings-lv: non-zero exit from$$failed"; exit 1; fi; \
	echo "crossings-lv: every run returned zero"

# Supply current from -20 to 70 C at the fast corner on the extracted cells,
# outside CI. The table and plot are written even where a run gave no
# figure, and the target then fails.
leakage-temperature: gds
	@status=0; \
	$(PYTHON) scripts/leakage_temperature.py sweeps/leakage_temperature.toml doc/leakage_temperature.csv || status=1; \
	$(PYTHON) scripts/plot_leakage.py doc/leakage_temperature.csv doc/leakage_temperature.png || status=1; \
	exit $$status

# The fastest supply ramp that leaves each clamp off at each corner, outside
# CI: the 3.3 V clamp on its extracted cells, the 1.2 V one on its
# schematic. Both tables are written before the target fails on either.
ramp-time: gds
	@status=0; \
	$(PYTHON) scripts/ramp_time.py sweeps/ramp_time.toml doc/ramp_time.md || status=1; \
	$(PYTHON) scripts/ramp_time.py sweeps/ramp_time_lv.toml doc/ramp_time_lv.md || status=1; \
	exit $$status

# The smallest supply step from the top of the range that fires each clamp,
# at each corner, outside CI. The tables are written even where a run gave
# no figure, and the target then fails.
step-fire: gds
	@status=0; \
	$(PYTHON) scripts/step_fire.py sweeps/step_fire.toml doc/step_fire.md || status=1; \
	$(PYTHON) scripts/step_fire.py sweeps/step_fire_lv.toml doc/step_fire_lv.md || status=1; \
	exit $$status

# The LV clamp with 14 to 20 switch units on the schematic, outside CI:
# variant tops and benches are written to build/lv_switch_size at run time.
# The table is written even where a run gave no figure, and the target
# then fails.
lv-switch-size:
	$(PYTHON) scripts/lv_switch_size.py sweeps/lv_switch_size.toml doc/lv_switch_size.md

# The kit's own 3.3 V rail clamp on the clamp's benches, beside fujclamp in
# the same signoff sim, outside CI. The copy of the kit's netlist and the
# variant benches are written to build/kit_clamp at run time. The table is
# written even where a run gave no figure, and the target then fails.
kit-clamp: gds
	$(PYTHON) scripts/kit_clamp.py doc/kit_clamp.md

# The 1.2 V clamp's LV switch against a thick-oxide switch of the same window
# and the kit's core-supply clamp, on the schematic, outside CI.
lv-compare:
	$(PYTHON) scripts/lv_compare.py doc/lv_compare.md

plots:
	$(PYTHON) scripts/plot_hbm.py build/signoff/fujclamp/spec/hbm doc/hbm.png
	$(PYTHON) scripts/plot_overshoot.py build/signoff/fujclamp/spec/overshoot doc/overshoot.png
	$(PYTHON) scripts/plot_powered.py build/signoff/fujclamp/spec/powered doc/powered.png
	$(PYTHON) scripts/plot_model.py build/signoff/fujclamp/spec/model doc/peak_level.png doc/clamp_iv.png
	$(PYTHON) scripts/plot_layout.py doc/layout.png $(LAYOUTS)

# Diode unit current with the kit's bulk network and without it, outside CI.
well-network:
	$(PYTHON) scripts/well_network.py

# One-device leakage of the PNP estimate against the kit's pnpMPA and well
# diodes, and the idle bench with a small gmin, outside CI.
pnp-scaling: gds
	$(PYTHON) scripts/pnp_scaling.py

# The kit's sg13_lv inverter alone in ngspice against the leakage of the
# kit's Liberty at its three corners, outside CI.
lv-leakage-check:
	$(PYTHON) scripts/lv_leakage_check.py doc/lv_leakage_check.md

clean:
	rm -rf build .pytest_cache tests/__pycache__ measure/__pycache__
