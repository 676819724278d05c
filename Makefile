CONFIG := signoff/daltwin.toml
TARGETS := benches/targets.toml
CROSSINGS := benches/crossings.toml
CORNER ?= tt

PYTHON ?= python3

.PHONY: setup loop noise test pytest signoff logic model preset-sequence preset-crossings preset-gates osc loop-after-fall preset-hold loop-full lock-convergence lock-sequence loop-settle blocks plots stage-ratio osc-crossings flow model-time power-up control-headroom

# python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# main job: the transistor loop at 1.0 GHz, both reference duties
loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)

# jitter estimate, at ss unless CORNER is given; phase noise by source in phase_noise.csv of the run folder
noise: CORNER = ss
noise: setup
	signoff sim $(CONFIG) noise --corner $(CORNER)

# README test command
test: setup
	$(MAKE) pytest
	$(MAKE) signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# control logic: cocotb bench around the loop model, and the Icarus reset test
logic: setup
	$(PYTHON) benches/logic.py

# control logic through the stock OpenROAD flow, timed at the slow and fast corners (build/flow)
flow: setup
	$(PYTHON) benches/flow.py

# loop model on the nominal parameter file, with the enable and mode-switch sweeps
model:
	$(PYTHON) -m daltwin.model tests/cases/model_nominal.toml --sweeps

osc:
	for corner in tt ss ff; do signoff sim $(CONFIG) osc --corner $$corner || exit 1; done

# recorded runs outside CI
loop-after-fall:
	signoff sim $(TARGETS) loop_after_fall --corner $(CORNER) --at ref_duty=0.505

preset-hold:
	signoff sim $(TARGETS) preset_hold --corner $(CORNER) --at ref_duty=0.505

# preset settling through the gain measure's taps; AT sets temperature or supply, for example AT=temp=-40
preset-sequence:
	signoff sim $(TARGETS) preset_sequence --corner $(CORNER) $(foreach at,$(AT),--at $(at))

# the oscillator bench at every crossing of process, supply, passives and temperature end (build/osc_crossings)
# ONLY=NAME[,NAME] runs some of them, WORKERS=N sets how many run at a time (each runs 2 ngspice)
osc-crossings: setup
	$(PYTHON) scripts/osc_crossings.py $(if $(ONLY),--only $(ONLY)) $(if $(WORKERS),--workers $(WORKERS))

# the preset sequence at the four crossings
preset-crossings:
	signoff sim $(CROSSINGS) preset_sequence --corner slow_cold,fast_hot,slow_low_passives,fast_high_passives

# bias and fixed gates from en rising with the filter bypass, at ss and at slow and cold
power-up:
	signoff sim $(TARGETS) power_up --corner ss
	signoff sim $(CROSSINGS) power_up --corner slow_cold

# the control diode's headroom at ss and at slow and cold, both controls at 1.35 V
control-headroom:
	signoff sim $(TARGETS) control_headroom --corner ss
	signoff sim $(CROSSINGS) control_headroom --corner slow_cold

# filter preset gates and ladder taps from operating points, at the corners and the crossings
preset-gates:
	signoff sim $(CROSSINGS) preset_gates --corner tt,ss,ff,slow_cold,fast_hot,slow_low_passives,fast_high_passives

# full transistor settling, for its run time
loop-full:
	signoff sim $(TARGETS) loop_full --corner $(CORNER) --at ref_duty=0.505

# the whole lock sequence at 20, 10 and 5 ps, each from its own start
lock-convergence:
	signoff sim $(TARGETS) lock_convergence --corner $(CORNER) --at ref_duty=0.505

# the loop bench's block runs and lock sequence alone at 20 ps, both duties, with each segment's CPU time
lock-sequence:
	signoff sim $(TARGETS) lock_sequence --corner $(CORNER) --at ref_duty=0.495,0.505 -j 2

# the loop bench's block runs and settling run alone
loop-settle:
	signoff sim $(TARGETS) loop_settle --corner $(CORNER) --at ref_duty=0.505

# block decks at every corner
blocks:
	for bench in cp cp_compliance lf bias pfd refrx obuf div; do \
	  for corner in tt ss ff; do signoff sim $(TARGETS) $$bench --corner $$corner || exit 1; done; done

# one ring stage drawn and extracted, then a ring of it timed against the schematic stage's ring
stage-ratio:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl
	$(PYTHON) benches/stage_ratio.py --corner $(CORNER)

# README plots from the last whole sign-off run (build/signoff/daltwin)
plots:
	python3 scripts/plot_tuning.py build/signoff/daltwin/spec/osc/tt/tuning.csv --labels tt --out doc/tuning_curves.png
	rm -rf build/plots && mkdir -p "build/plots/settling run, ring and divider fitted" "build/plots/loop model"
	cp build/signoff/daltwin/spec/loop/tt_ref_duty_0.505/phase_error.csv "build/plots/settling run, ring and divider fitted/"
	cp build/signoff/daltwin/spec/loop/tt_ref_duty_0.505/model_phase_error.csv "build/plots/loop model/phase_error.csv"
	python3 scripts/plot_lock.py build/plots doc/lock_transient.png "lock from preset at tt, duty 50.5%, 1.0 GHz, schematic"
	python3 scripts/plot_noise.py build/signoff/daltwin/spec/noise/ss --out doc/phase_noise.png \
	  --title "Phase noise by source at ss, dual-edge, 1.0 GHz, schematic, estimate"

# CPU time of the model's work per parameter file against an earlier commit, figures compared
# (a benchmark, not a test); MODEL_FILES adds the channel files of a model bench run
AGAINST ?= f6f68a2
MODEL_FILES ?=
model-time:
	$(PYTHON) scripts/model_time.py tests/cases/model_nominal.toml tests/cases/model_curves.toml tests/cases/model_dual_200ua.toml $(MODEL_FILES) --against $(AGAINST)
