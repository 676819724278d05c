CONFIG := signoff/daltwin.toml
TARGETS := benches/targets.toml
CORNER ?= tt

.PHONY: loop test pytest signoff osc loop-after-fall preset-hold loop-full blocks plots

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

# full transistor settling, for its run time
loop-full:
	signoff sim $(TARGETS) loop_full --corner $(CORNER) --at ref_duty=0.505

# block decks at every corner
blocks:
	for bench in cp bias pfd refrx obuf div; do \
	  for corner in tt ss ff; do signoff sim $(TARGETS) $$bench --corner $$corner || exit 1; done; done

plots:
	python3 scripts/plot_tuning.py build/signoff/daltwin.sim.osc/spec/osc/tt/tuning.csv --labels tt --out doc/tuning_curves.png
	rm -rf build/plots && mkdir -p "build/plots/every block on transistors" "build/plots/settling run, ring and divider fitted"
	cp build/signoff/targets.sim.loop_full/spec/loop_full/tt_ref_duty_0.505/phase_error.csv "build/plots/every block on transistors/"
	cp build/signoff/daltwin.sim.loop/spec/loop/tt_ref_duty_0.505/phase_error.csv "build/plots/settling run, ring and divider fitted/"
	python3 scripts/plot_lock.py build/plots doc/lock_transient.png "lock from preset at tt, duty 50.5%, 1.0 GHz, schematic"
