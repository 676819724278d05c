Loop model
==========

The loop model (``daltwin.model``) advances the loop from one event to the next: reference edges,
fb and fb_b edges, the end of each detector's reset and the retimed enables. In dual-edge mode the
rising detector (pump A into va) and the falling detector (pump B into vb) alternate, and each keeps
its own tri-state state, so a detector that pairs an fb edge with the next reference edge is modelled
as it happens in the circuit. Every figure that this page gives comes from the model.

Equations
---------

Between events the pump currents are constant and the filter is solved in closed form. With
C = diag(C2, C2, C1) and R from va and from vb to vi,

.. code-block:: text

   C x' = -G x + b,   x = (va, vb, vi),   b = (i_a, i_b, 0)

G is symmetric, so in the coordinates z = Q' C^1/2 x every mode is one exponential. The node
voltages and the integrals of va and vb over a segment follow exactly from exp(-mu h), its integral
and its double integral. While preset is held, each node reaches vpre through its own gate
(``r_gate_ohm``) and vpre reaches the tap through the ladder (``r_preset_ohm``). vpre holds no
charge and is eliminated, which gives C1 a preset time constant of about 0.31 us with the
default values.

The two fine controls drive one ring through their own branches, whose currents add, so the ring
runs at f = (g(va) + g(vb)) / 2, where g is the band's curve against va = vb. The ring phase over a
segment uses g and its slope at the segment's start, together with the exact integrals of va and
vb. Segments are cut at ``max_step_s`` wherever the ring curve or a pump curve is in use. The
divider raises fb after every N ring cycles and fb_b after N/2, both after ``div_delay_s``, and
fb_b a further ``skew_s``.

Each detector sets UP on its reference edge and DN on its feedback edge. When both are set, both
currents flow for ``reset_width_s`` before the reset clears them, so an UP against DN mismatch
leaves a net charge at every edge. A detector whose enable falls is reset at once. A detector whose
enable rises is armed at the next falling edge of its own reference input (``retime = "fall"``, as
built). The alternatives ``"rise"`` (armed ``retime_delay_s`` after its own rising reference edge)
and ``"none"`` (armed at once) exist to show the two false locks that the retime prevents.

The good flag is the divider's window captured at the reference rising edge. It is set when an fb
rising edge lies from ``win_open_periods`` ring periods after the reference edge to
``win_close_periods`` ring periods before it. Lock follows ``daltwin.calibration.LockDetector``.

Lanes
-----

The same engine can hold several loops of one design, called lanes, which advance together in NumPy
arrays. Each value that belongs to one loop (its time, node voltages, ring phase, divider and
detector state) then holds one entry a lane, and each lane keeps its own records of the edges. The
ring, the pumps, preset and the tap are set for all lanes at once, while a run may stop each lane at
its own time. Every pass takes each lane one segment on to its own next event, so a lane takes the
segments that it would take alone. A lane whose ring would pass its next threshold within the
segment stays where it is and tries one Newton step for the crossing a pass, while the other lanes
go on.

A single loop is held in Python numbers, because every NumPy call has a fixed cost that makes a
one-lane array several times slower. In lanes, the exponentials come from NumPy and the curves are
read through each interval's cubic in powers of s, which agree with the single loop's arithmetic to
rounding. The enable sweep runs its phases as lanes. The mode switch (24 phases) and the lock time
(16 runs) keep one loop at a time, since that few lanes do not repay NumPy's cost.

Parameter file
--------------

A parameter file is TOML with the keys below, in SI units. An unknown key, a missing required key,
a value out of range or a curve with a missing partner fails the file.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Key
     - Default
     - Meaning
   * - ``mode``
     - required
     - ``"dual"`` or ``"fallback"``, the mode in which ``icp_a`` is given
   * - ``n``
     - required
     - divide ratio, even
   * - ``f_ref_hz``
     - required
     - reference frequency
   * - ``icp_a``
     - required
     - pump A current in the file's mode (it doubles in fallback)
   * - ``icp_b``
     - required
     - pump B current when it runs (it is off in fallback, and may be 0 in a fallback file)
   * - ``r_ohm``, ``c1_f``, ``c2_f``
     - required
     - R of each path, the shared C1, C2 of each path
   * - ``kv_hz_per_v``
     - required
     - ring gain with va and vb moved together, used when no ring curve is given
   * - ``name``
     - empty
     - label printed by the command line
   * - ``ring_v``, ``ring_hz``
     - none
     - the band's curve against va = vb; Kv is then its slope at the control voltage that gives
       n f_ref
   * - ``pump_v``, ``pump_up_a``, ``pump_dn_a``, ``pump_up_b``, ``pump_dn_b``
     - none
     - pump currents against output voltage, pump A in the file's mode
   * - ``up_dn_mismatch``
     - 0
     - (UP - DN) / Icp of both pumps, with scalar currents only
   * - ``pump_edge_gain``
     - 1
     - net charge a pump puts into the filter per second of phase error, as a share of its DC
       current; every pump current is scaled by it. The switched tails share each edge's charge
       with the filter node and return part of it to dump, so it is measured with the filter as load
   * - ``pump_b_up_start_s``, ``pump_b_dn_start_s``
     - 0, 0
     - time from dual's rise on a running fallback loop until pump B's up or down side runs. Each
       side delivers nothing before it and its whole current after it, because the mirrors wait
       for their cascode bias and then rise in tens of nanoseconds
   * - ``reset_width_s``
     - 0
     - time both currents flow before the detector's reset
   * - ``div_delay_s``
     - 0
     - delay from the ring edge to fb and fb_b
   * - ``skew_s``
     - 0
     - fb_b against fb, positive when fb_b is late
   * - ``ref_duty``
     - 0.5
     - reference high time over its period
   * - ``vdd``
     - 1.8
     - supply, which sets the taps (0.4, 0.5 and 0.6 of it)
   * - ``f_target_hz``
     - n f_ref
     - checked against n f_ref when given
   * - ``r_preset_ohm``, ``r_gate_ohm``
     - 23e3, 3e3
     - preset ladder tap and each node's preset gate
   * - ``release_tap``
     - 0.5
     - preset tap over vdd, at which the ring is set 1% off for lock time
   * - ``release_va``, ``release_vb``, ``release_vi``
     - the tap
     - node voltages at preset release for lock time, all three or none
   * - ``win_open_periods``, ``win_close_periods``
     - 1, 1
     - the window before and after fb's rising edge, in ring periods
   * - ``retime``, ``retime_delay_s``
     - ``"fall"``, 100e-12
     - how a detector's enable is retimed
   * - ``max_step_s``
     - 1e-9
     - longest segment while a curve is in use

The ideal ring runs at n f_ref with va = vb = vdd / 2 and has the gain ``kv_hz_per_v``.

Figures
-------

Bandwidth and phase margin come from the exact discrete-time loop, not from a continuous loop with a
sampling delay. Each detector edge puts a charge Icp e into its node, and the state (va, vb, vi and
the ring's excess cycles) is carried from one detector edge to the next by the filter's own closed
form, half a reference period in dual-edge mode and a whole one in fallback. The bandwidth is the
-3 dB point of the closed loop, and the phase margin is read where the loop gain crosses unity. In
dual-edge mode the two pumps enter as their mean. The event model follows this loop within 0.03 ps
on a 50 ps phase step (``tests/test_model.py``).

Lock time starts at preset release, just after a reference rising edge, with every node at the tap
(or at the file's release state) and the ring 1% off target at the tap. Preset is
released in fallback. For a dual-edge lock the dual bit is set after ``GOOD_TO_DUAL`` consecutive good
cycles, pump B starts as the two start times give, and the time runs to the flag after
``GOOD_TO_LOCK`` good cycles in dual. The worst case is
taken over eight start phases of fb and both signs of the frequency error. The time to 100 ps is the
last reference edge at which the rising detector's error is 100 ps or more. A loop that has not
locked within the run reads infinite.

The spur is ``daltwin.measure.spur_dbc`` at the reference frequency on the ring's modelled rising
edges over 20 reference periods, after 600 periods of settling from the lock point.

The enable sweep starts with the ring on target, fb 5 ns late and preset held, then releases
preset and raises the enables at 96 phases over a period, and counts the phases that do not end
locked. The phases run as lanes of one loop, and ``tests/test_model.py`` checks that a phase run
alone ends in the state of its lane. The mode switch settles a fallback lock, sets dual at 24
phases over a period with pump B starting as in lock time, and gives the largest departure of the
rising detector's error from its fallback value, with the number of phases that end half a period
off.

Results
-------

From the model, ``python3 -m daltwin.model FILE --sweeps`` (commit dbaabc7). The nominal file holds the loop budget's
values with ideal pumps and ring. The curves file adds a curved ring 2% fast at mid-rail, pumps that
lose current near the rails with A 2.5% up and B 2.5% down, a 250 ps reset, 300 ps divider delay,
-4.6 ps skew and 50.5% duty.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``model_nominal.toml``
     - ``model_curves.toml``
   * - Bandwidth, dual / fallback (MHz)
     - 2.79 / 2.91
     - 3.08 / 3.33
   * - Phase margin, dual / fallback (degrees)
     - 68.8 / 67.4
     - 69.0 / 67.5
   * - Kv at the settled control (MHz/V)
     - 250 at 0.900 V
     - 276 at 0.825 V
   * - 50 MHz spur, dual (dBc)
     - no spur source
     - -48.3
   * - Static phase error, dual (ps)
     - 0
     - 52.4
   * - Lock flag, dual / fallback (us)
     - 2.14 / 1.82
     - 2.20 / 1.88
   * - To 100 ps, dual / fallback (us)
     - 1.14 / 1.14
     - 1.26 / 1.26
   * - False locks over 96 enable phases, fallback / dual
     - 0 / 0
     - 0 / 0
   * - Mode switch over 24 phases: largest excursion, half-period ends
     - 0 ps, 0
     - 59 ps, 0

The loop budget quotes 65 and 62 degrees, which a continuous loop gives with a delay of a quarter
and a half reference period. The exact sampled loop loses less than that, because each edge
delivers a charge at once and does not hold a sample. Its bandwidths agree with the budget's 2.8
and 2.9 MHz. With the detectors enabled at once (``retime = "none"``) the dual-edge sweep finds the
half-period lock in 49 of the 96 phases, and with the enable armed just after its own rising reference edge the
mode switch ends half a period off at every phase when fb_b lands more than the retime delay after
ref_b.

Plant for the logic testbench
-----------------------------

``daltwin.model.plant`` runs the same equations one reference period a call for the cocotb bench.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Call
     - Result
   * - ``ring_bands(kind, target_offset_steps, pair, fine_range_steps)``
     - 32 band curves; ``frequency(band, va, vb)``, ``kv(band, v)``, ``shift(fraction)``
   * - ``Plant(ring, f_ref_hz=50e6, seed=1, **options)``
     - loop at rest with en low, every node at vdd / 2, ring phase drawn from the seed
   * - ``plant.cycle(en, preset, tap, band, trim, dual, ratio)``
     - runs to the next reference rising edge and returns ``fb_clk_rises`` (s after this edge),
       ``good`` (window captured at this edge), ``phase_error``, ``va``, ``vb``, ``vi`` and
       ``frequency``
   * - ``plant.force_half_period()``
     - fb half a period late, va high and vb low, both detectors armed
   * - ``plant.shift_ring(fraction)``
     - every band's frequency times 1 + fraction

The logic's outputs are applied just after the reference edge at which ``cycle`` is called, so a
change of dual arms detector B one period later, as the retime does. Pump A runs at (1 + trim) uA
and twice that while dual is low, and pump B at (1 + trim) uA while dual is high. The plant's pumps
lose current linearly within 0.25 V of either rail (``headroom_v``). A tap or ratio code of 0b11, a
band outside 0 to 31 or a trim outside 0 to 63 raises ``ValueError``.

.. list-table::
   :header-rows: 1

   * - Kind
     - Bands
     - Fine range about the mid tap
   * - ``typical``
     - band 0 at 1.76 GHz, band 31 at 0.52 GHz, band 10 on 1.0 GHz
     - Kv 230 MHz/V at 1.0 GHz, -3.8% and +3.1% at 0.15 V either side
   * - ``ss``
     - band 3 on 1.0 GHz, band 0 to band 31 a ratio of 3.7
     - Kv 115 MHz/V, upward reach a third of the range from 0.45 to 1.35 V
   * - ``too_slow``
     - band 0 at 0.70 GHz
     - as typical, every band below 0.8 GHz at any control
   * - ``narrow``
     - as typical
     - 0.45 to 1.35 V spans ``fine_range_steps`` band steps (1 by default)

``target_offset_steps`` places the target that many band steps above (positive) or below
(negative) the kind's band, and ``pair = "first"`` or ``"last"`` places it half a step from band 0
or band 31 between the end pair. The bank is binary, so the period is linear in the code.

``daltwin.model.sequence.Sequencer`` is the control logic's start-up sequence in Python, built on
``daltwin.calibration``: power-up, band search, gain measure, trim and Acquire with its timeout and
one band step. It drives a plant and returns the band, trim, cal_fail, the lock flag and the cycles
at release, dual and lock. On the typical ring at 1.0 GHz it locks on band 10 at trim 20, 107 cycles
after release, and the ``too_slow`` ring ends in cal_fail.

Command line
------------

.. code-block:: text

   python3 -m daltwin.model tests/cases/model_nominal.toml [--sweeps]

It prints one ``name = value`` line for every figure. A figure that the loop does not have is
printed as ``name: not computed`` with the reason, for example ``bw_mhz_fallback: not computed (no
-3 dB point below Nyquist)`` for ``tests/cases/model_dual_200ua.toml``, whose fallback loop at 400
uA has no -3 dB point below Nyquist. The status is 1 when such a figure belongs to the file's own
mode and 0 otherwise, and 2 on a missing or faulty parameter file. ``--sweeps`` adds the enable
sweep in both modes and the mode switch. With commit 0fdbff4 it took 11 s of CPU time on the
nominal file and 29 s on the curves file, on one core of a shared 8-core machine, where commit
f6f68a2 took 15 s and 44 s in the same run.
