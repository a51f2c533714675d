CONFIG := signoff/modulator.toml
DRAWN := signoff/integrator1.toml
PYTHON := python3
# Every drawn leaf, each from its own script but OTA1 and the network, which layout/integrator1.py draws
# with their parent.
LEAVES := ota1 integrator1_network bias clock_generator dac_driver
SCRIPTS := integrator1 bias clock_generator dac_driver
GDS := $(LEAVES:%=build/gds/%.gds) build/gds/integrator1.gds

.PHONY: sim test unit layout extracted rules plot signoff pending crossings offset_sweep reset_sweep model_runs datasheet_plots datasheet_table

# Every goal but these draws, extracts or simulates with the kit, so make stops at once without it.
WITHOUT_KIT := unit pending datasheet_plots datasheet_table
ifneq ($(filter-out $(WITHOUT_KIT),$(or $(MAKECMDGOALS),sim)),)
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2),)
$(error PDK_ROOT ($(or $(PDK_ROOT),unset)) holds no ihp-sg13g2 kit)
endif
endif

sim: extracted
	signoff sim $(CONFIG) modulator_dc --corner tt

unit:
	$(PYTHON) -m pytest -q tests

layout:
	for script in $(SCRIPTS); do $(PYTHON) layout/$$script.py || exit 1; done

# The drawn leaves as Magic extracts them, with the fingers of each schematic device joined into one
# device: sign-off simulates these netlists in the modulator's benches.
extracted: layout
	signoff extract layout/leaves.toml $(LEAVES)
	for leaf in $(LEAVES); do \
		$(PYTHON) layout/merge_fingers.py $$leaf build/extracted/$$leaf.spice build/merged/$$leaf.spice cells/$$leaf.spice \
			|| exit 1; \
	done

rules: layout
	$(PYTHON) layout/rules.py $(GDS)

plot: layout
	$(PYTHON) layout/plot.py build/gds/integrator1.gds doc/integrator1_layout.png

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The two configurations run side by side, each into its own log, which is printed whole once both end.
signoff: pending extracted
	mkdir -p build
	signoff run $(DRAWN) > build/signoff_drawn.log 2>&1 & drawn=$$!; \
	signoff run $(CONFIG) > build/signoff_modulator.log 2>&1; modulator=$$?; \
	wait $$drawn; drawn=$$?; \
	cat build/signoff_drawn.log build/signoff_modulator.log; \
	test $$drawn -eq 0 -a $$modulator -eq 0

test: unit rules signoff

# SWEEPS OUTSIDE CI
# Runs on at most four cores, each target in its own folder under build/sweeps. The crossings and the
# reset sweep simulate the drawn leaves of integrator 1 extracted, the offset spreads the schematics.
SWEEPS := benches/sweeps.toml
CROSSINGS := ss_cold_bcs,ff_hot_3v0_wcs,ff_cold_3v6_wcs,ss_hot_bcs
SWEEP := signoff sim $(SWEEPS) -j 4
RST_EDGES_TT := 6.0246,6.25,6.5041,6.5143,6.5246,6.75,6.9918,6.9959,6.9980,7.0,7.0020,7.0041,7.0061,7.0082,7.0123,7.0246
RST_EDGES_CORNERS := 6.5041,6.5246,6.9980,7.0020,7.0082,7.0246

crossings: extracted
	$(SWEEP) ota1_dc integrator1_loop integrator2_loop integrator_start integrator1_settle comparator_decide modulator_dc \
		--corner $(CROSSINGS) --samples 0 --out build/sweeps/crossings
	$(SWEEP) comparator_decide --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/sweeps/comparator_corners

offset_sweep:
	$(SWEEP) --schematic ota1_offset --corner tt --out build/sweeps/ota1_offset
	$(SWEEP) --schematic comparator_offset --corner tt --out build/sweeps/comparator_offset

reset_sweep: extracted
	$(SWEEP) reset_sweep --corner tt --at rst_edge=$(RST_EDGES_TT) --out build/sweeps/reset_tt
	$(SWEEP) reset_sweep --corner ss_cold,ff_cold --at rst_edge=$(RST_EDGES_CORNERS) --out build/sweeps/reset_corners

# MODEL AND TRANSFER RUNS FOR THE DATASHEET
# SNDR against the tone's level at tt and at ss_hot (the lowest gain, the most OTA noise and the
# hottest kT/C), the model's count against DC input, and seven transistor runs beside it. record.py
# copies the tables into doc/data.
TRANSFER_POINTS := -0.9,-0.6,-0.3,0,0.3,0.5,0.9

model_runs: extracted
	$(SWEEP) model_amplitude --corner tt,ss_hot --out build/sweeps/model_amplitude
	$(SWEEP) model_counts --corner tt --out build/sweeps/model_counts
	$(SWEEP) modulator_transfer --corner tt --samples 0 --at vin=$(TRANSFER_POINTS) --at test=0 --out build/sweeps/transfer_points
	$(PYTHON) model/record.py build/sweeps doc/data

datasheet_plots:
	$(PYTHON) doc/plots.py build/sweeps doc/data doc

# The datasheet's figure table from the values of the last `make test`
datasheet_table:
	$(PYTHON) doc/figures.py doc/figures.inc signoff/modulator.toml=build/signoff/modulator/spec/values.csv \
		signoff/integrator1.toml=build/signoff/integrator1/spec/values.csv

