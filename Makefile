# Kapseg: simulation, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/kapseg.toml
CORNERS := tt,slow_cold,fast_hot
BLOCK_CROSSINGS := tt slow_cold fast_hot slow_cold_hv fast_hot_lv sf_cold_lv sf_hot_lv fs_cold_lv fs_hot_lv

PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: python_packages sim test pytest signoff tc spread wake_corners core_tc startup_seeds results blocks slow_ramp \
	model model_sweeps datasheet_plots logic flow trim_scan tc_compare tc_mismatch tc_r2_plus3 wake_slow_ramp_macro ramp_ac layout extraction layout_signoff spread_shares clean

python_packages:
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet gdstk numpy matplotlib pytest

# whole circuit at tt: VREF and READY (func), AVDD current (iq), and a plot of the wake-up
sim: python_packages extraction
	signoff sim $(CONFIG) func --corner tt
	signoff sim $(CONFIG) iq --corner tt
	$(PYTHON) scripts/plot_wakeup.py build/signoff/kapseg.sim.func/spec/func/tt/func.txt build/wakeup.png

test: pytest signoff

pytest: python_packages
	$(PYTHON) -m pytest -q tests

# the drawn core alone, then the whole macro, which simulates the core's extracted layout
signoff: python_packages extraction
	signoff run signoff/bgr_core.toml -j 8
	signoff run $(CONFIG) -j 8

# long sweeps, outside CI
tc:
	signoff sim $(CONFIG) tc --corner $(CORNERS)

spread:
	signoff sim $(CONFIG) spread --corner tt

wake_corners:
	signoff sim $(CONFIG) wake --corner $(CORNERS)

# the Verilog-A model fitted at each corner and held against the transistors (each corner about 2,500 CPU s)
model: extraction
	signoff sim $(CONFIG) model --corner $(CORNERS)

# the fitted models of a model run (make model, or the sign-off run's build/signoff/kapseg/spec/model) through
# 1 K sweeps at every supply and a thousand mismatch samples from ten seeds of core_tc.sp
MODEL_RUN ?= build/signoff/kapseg.sim.model/spec/model
model_sweeps:
	$(PYTHON) scripts/model_sweeps.py $(MODEL_RUN)/tt/kapseg_model.params $(MODEL_RUN)/slow_cold/kapseg_model.params \
	  $(MODEL_RUN)/fast_hot/kapseg_model.params --seeds 10 --samples 1000

# the datasheet's curves from a sign-off run and the model's sweeps
SIGNOFF_SPEC ?= build/signoff/kapseg/spec
datasheet_plots:
	$(PYTHON) scripts/plot_datasheet.py $(SIGNOFF_SPEC) build/model_sweeps doc

# the controller: its SystemVerilog bench and reset test in Icarus, and the stock OpenROAD flow
logic:
	signoff sim $(CONFIG) logic --corner tt

flow:
	$(PYTHON) scripts/flow.py

doc/kapseg_ctrl_layout.png: build/flow/results/ihp-sg13g2/kapseg_ctrl/base/6_final.gds scripts/plot_layout.py
	klayout -zz -r scripts/plot_layout.py -rd gds=$< -rd png=$@ -rd size=600

# the analog part over temperature with every unit held off, at each corner
core_tc:
	$(PYTHON) scripts/core_tc.py tt --vdd 3.3
	$(PYTHON) scripts/core_tc.py slow_cold --vdd 1.8
	$(PYTHON) scripts/core_tc.py fast_hot --vdd 3.6

# core start-up on the 30 mismatch seeds of the spread row, at tt and slow_cold, one target per crossing
# so that make -j2 runs them side by side; each crossing's figures go to build/startup_seeds_CROSSING.txt
startup_seeds: startup_seeds_tt startup_seeds_slow_cold

startup_seeds_%:
	rm -f build/startup_seeds_$*.txt
	for seed in $$(seq 1 30); do \
	  $(PYTHON) scripts/blockrun.py benches/blocks/core_start.sp $* --mismatch --seed $$seed --tag _seed$$seed \
	    >> build/startup_seeds_$*.txt || exit 1; \
	done

# every figure of the signoff sim runs in build/, as Markdown
results:
	$(PYTHON) scripts/results_table.py build/signoff

# every block bench at the crossings of the specification's ranges
# every run is made and printed; the target fails at the end if any run failed
blocks:
	status=0; \
	for deck in comparator core_start dvdd_sense level_shift loop_core slow_ramp startup_release; do \
	  for crossing in $(BLOCK_CROSSINGS); do \
	    $(PYTHON) scripts/blockrun.py benches/blocks/$$deck.sp $$crossing || status=1; \
	  done; \
	done; \
	for crossing in $(BLOCK_CROSSINGS); do \
	  for temp in -40 27 125; do \
	    $(PYTHON) scripts/blockrun.py benches/blocks/units_dc.sp $$crossing --temp $$temp || status=1; \
	  done; \
	done; \
	exit $$status

# the spread with mismatch on one group of devices at a time, ten seeds each, analog part at tt
spread_shares:
	for group in npn pair sinks loads ota_rest mirror resistors; do \
	  $(PYTHON) scripts/spread_shares.py $$group --seeds 10 --jobs 2 || exit 1; \
	done

slow_ramp:
	$(PYTHON) scripts/blockrun.py benches/blocks/slow_ramp.sp fast_hot_lv

# every trim code of the analog part at 27 C and 3.3 V beside the code that the benches compute
trim_scan:
	for corner in tt slow_cold fast_hot; do \
	  $(PYTHON) scripts/macro_run.py trim_scan $$corner || exit 1; \
	done

# the tc bench's short runs against the whole-macro points that the bench took before, on the circuit of
# f0f536e (the core as drawn up to 175cb0c), at tt and at slow_cold, 1.8 V
TC_WHOLE_MACRO := tests/cases/tc/whole_macro_f0f536e.md
tc_compare:
	$(PYTHON) scripts/macro_run.py tc tt
	$(PYTHON) scripts/macro_run.py tc slow_cold --vdd 1.8
	$(PYTHON) scripts/tc_compare.py build/macro/tc/tt_3.3v_27c/figures.txt $(TC_WHOLE_MACRO) tt
	$(PYTHON) scripts/tc_compare.py build/macro/tc/slow_cold_1.8v_-40c/figures.txt $(TC_WHOLE_MACRO) slow_cold_vdd_1.8

# tc at tt and 3.3 V on the first five mismatch seeds of the spread row, each part trimmed on its own
# one target per seed, so that make -j runs them side by side
TC_SEEDS := 1 2 3 4 5
tc_mismatch: $(addprefix tc_mismatch_,$(TC_SEEDS))

tc_mismatch_%:
	KAPSEG_TC_JOBS=1 $(PYTHON) scripts/macro_run.py tc tt --vdd 3.3 --mismatch --seed $*

# tc at tt and 3.3 V on a schematic copy of bgr_core with R2 (both of its parts on both sides) 3 % longer:
# the slope that the 27 C trim cannot hide
tc_r2_plus3: build/r2_plus3/bgr_core.spice
	KAPSEG_TC_JOBS=1 $(PYTHON) scripts/macro_run.py tc tt --vdd 3.3 --core $< --tag _r2_plus3

build/r2_plus3/bgr_core.spice: ip/bgr_core.spice scripts/scale_param.py
	$(PYTHON) scripts/scale_param.py $< $@ r2top_um r2bot_um --factor 1.03

# VREF's term in dAVDD/dt (an AC run of VREF against AVDD at the closed loop's operating point), as the
# offset it gives on the wake bench's 100 us ramp to 3.3 V, at each corner's temperature
ramp_ac:
	for corner in tt slow_cold fast_hot; do \
	  $(PYTHON) scripts/macro_run.py ramp_ac $$corner --vdd 3.3 || exit 1; \
	done

# a 10 ms AVDD ramp to 1.8 V at 125 C on the whole macro with the controller, EN high
wake_slow_ramp_macro:
	for corner in tt slow_cold fast_hot; do \
	  $(PYTHON) scripts/macro_run.py wake_slow_ramp $$corner --vdd 1.8 --temp 125 || exit 1; \
	done

# drawn bgr_core: the PCell variants it needs, then the layout, read from ip/bgr_core.spice
layout: python_packages build/gds/bgr_core.gds

# what the whole macro's benches simulate of the drawn core
extraction: layout build/extracted/bgr_core_reduced.spice

# Magic's extraction of the core, with its smallest coupling capacitors moved to ground
build/extracted/bgr_core_reduced.spice: build/gds/bgr_core.gds scripts/reduce_extraction.py
	signoff extract signoff/bgr_core.toml bgr_core
	$(PYTHON) scripts/reduce_extraction.py build/extracted/bgr_core.spice $@ --cell bgr_core

build/layout/pcells.json: ip/bgr_core.spice layout/bgr_core.py
	$(PYTHON) layout/bgr_core.py --requests $@

build/layout/pcells.gds: build/layout/pcells.json layout/pcells.py
	klayout -zz -r layout/pcells.py -rd requests=$< -rd output=$@

build/gds/bgr_core.gds: build/layout/pcells.gds ip/bgr_core.spice layout/bgr_core.py
	$(PYTHON) layout/bgr_core.py --cache build/layout/pcells.gds --gds $@

doc/bgr_core_layout.png: build/gds/bgr_core.gds scripts/plot_layout.py
	klayout -zz -r scripts/plot_layout.py -rd gds=$< -rd png=$@ -rd size=1000

layout_signoff: layout
	signoff run signoff/bgr_core.toml

clean:
	rm -rf build
