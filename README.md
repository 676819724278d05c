# Daltwin

Daltwin is a 0.8 to 1.0 GHz transmit clock PLL for the half-rate serializer of a serial-link
transmitter, on SKY130 at 1.8 V. It multiplies a 50 MHz reference by 16, 18 or 20. The rising and
the falling reference edges each drive their own phase detector and charge pump. Both pumps share
one integrating capacitor and each drives its own proportional resistor and ripple capacitor, whose
top nodes are the two fine controls of one three-stage current-starved ring. The two pumps act half
a reference period apart, so ripple that both make alike lands at 100 MHz and the 50 MHz spur
cancels. A five-bit capacitor bank sets the band, and a mode bit turns the falling-edge pump off
(fallback). Every analog block is hand-written SPICE on the kit's devices. SystemVerilog logic on
the reference clock starts the loop, searches the band, trims the pump current to hold the
bandwidth, and watches lock.

```
 ref_in ─► refrx ─┬─ ref ───► pfd_a ─► cp_a ─► va ──┐
                  ├─ ref_b ─► pfd_b ─► cp_b ─► vb ──┤   lf: 60 kOhm and 0.2 pF on va and on vb,
                  └─ ref_clk ─► logic               │       12 pF on vi, preset gates to vpre
                                                    ▼
   fb ◄─ div ◄── vco (3-stage ring, band[4:0], va + vb) ─► obuf ─► clk_out ─► serializer clock load
   fb_b ◄┘ ├─► fb_clk ─► logic
           └─► good ───► logic (win taken on the reference's rise, re-latched on its fall)
   bias ─► ring fixed bias (filtered, bypassed at power-up), pump unit current, preset taps
   logic ─► en, bypass, preset, tap[1:0], band[4:0], trim[5:0], ratio[1:0], dual
```

## Results

Every figure below comes from the CI run of commit a4f1fa5 (`.ci/run` on a clean clone, which runs
`signoff run signoff/daltwin.toml` and ended in `SIGNOFF PASS`), in
`build/signoff/daltwin/spec/BENCH/CORNER`, and the three plots are drawn from the same run. The
ring is not drawn yet, so every transistor figure comes from the schematic with estimated wire
loads. The flow row comes from the control logic's routed layout with its extracted parasitics.
The model rows come from the loop model run on block figures that the `model` bench measured on the
schematic at the same corner. Loop figures are given as duty 50.5% / duty 49.5%, and the
transistor loop figures come from the two-run method described below. The duty row gives the mean
and the 3 sigma ends over 10 fixed-seed mismatch samples. The jitter row is an estimate (`noise`,
described below). A row that is not met or not built yet is listed in `signoff/pending`, which CI
prints.

| Row | Limit | View | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| Lowest band at the mid tap (range_low) | at most 0.8 GHz | schematic, `osc` | 0.544 | 0.406 | 0.743 | met |
| Highest band at the mid tap (range_high) | at least 1.0 GHz | schematic, `osc` | 2.003 | 1.568 | 2.518 | met |
| Smallest adjacent-band overlap (band_overlap) | at least 3% | schematic, `osc` | 11.47 | 10.10 | 13.41 | met |
| Band held over temperature (temperature_hold) | at least 0% | schematic, `osc` | 7.40 | 5.90 | 9.79 | met |
| 50 MHz spur at 1.0 GHz, dual-edge (spur_1g0) | at most -35 dBc | schematic, `loop` | -55.3 / -54.4 | -56.1 / -55.9 | -54.2 / -54.2 | met |
| Spur at 0.8 GHz, dual-edge (spur_0g8) | at most -35 dBc | model, `model` | -55.6 | -55.0 | -54.5 | met |
| Spur at 0.9 GHz, dual-edge (spur_0g9) | at most -35 dBc | model, `model` | -54.5 | -53.7 | -53.6 | met |
| Spur in fallback, worst channel (spur_fallback) | at most -30 dBc | model, `model` | -97.5 | -90.7 | -100.6 | met |
| Static phase error, rising edge (static_phase_error) | at most 200 ps | schematic, `loop` | 6.7 / 103.4 | 15.9 / 78.5 | 17.4 / 107.9 | met |
| Duty cycle at the serializer input (duty) | 47 to 53% | schematic, `duty` | 50.03 (48.12 to 51.94) | 49.91 (47.65 to 52.16) | 49.94 (48.21 to 51.67) | met |
| Worst differential nonlinearity of the pump trim (trim_dnl) | at most 0.5 LSB | schematic, `trim` | 0.077 | 0.081 | 0.084 | met |
| Bandwidth, dual-edge, channel nearest a bound (bw_dual) | 2 to 4 MHz | model, `model` | 2.70 | 3.13 | 2.59 | met |
| Bandwidth, fallback, channel nearest a bound (bw_fallback) | 2 to 4 MHz | model, `model` | 2.79 | 3.23 | 2.67 | met |
| Bandwidth after a change of temperature (bw_swing) | 2 to 4 MHz | model, `model` | 2.35 | 3.81 | 2.27 | met |
| Phase margin, dual-edge, worst channel (pm_dual) | at least 55 deg | model, `model` | 63.9 | 64.1 | 62.6 | met |
| Phase margin, fallback, worst channel (pm_fallback) | at least 55 deg | model, `model` | 63.2 | 63.2 | 61.9 | met |
| Ratios miscounted by the divider (divider_counts) | 0 | schematic, `divider` | 0 | 0 | 0 | met |
| Lock time, dual-edge through fallback (lock_dual) | at most 3 us | model, `model` | 2.22 | 2.22 | 2.22 | met |
| Lock time, fallback (lock_fallback) | at most 5 us | model, `model` | 1.90 | 1.90 | 1.90 | met |
| Integrated jitter, 10 kHz to 25 MHz, estimate (jitter, jitter_stretch) | at most 14 ps at ss, stretch 10 | schematic and model, `noise` | | 5.05 | | met, stretch met |
| Power at 1.0 GHz with buffer and load (power) | at most 14 mW at tt | schematic, `loop` | 4.52 / 4.52 | | | met |
| Lock on transistors at tt, wander (lock_tt) | at most 25 ps | schematic, `loop` | 12.6 / 9.8 | | | met |
| Lock on transistors at every corner (lock_corners) | at most 25 ps | schematic, `loop` | 12.6 / 9.8 | 8.0 / 9.1 | 6.7 / 7.9 | met |
| Model against transistors (model_agreement) | at most 20% | model and schematic, `loop` | 6.93 / 6.72 | 3.74 / 3.62 | 9.80 / 9.56 | met |
| Logic bench failures, cases, unknown outputs after reset | 0, at least 8, 0 | RTL, `logic` | 0, 31, 0 | | | met |
| Flow: routing violations, worst setup or hold slack at the slow and at the fast corner (flow_route, flow_slack_slow, flow_slack_fast) | 0, at least 0 ns, at least 0 ns | routed layout of the logic, `flow` | 0, 0.276, 0.120 | | | met |

The spur_fallback figures are the model's, as the specification asks, and they understate the
chip. The model's pumps carry their DC up and down currents only, without the charge that the pump
switches move at each detector edge. In dual-edge mode that charge comes from both pumps half a
reference period apart and cancels at 50 MHz, but in fallback only pump A runs and nothing cancels
it, so the chip's fallback spur is higher. The transistor loop bench runs dual-edge mode only.

Other figures of the same run. The logic's trim, `round(1472 / D) - 1` from the transistor ring's
counts at the low and high taps, takes D of 92, 84 and 103 on the 1.0 GHz channel at tt, ss and ff
(`model`), and the loop bench trims 15, 17 and 14. Across the three channels the loop's bandwidth
spans 2.70 to 2.72, 3.00 to 3.13 and 2.59 to 2.62 MHz in dual-edge mode and 2.79 to 2.81, 3.11 to
3.23 and 2.67 to 2.71 MHz in fallback at tt, ss and ff. With the band and trim chosen at -40 C and
the loop run on the ring at 125 C, or the reverse, the bandwidth stays within 2.35 to 3.41, 2.50
to 3.81 and 2.27 to 3.10 MHz (bw_swing, every channel and mode, both ways). Kv on the band nearest
1.0 GHz reads 237.0 and 264.2 MHz/V at -40 and 125 C at tt, 214.3 and 237.7 at ss and 257.7 and
304.9 at ff, and the supply pushes that band by 349.8, 466.3 and 205.2 MHz/V with the controls held
(`osc`). The lock runs step 20 ps; their phase error drifts by -1.32 / -1.36 ps a cycle at tt,
-0.63 / -0.65 at ss and -0.67 / -0.16 at ff, and `good` is high at every cycle of every lock run.
The settling runs step 50 ps. The pump delivers 69.0, 74.3 and 65.7% of its DC current per unit
phase error into the filter at tt, ss and ff (pulsed pump bench in `loop`), and 77.4, 82.8 and
74.2% with the ring's input on va (`model`), whose 0.33, 0.36 and 0.31 pF of loaded C2 include the
ring's control inputs. The pump's A-against-B mismatch at 3 sigma over 10 fixed-seed samples is
1.9, 2.2 and 2.7%, inside the plan's 5%. The divider counts every ratio right on the ring at 1.0 GHz
and at its fastest setting, 2.16, 1.69 and 2.72 GHz, and `good` changes 9.59, 9.53 and 9.65 ns from
the rising edge of `ref_clk` at duty 50.5% (`divider`). The pump trim's step (LSB) is 1.29 / 1.27,
1.25 / 1.23 and 1.44 / 1.40 uA up / down in dual-edge mode at tt, ss and ff, and its worst step at
every corner is the fallback up current from code 62 to 63, short by 0.077 to 0.084 LSB (`trim`).
The routed control logic holds 2888 cells (351 flip-flops) in 22679 um2 of standard-cell area; its
worst setup slack is 1.529 ns at slow and 4.484 ns at fast, with fb_clk at 5.88 ns (the ring's
fastest setting at ff over the smallest ratio), and the worst ref_clk path keeps 6.434 ns of its
20 ns period at slow (`flow`). Pump B takes 0.25, 0.26 and 0.24 us to start when dual is set, and
switching a locked fallback loop to dual-edge mode moves the phase by at most 73, 102 and 69 ps in
the model. The jitter estimate at ss is 5.05 ps in dual-edge mode and 5.15 ps in fallback: the
ring's stage devices 4.32 ps, its control and bias network 2.01, the pumps 1.43, the filter's
resistors 0.83, the receiver, detectors and divider 0.32 and the reference crystal 0.17 ps
(`noise`). The planted faults and what catches them:

| Fault | Slip | Caught by |
|---|---|---|
| `logic_trim_truncated` | trim rounding truncated in the RTL | logic_bench, 22 failing cases |
| `cp_trim_bit4_gate` | the pump's bit 4 trim legs gated by bit 3's lines | trim_dnl, 32.86 to 32.95 LSB (`trim`) |
| `cp_trim_bit4_weight` | the pump's bit 4 trim legs at half weight | bw_dual, 1.63 MHz at ss, where the trims set bit 4 (`model`) |
| `div_swallow_dropped` | the divider's swallow decode dropped | divider_counts, 2 ratios at tt, ss and ff (`divider`) |
| `duty_tap_ratio` | the ring's output tap pfet drawn at the nfet's width | duty, 36.4 to 44.3% at the 3 sigma ends (`duty`) |

The faults' figures come from their copies in the same CI run. The layout fault is not built
until the ring is drawn (`fault_layout`).

The CI run of commit a4f1fa5 took 2394 s (40 minutes) of wall time and 14108 s (3.92 hours) of CPU
time on this 8-core machine (spec check 1546 s, faults 802 s), within the 40 minutes and 4 CPU
hours that this machine must hold, and over the specification's aim of 30 minutes and the 3 CPU
hours aimed at. The CI run of commit 12917eb, with the same benches and every figure the same, took
2476 s and 14431 s (4.01 hours), over both limits, so the run time stays listed (`ci_time`). A 2-core machine would need at least 118
minutes for that CPU time. The design notes give each bench's wall and CPU time ("Bench run
time"). Against the CI run of commit 825f204 the ring's control path was rebuilt for noise (design
notes, "Ring control rebuilt for noise"), the trim's k follows the new loaded C2, the `noise` bench
was added, and the flow times fb_clk at the ring's new fastest setting.

The lock run and every segment that finds its start step 20 ps. The whole lock sequence run at 20,
10 and 5 ps, each from its own start (`make lock-convergence` at tt and ss, duty 50.5%, commit
598b735), agrees within 0.43 ps of wander, 1.9 ps of phase error and 0.5 dB of spur, so CI keeps
20 ps (design notes, "Time step of the lock run").

![Tuning curves](doc/tuning_curves.png)

Tuning curves of every band at tt, from `osc` in the CI run of commit a4f1fa5 (schematic, three
control voltages a band), drawn by `make plots`. The grey band is 0.8 to 1.0 GHz.

![Lock transient](doc/lock_transient.png)

Phase error at the rising-edge detector after preset release at tt, duty 50.5%, 1.0 GHz, trim 15:
the settling run of the two-run method (schematic, ring and divider fitted) and the loop model on
the same start, both from `loop` in the CI run of commit a4f1fa5, drawn by `make plots`.

![Phase noise by source](doc/phase_noise.png)

Phase noise by source at ss in dual-edge mode at 1.0 GHz, an estimate from `noise` in the CI run of
commit a4f1fa5 (schematic blocks' `.noise` and the ring's impulse sensitivity, shaped by the loop
model), drawn by `make plots`.

## Start-up and calibration

The logic runs on `ref_clk`. After reset it raises `en` and holds the filter preset at the mid tap
for 1024 reference cycles while the bias settles. Through the first 512 of them it also raises
`bypass`, which shorts the resistor of the ring's fixed-bias filter so that the slow filter charges
within the wait. The last 512 cycles let the switch's charge settle before the band search counts.
Every entry to power-up (release of reset, the enable bit written high again, or a start) raises
`bypass` for 512 cycles from its first cycle, and it is low in every other state. The band search
then counts `fb_clk` over 128 reference cycles for each trial code of a binary search, with the
filter held at the mid tap, and counts the final code and its neighbour at the low and high taps. It
keeps the band whose fine range holds the target with the larger margin on its short side. The gain
measure counts at the low and high taps over 1024 cycles each, and the difference D sets the pump
trim, `trim = round(1472 / D) - 1`, where k = 1472 follows from the loop gain that 2.8 MHz needs,
the pump's measured charge per edge into the filter and Kv at lock against the gain measure's chord
(`daltwin/calibration.py`). Counting starts 8 cycles after every band or tap change. Acquire returns
the tap to mid, waits 96 cycles for C1 to settle through the preset path, and releases the filter in
fallback. If dual-edge mode is requested, dual is set after 16 consecutive good cycles. Lock is
declared after 64 consecutive good cycles in the requested mode, and lost after four cycles that are
not good or a slip of two edges between the reference and fb_clk. A loss of lock presets the filter
and starts the band search again. An Acquire time-out (1024 cycles) steps one band toward the count
error and tries once more, then stops in Fail with the codes held.

| Address | Register | Bits | Access |
|---|---|---|---|
| 0 | control | [0] enable, [1] dual request, [3:2] ratio (00 16, 01 18, 10 20), [4] start, [5] band override enable, [6] trim override enable | read and write, reset 0x000B |
| 1 | band override | [4:0] | read and write |
| 2 | trim override | [5:0] | read and write |
| 3 | status | [0] locked, [1] loss of lock (sticky, cleared by start), [2] cal_done, [3] cal_fail, [7:4] state, [8] bypass | read only |
| 4 | count | [11:0] last count window | read only |
| 5 | codes | [4:0] band, [10:5] trim, [12:11] tap, [13] preset, [14] dual, [15] en | read only |

The trim arithmetic, the band choice and the lock rule also live in Python (`daltwin/calibration.py`),
which the model uses and against which the logic bench checks the RTL for every count.

## How the loop is simulated

The full transistor loop holds about 900 MOSFETs with the serializer load, and settling it from
preset for 1.8 us takes far longer than a sign-off run may, so the `loop` bench uses two runs.

| Run | Transistor blocks | What it gives |
|---|---|---|
| settling run, 50 ps maximum step | receiver, both PFDs, both pumps, filter, bias; the ring and divider are stand-ins fitted to the transistor ring and divider at the same corner | static phase error after 1.8 us from preset release, settled va, vb and vi, and the response that the model is compared with |
| lock run, 20 ps maximum step | every block and the serializer load | 10 reference cycles started at the transistor loop's own equilibrium with a 10 ps phase offset: wander and drift, 50 MHz spur, power, the ring count per fb period, the sign of the correction, and `good` at every cycle |

Before the two runs the bench checks the transistor divider at 16, 18 and 20, searches the band as
the logic does on the transistor ring with its real taps, measures D at the low and high taps and
applies the logic's trim, and applies the pump A-against-B mismatch measured at that corner over
10 fixed-seed samples (pump A up by half, pump B down by half). Beside the settling run, one PFD
and pump drive the filter with fb moved by up to 120 ps either way, which gives the charge per
edge that the pump really delivers into the moving filter node (69% of its DC current at tt); the
model that is compared with the settling run takes it. The lock run's start is found
on transistors in short segments that carry the whole node state: a free run of two fb periods
measures the ring's frequency (made once a corner and shared by both duties), a four-cycle trial
from a seed phase gives the pumps' gain in lock and the control that puts the ring on target, and a
five-cycle check confirms the drift (design notes, "Run time of the transistor loop"). The first
of those runs starts the divider in its own state for ck and the reference low, because its latches
otherwise leave the operating point at ss to a transient search. The reference comes through 50 Ohm with 200 ps edges
at 49.5% and 50.5% duty.

The `model` bench measures every block the loop model needs at the corner (band search and gain
measure for each channel, the chosen bands' curves, pump current against output voltage at the
commanded trim in both modes with mismatch samples, the pump's charge per edge into the filter
with the ring's input (once, in dual mode at the 1.0 GHz trim, and applied to every channel and
both modes), the time pump B's up and down currents take to start when dual is set (at every
commanded trim), PFD reset width, divider delay and skew at every
ratio, R and C of the filter, and the preset's settling through the tap sequence), writes a
parameter file, and runs the model. The model advances from one detector edge to the next with the
filter solved exactly between edges (`doc/model.rst`). It runs by hand on any parameter file:

```
python3 -m daltwin.model tests/cases/model_nominal.toml
```

The `divider` bench checks the divider at 16, 18 and 20 at 1.0 GHz and on the ring at its fastest
setting at the corner (band 0, both controls at 1.35 V), prints the ratios miscounted
(`divider_errors`), and times `good` against the rising edge of `ref_clk` (`good_margin_ns`). The
`model` bench keeps the 1.0 GHz divider check for the model's divider delay and skew.

The `trim` bench steps both pumps with their bias through all 64 trim codes, up and down, in
dual-edge mode and in fallback, each output held at vdd/2, and prints the worst differential
nonlinearity over the six curves in LSB of each curve's end-point step (`dnl_lsb`).

The `flow` bench takes the control logic from RTL to routed layout through the kit's stock OpenROAD
flow for sky130hd (`flow/config.mk` and `flow/daltwin_logic.sdc`, slow and fast Liberty corners, 5%
derate, ref_clk at 20 ns, fb_clk at the ring's fastest setting over the smallest ratio, `good`
timed from the divider bench's `good_margin_ns`), then times the routed database with its extracted
parasitics at each corner and prints the routing violations and the worst setup or hold slack at
slow and at fast (design notes, "Control logic through the flow").

The ring's three stages are each starved by two pairs of devices side by side. The fixed pair
carries a current taken from the bias block's ring reference, 0.2 vdd across res_xhigh_po and
res_high_po in series, whose sum rises by about 2e-4 per K. Its gates, pfix and nfix, come from
diodes in the bias block through a filter of about 5 MOhm and 20 pF, a pole near 2 kHz, so that the
devices common to the three stages add little noise inside the loop's reach. The logic's `bypass`
shorts that filter through the first half of power-up. The control pair mirrors, at 3:1 on the
pfet side and 1.3:1 on the nfet side, the current of the two control inputs, each an lvt device
degenerated by res_xhigh_po of the pump unit's width, so the pump current times the filter's R
cancels. The resistor's 1/R rises when hot and makes up for the starved stage's lower gain (design
notes, "Ring with xhigh_po's coefficient" and "Ring control rebuilt for noise"). Every bench runs
res_xhigh_po with the foundry card's temperature coefficient, which ngspice drops (design notes,
"xhigh_po's temperature coefficient").

The `noise` bench estimates the integrated jitter at ss: the ring's impulse sensitivity function
from small charge kicks in one transient at the 1.0 GHz lock point, `.noise` of every block at its
operating points, and the loop model's transfer from each source to the output in both modes,
integrated from 10 kHz to 25 MHz. ngspice's `.noise` gives res_xhigh_po no thermal noise, so the
noise decks take each one as a plain resistor at its operating value. The figure is an estimate,
not a measured random jitter (design notes, "Jitter estimate").

The band and the trim are set once, at start-up, and kept when the part changes temperature. The
`osc` bench runs the logic's band search at -40 and 125 C for every channel and runs each end's
band at the other end at 0.45 and 1.35 V (temperature_hold), and prints Kv at both ends. The
`model` bench runs the band search and the gain measure at both ends and the loop's small signal on
the other end's ring curves, both ways, every channel and mode (bw_swing). Both take the corner's
process, supply and passives. The model bench takes the pump, filter and detector at the corner's
temperature for bw_swing.

The `duty` bench runs the ring from the bias block with its real taps, the divider on its divider
tap, the output buffer and the serializer load. It finds the band nearest 1.0 GHz at the mid tap,
sets both controls by a secant step so that the ring runs at 1.0 GHz, and measures the duty at the
serializer clock input over three cycles after one settling cycle, at 4.9 ps steps. Sign-off runs it on 10 fixed-seed
mismatch samples at each corner and judges the mean and 3 sigma.

## Running

The project needs `signoff` (the sign-off command on this machine), ngspice 45, the SKY130 PDK in
`$PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD with the stock flow in `$FLOW_HOME`, Python 3.11 and
GNU make. The Python packages (NumPy, matplotlib, pytest, cocotb) are installed by the make
targets from `requirements.txt`. Only a final line of `SIGNOFF PASS` from `signoff run` is signed
off. While rows are listed in `signoff/pending` the run ends with `SIGNOFF OPEN`, and a row failing
outside that list ends it with `SIGNOFF FAIL`.

The main job, the transistor loop at 1.0 GHz at the typical corner, both reference duties, printing
its lock figures (about 20 minutes on a free machine, one ngspice thread per duty):

```
make loop
```

The tests: pytest, then the whole sign-off run (`osc`, `model`, `trim` and `divider` at tt, ss and
ff, `loop` at tt, ss and ff at both duties, `noise` at ss, `logic` and `flow` once, `duty` at tt, ss
and ff with 10 mismatch samples each, and the planted faults), which fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.
`.ci/run` runs it and prints its wall and CPU time:

```
make test
```

Other targets run outside CI and record their results in `doc/design_notes.rst`: `make logic`
(logic bench alone), `make model` (model on the nominal parameter file with its sweeps), `make osc`,
`make blocks` (block decks at every corner), `make preset-sequence CORNER=ss` (tap sequence on
transistors), `make loop-after-fall`, `make preset-hold`, `make loop-full`, `make lock-convergence
CORNER=ss` (the whole lock sequence at 20, 10 and 5 ps), `make loop-settle CORNER=ss` (the loop
bench's block runs and settling run alone), `make osc-crossings` (the oscillator bench at all 32
crossings of process, supply, passives and temperature end), `make power-up` (the bias block and
the fixed gates from `en` rising with the filter bypass, at ss and at slow and cold), `make
control-headroom` (the control input's drain over its Vdsat with both controls at 1.35 V), `make stage-ratio CORNER=ss` (one ring stage with
its fixed and control starving devices drawn by `layout/vco.tcl` in Magic, extracted with
capacitance only, matched by Netgen and timed against the schematic stage; on commit 6d9c96b the
vco of drawn stages runs band 0 at 1.165 GHz at ss at the mid tap), `make flow` (the flow bench
alone), `make lock-sequence CORNER=ss` (the loop bench's lock sequence alone, with each segment's
CPU time), `make model-time MODEL_FILES=...` (the model's CPU time per parameter file against an
earlier commit, figures compared; a benchmark, not a test) and `make plots`. `make noise` runs the jitter estimate alone, at ss.

## Contents

| Path | What it holds |
|---|---|
| `analog/` | one subcircuit per block, and the loop top `daltwin_pll` |
| `rtl/` | the control logic, one module a file, top `daltwin_logic` |
| `benches/` | the `osc`, `model`, `loop`, `noise`, `duty`, `trim`, `logic` and `flow` benches, the shared block measurements, the divider check (`divider`), block decks, the serializer load |
| `benches/logic/` | the cocotb testbench and the Icarus reset test |
| `benches/behavioural/` | stand-ins used to close the loop, and the fitted ring and divider of the settling run |
| `daltwin/` | measurement code, the ngspice runner, the calibration arithmetic and the loop model (`daltwin/model`) |
| `layout/` | the Magic scripts that draw and extract one ring stage |
| `flow/` | the stock OpenROAD flow's configuration and constraints for the control logic, and the script that times its routed database at each corner |
| `scripts/` | the plot scripts and the model-time benchmark |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, the loop model, plots |
| `tests/` | pytest, test cases and the planted faults |
