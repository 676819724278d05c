# Daltwin

Daltwin is a 0.8 to 1.0 GHz transmit clock PLL for the half-rate serializer of a serial-link
transmitter, on SKY130 at 1.8 V. It multiplies a 50 MHz reference by 16, 18 or 20. The rising and
the falling reference edges each drive their own phase detector and charge pump. Both pumps share
one integrating capacitor and each drives its own proportional resistor and ripple capacitor, whose
top nodes are the two fine controls of one three-stage current-starved ring. The two pumps act half
a reference period apart, so ripple that both make alike lands at 100 MHz and the 50 MHz spur
cancels. A five-bit capacitor bank sets the band, and a mode bit turns the falling-edge pump off
(fallback). Every analog block is hand-written SPICE on the kit's devices.

```
 ref_in ─► refrx ─┬─ ref ───► pfd_a ─► cp_a ─► va ──┐
                  ├─ ref_b ─► pfd_b ─► cp_b ─► vb ──┤   lf: 60 kOhm and 0.2 pF on va and on vb,
                  └─ ref_clk ─► logic               │       12 pF on vi, preset gates to vpre
                                                    ▼
   fb ◄─ div ◄── vco (3-stage ring, band[4:0], va + vb) ─► obuf ─► clk_out ─► serializer clock load
   fb_b ◄┘ ├─► fb_clk ─► logic
           └─► win ────► logic (lock window)
   bias ─► ring bias (filtered in vco), pump unit current, preset taps
```

## Results

Every figure below comes from the schematic (no block is drawn yet), with estimated wire loads, at
the corner named, from the sign-off benches `osc` and `loop` of `signoff/daltwin.toml`. The loop
figures come from the two-run method described below. A row that is not met or not built yet is listed in
`signoff/pending` and printed by CI.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Lowest band at the mid tap (range_low) | at most 0.8 GHz | 0.521 | 0.352 | 0.739 | met |
| Highest band at the mid tap (range_high) | at least 1.0 GHz | 1.745 | 1.298 | 2.234 | met |
| Smallest adjacent-band overlap (band_overlap) | at least 3% | 12.7 | 3.41 | 27.2 | met |
| 50 MHz spur at 1.0 GHz, dual-edge (spur_1g0) | at most -35 dBc | -51.9 / -58.9 | -56.2 / -74.0 | -47.3 / -49.0 | met |
| Static phase error, rising edge, trim 16 (static_phase_error) | at most 200 ps | 82.3 / 16.1 | 25.9 / 76.2 | 64.5 / 22.2 | met |
| Power at 1.0 GHz with buffer and load (power) | at most 14 mW | 3.03 / 3.03 | | | met |
| Lock on transistors at tt, wander over 10 cycles (lock_tt) | at most 25 ps | 22.1 / 22.0 | | | met |
| Lock on transistors at every corner (lock_corners) | at most 25 ps | 22.1 / 22.0 | 33.9 / 33.7 | 12.8 / 14.6 | not met at ss |
| Model against transistors (model_agreement) | at most 20% | | | | not built |
| Spur at 0.8 and 0.9 GHz, fallback spur, bandwidth, phase margin, lock time, jitter | model rows | | | | not built |
| Duty cycle at the serializer input (duty) | 47 to 53% | | | | not built |
| Control logic bench, reset test and flow | logic rows | | | | not built |

Loop figures are given as duty 50.5% / duty 49.5%. Every figure in the table comes from the CI
sign-off run of this landing (`signoff run signoff/daltwin.toml` on a clean clone), in
`build/signoff/daltwin/spec/osc/CORNER` and `build/signoff/daltwin/spec/loop/CORNER_ref_duty_DUTY`.
Other figures of the same run, at tt: Kv 227 MHz/V on band 10 (0.05% above 1.0 GHz at the mid tap),
fb against fb_b skew -4.6 ps, receiver delay 227 ps, and the divider counting 16, 18 and 20 ring
cycles with the right high phase. At ss the loop has not settled within 1.8 us at trim 16 (Kv
115 MHz/V), which is why lock_corners is not met there. The pump trim that holds the bandwidth is
part of the control logic.

The control logic, the loop model, the duty bench, the drawn ring and the planted faults are not built
yet. They are listed in `signoff/pending` with every row that waits on them.

![Tuning curves](doc/tuning_curves.png)

Tuning curves of every band at tt, from `osc` (schematic, `signoff sim signoff/daltwin.toml osc
--corner tt`). The grey band is 0.8 to 1.0 GHz.

![Lock transient](doc/lock_transient.png)

Phase error at the rising-edge detector after preset release at tt, duty 50.5% (schematic): every
block on transistors (`benches/loop.py --full`) against the settling run of the two-run method.

## How the loop is simulated

The full transistor loop holds about 900 MOSFETs with the serializer load, and settling it from
preset for 1.8 us takes far longer than a sign-off run may, so the `loop` bench uses two runs. The
design notes give the timing.

| Run | Transistor blocks | What it gives |
|---|---|---|
| settling run | receiver, both PFDs, both pumps, filter, bias; the ring and divider are stand-ins fitted to the transistor ring and divider at the same corner | static phase error after 1.8 us from preset release, settled va, vb and vi |
| lock run | every block and the serializer load | 10 reference cycles started in lock with a 10 ps phase offset: wander, 50 MHz spur, power, the ring count per fb period and the sign of the correction |

Every block on transistors was also settled from preset once at tt, duty 50.5%, outside CI
(`benches/loop.py --full`, 58 minutes): wander 0.9 ps, static phase error 53.5 ps, spur -53.4 dBc,
3.03 mW. The settling run follows that transient within 5.3% of its peak, but settles 29 ps higher,
so the static phase error in the table is the larger of the two at tt.

Before the two runs the bench checks the transistor divider at 16, 18 and 20 (ring cycles per fb
period and high phase) and probes the transistor ring with its real taps to pick the band nearest
1.0 GHz at the mid tap. Pump A runs 2.5% up and pump B 2.5% down, the 3 sigma A-against-B budget.
The reference comes through 50 Ohm with 200 ps edges at 49.5% and 50.5% duty.

## Running

The project needs `signoff` (the sign-off command on this machine), ngspice 45, the SKY130 PDK in
`$PDK_ROOT`, Python 3.11 with NumPy and pytest, and GNU make. Only a final line of `SIGNOFF PASS`
from `signoff run` is signed off. While rows are listed in `signoff/pending` the run ends with
`SIGNOFF OPEN`, and a row failing outside that list ends it with `SIGNOFF FAIL`.

The main job, the transistor loop at 1.0 GHz at the typical corner, both reference duties, printing
its lock figures (about 20 minutes on a free machine, one ngspice thread per duty):

```
make loop
```

The tests: pytest on the measurement code, then the whole sign-off run, `osc` and `loop` at tt, ss
and ff (fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`, about 45 minutes on 8 cores):

```
make test
```

Other targets run outside CI and record their results in `doc/design_notes.rst`: `make osc`
(oscillator bench at every corner), `make loop-after-fall` (preset released just after the reference
falls), `make preset-hold` (preset held at each tap with the band off target, va within 5 mV of
vpre) and `make plots` (needs matplotlib).

## Contents

| Path | What it holds |
|---|---|
| `analog/` | one subcircuit per block, and the loop top `daltwin_pll` |
| `benches/` | the `osc` and `loop` benches, the divider check, block decks, the serializer load |
| `benches/behavioural/` | stand-ins used to close the loop, and the fitted ring and divider of the settling run |
| `daltwin/` | measurement code (edges, frequency, phase error, wander, spur, power) and the ngspice runner |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, plots |
| `tests/` | pytest for the measurement code and the benches' own measurements |
