CONFIG := signoff/daltwin.toml
TARGETS := benches/targets.toml
CORNER ?= tt

.PHONY: loop test pytest signoff osc loop-after-fall preset-hold plots

# main job: the transistor loop at 1.0 GHz, both reference duties
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# README test command
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

osc:
	for corner in tt ss ff; do signoff sim $(CONFIG) osc --corner $$corner || exit 1; done

# recorded runs outside CI
loop-after-fall:
	signoff sim $(TARGETS) loop_after_fall --corner $(CORNER) --at ref_duty=0.505

preset-hold:
	signoff sim $(TARGETS) preset_hold --corner $(CORNER) --at ref_duty=0.505

plots:
	python3 scripts/plot_tuning.py build/signoff/daltwin.sim.osc/spec/osc/tt/tuning.csv doc/tuning_curves.png
	python3 scripts/plot_lock.py build/signoff/daltwin.sim.loop/spec/loop doc/lock_transient.png
