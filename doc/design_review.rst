Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
specification and the plan. Each finding below was shown with a failing case. The plan was fixed,
no limit was eased, and each fix names the test or run that covers it. A finding marked open names
the part that will carry it once that part is built; every such part is listed in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - blocker
     - With fb 5 ns late and the detectors enabled between a rising reference edge and the rising fb
       edge, pfd_a starts in DN and pfd_b in UP. Their net charge goes as 2 delta - T, so fb half a
       period late is a stable state with va and vb pinned at opposite ends.
     - Each PFD retimes ``en and not hold`` on its own reference (on the falling edge, see R2-2) and
       stays in reset while preset is held. Acquisition starts in fallback and dual is set after lock.
     - ``loop`` releases preset mid reference-high phase. ``make loop-after-fall`` releases it just
       after the reference falls: the settling run locked at 81.6 ps with no half-period state
       (design notes). ``model`` sweeps 96 enable phases in both modes at every corner: no false
       lock (49 of 96 end half a period off with the retime removed, in the model's tests). The
       logic bench's half-period case expects locked low and recovery through fallback, and passes.
   * - DR-2
     - major
     - The pumps fight the preset ladder (about 22 kOhm at the mid tap) during band search and gain
       measurement, so trial bands count on target and the gain difference reads zero.
     - Both PFDs are held in reset while preset is high. The tap returns to mid and waits 16 cycles
       before release, and counting skips 8 cycles after every band or tap change.
     - ``make preset-hold`` holds preset at each tap with band 0, far above every channel, and
       requires va, vb and vi within 5 mV of vpre (0.072 mV at tt). The logic bench checks at every
       preset release that the tap is mid and has been for the whole Acquire wait.
   * - DR-3
     - major
     - The band search can keep a band up to one step from the target on one side and never counts
       the final code, so Acquire never exits at the end bands.
     - Count the final code and its neighbour and keep the nearer one. cal_fail only at the first or
       last band. Acquire times out after 1024 cycles, searches once more, then fails.
     - The logic bench's cases for a target 0.95 step below a band, targets between the first two
       and the last two bands, and a fine range cut to one step (cal_fail, never a hang). All pass.
   * - DR-4
     - major
     - A frequency-count lock detector cannot see phase and declares lock in the half-period state and
       on a railed loop 0.24% off. It takes 5 to 8 us to assert.
     - Lock is declared after 32 reference cycles with every active reference edge inside ``win``, and
       lost after four edges outside or a count error of 2.
     - The logic bench's half-period and railed cases (railed 0.24% off at 0.8 and 1.0 GHz in both
       modes, see R3-L1) and a small step after lock; lock_dual and lock_fallback on ``model`` at the
       lock flag.
   * - DR-5
     - major
     - The fastest band allowed only a 13% slow-down from schematic to layout, so the extracted ring
       at ss would miss 1.0 GHz.
     - Five band bits. The fastest band reaches at least 1.25 GHz at ss with estimated wire loads and
       1.5 GHz bare, and the slowest at most 0.75 GHz at ff.
     - ``osc`` at tt, ss and ff in CI (range_low, range_high, band_overlap, and the printed
       fmax_bare_ghz). The bare ring reaches 1.39 GHz at ss, short of 1.5 GHz, and stays listed
       (``osc_bare_speed``). The extracted ring is open (layout).
   * - DR-6
     - major
     - A mode change outside Locked kept the other mode's pump current, and doubling the code overflowed
       six bits.
     - Pump A's ``x2b`` input is wired to ``dual`` and doubles the unit current in fallback in every
       state. One trim code serves both modes.
     - ``cp`` has ``x2b`` (pump bench, x2b low). The logic bench writes dual in Acquire and in Locked
       and checks that the trim never moves with the mode. ``model`` gives bw in both modes.
   * - DR-7
     - major
     - Trimming by round(k N / Kv) with a count difference that already carries 1/N made Icp follow N
       squared over Kv, so the 0.8 GHz channel ran at 1.9 MHz.
     - trim = round(k / D) - 1 with no N. The loop is centred at 17 uA per pump (trim 16).
     - ``model`` gives bw_dual and bw_fallback at N = 16, 18 and 20 with the logic's arithmetic on the
       transistor ring's counts at each corner, and the logic bench checks the RTL's trim against the
       Python twin for every count.
   * - DR-8
     - major
     - The ring's fixed bias carries about three quarters of the ring current, and its unfiltered noise
       alone gives 6.5 to 14.6 ps at ss.
     - An RC filter on the fixed bias inside ``vco``, pole at or below 100 kHz, and a power-up wait of
       1024 cycles.
     - The filter is in ``vco`` (1.4 MOhm and 1.8 pF, pole near 64 kHz). The jitter estimate with the
       bias as a source is open (model).
   * - DR-9
     - major
     - The transistor loop may not fit 30 minutes a corner (about 550 devices, 205k steps, two duties).
     - Settle 1.8 us and take the spur over 10 reference cycles. The two-run method wherever a full
       run passes 15 minutes.
     - The full transistor settling at tt took 58 minutes (design notes), so ``loop`` uses the two-run
       method, and the full run stays a make target (``make loop-full``).
   * - DR-10
     - major
     - Ratios 16 and 18 never ran on transistors, so a swallow counter stuck at 8 would pass every row.
     - The divider is checked at 16, 18 and 20 for ring cycles per fb period and high phase.
     - ``model`` runs the divider check first and prints the ratios miscounted
       (``divider_errors``); ``loop`` fails on a wrong count of ratio 20 in its ring fit run. The planted
       swallow fault (``div_swallow_dropped``) fails the row divider_counts in CI.
   * - DR-11
     - major
     - Without mismatch the two pumps' kicks cancel exactly, so a pump pair eight times over budget
       would still pass the spur row.
     - The loop runs pump A up and pump B down by half the measured 3 sigma A-against-B mismatch
       (R3-3).
     - ``loop`` at both duties; ``model`` and ``loop`` measure the mismatch over 10 fixed-seed
       samples. The spur with and without the mismatch against the model within 2 dB is not run.

Second review
-------------

These cases came from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - major
     - In dual-edge mode the lock rule also wanted the falling detector's reference edge inside ``win``,
       which is closed at fb's falling edge, so lock would be lost a few cycles after dual is set.
       Opening ``win`` at both fb edges instead would accept the half-period false lock.
     - Lock is judged in both modes only by the reference's rising edge inside ``win``, and ``win``
       opens only around fb's rising edge.
     - The divider bench reports the window's position (rising edge only). The logic judges lock by
       ``good`` alone in both modes, and its bench locks every normal start in dual.
   * - R2-2
     - major
     - A detector enabled on its own rising reference edge leaves reset just as its feedback edge
       arrives. When fb_b lands after the release it sees fb_b first, drives DN for most of a period,
       and pulls the loop to the half-period false lock.
     - Each PFD retimes its enable on the falling edge of its own ``ref``, half a period from both
       edges in lock.
     - ``pfd`` bench (enable released in either reference phase). ``model`` switches a locked
       fallback loop to dual at 24 enable phases at every corner: no half-period end, largest
       excursion 87 to 94 ps. The same switch on transistors at both duties is open
       (``fallback_to_dual``).
   * - R2-3
     - major
     - The band is fixed at start-up. A part locked at -40 C that warms to 125 C may run out of fine
       range, since the fixed ring bias moves with mobility.
     - A row holding the band chosen at -40 C on its channel at 125 C, and the reverse, with the ring
       bias shaped over temperature to meet it.
     - Open (oscillator row ``osc_temperature``).
   * - R2-4
     - major
     - range_low and range_high taken over the whole fine range can pass on a ring whose band search,
       which counts at the mid tap, reports failure.
     - ``osc`` takes fmin_ghz and fmax_ghz with both controls at the mid tap.
     - ``osc`` in CI.
   * - R2-5
     - major
     - A bare schematic target of 1.5 GHz at ss leaves the extracted ring below 1.0 GHz for any
       extraction ratio under 0.67.
     - Aim the bare schematic at 2.3 GHz at ss, or extract one drawn stage first and size from its
       ratio.
     - ``osc`` prints fmax_bare_ghz at every corner (1.39 GHz at ss). Still open and listed
       (``osc_bare_speed``). The extracted stage is open (layout). With the bias block feeding the
       ring it reaches 1.40 GHz at ss.
   * - R2-6
     - major
     - The dual-edge lock time left out the fallback acquisition that always comes first, so a model
       run started in dual-edge mode passes 3 us with a sequence the chip never uses.
     - Time lock_dual through the real sequence, from release in fallback to settled dual-edge lock,
       with a shorter count of good cycles before the switch.
     - ``model`` times lock_dual from release in fallback, through dual set after 16 good cycles, to
       the lock flag in dual, with the logic's own lock detector.

Review of the first landing
---------------------------

The first landing (every block on transistors, the loop locked at the typical corner) was read as a
designer would, and the loop bench was rerun at tt to read its settling waveform. The findings below
came from that reading and from one reviewer with no part in the plan. The last row was found by the
logic bench itself.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - major
     - The oscillator bench fed the ring from an ideal 20 uA source, so the range and overlap rows
       never saw the bias block's spread (12 to 36 uA between the crossings).
     - Every oscillator bench feeds the ring from the ``bias`` block.
     - ``osc`` in CI feeds the ring from ``bias`` at tt, ss and ff. With it band_overlap first missed
       at ss (2.1% against 3%). The third form of the ring's control path, with ties on the off bank
       plates, gives 17.8, 6.0 and 34.3% at tt, ss and ff (recorded with commit 3c504bc, schematic),
       and the ring probes of ``loop`` and ``model`` now step band and controls from one operating
       point. The crossings still miss at ss with low passives (0.8%, listed as ``crossings``).
   * - R3-2
     - major
     - The loop ran trim 16 at every corner. At ss (Kv 115 MHz/V) the bandwidth halved and the loop had
       not settled 1.8 us after release (wander 33.9 ps).
     - The loop bench measures D on the transistor ring and divider at the low and high taps, as the
       gain measure does, and applies the logic's trim arithmetic.
     - ``loop`` prints band, D and trim at each corner (D 110 and trim 13 at tt, D 58 and trim 26 at
       ss, D 202 and trim 7 at ff in the CI run of commit 3c504bc) and runs both loop runs at that
       trim. lock_corners at ss and ff.
   * - R3-3
     - major
     - The loop's A-against-B pump mismatch was a fixed 2.5%, so a pump pair three times worse would
       still pass spur_1g0.
     - The pump's fixed-seed mismatch samples give the 3 sigma A-against-B figure at each corner, and
       the loop applies it.
     - ``model`` and ``loop`` print the measured 3 sigma figure, and ``loop`` applies it. It was 13 to
       23% with the pump's first mirrors. With the larger mirror unit it is 3.1% at tt in ``model``
       (recorded with commit 3c504bc, schematic) and 1.5 to 3.5% at tt, ss and ff in the pump's own
       runs, inside the plan's 5% budget.
   * - R3-4
     - major
     - The bare fastest band reaches 1.39 GHz at ss, so the drawn ring will likely lose the 1.0 GHz
       channel at ss.
     - Draw and extract one stage first and size the ring from the measured ratio.
     - One stage is drawn and extracted (``make stage-ratio``): 0.736 and 0.739 of the schematic's
       speed at band 0 at tt and ss, 0.871 and 0.868 at band 31. The redesigned ring reaches 1.032
       GHz at ss with wire estimates and 1.067 GHz bare, about 0.79 GHz at that ratio, short of the
       1.1 GHz asked. Open (``ring_speed``, ``layout``).
   * - R3-5
     - major
     - ``win`` closes about one ring period after fb rises, and the logic sampled it after its clock
       tree, so at ss the sample could land past the window's end.
     - The divider captures ``win`` on the reference's rising edge and hands the logic ``good``, a
       level held for a whole reference period.
     - ``div`` has the capture flop and the loop top hands ``good`` to the logic. ``loop`` checks
       that ``good`` is high at every reference cycle of the lock run and fails otherwise.
   * - R3-6
     - major
     - The search kept the band nearer the target at the mid tap, but the ring's upward reach is about
       a third of its fine range, so at ss a target in that gap rails the loop and the part fails.
     - The final pair is chosen by reach, from each band's counts at the low and high taps, and an
       Acquire time-out steps one band toward the count error.
     - The logic bench's ss case (``ss`` ring kind, lopsided curves) and its checks of the band
       choice against the Python twin on 2009 tables; ``model`` lock rows at ss on every channel.
   * - R3-7
     - major
     - At ss the trim is near 38, so pump A in fallback carries about 78 uA, where its 2 um switch
       drops about 0.2 V and the up current collapses above about 1.2 V.
     - Switches and cascodes sized for every current the logic can command, or the trim capped to
       what the pump holds.
     - ``cp_compliance`` (outside CI) at tt, ss, ff and the crossings: worst deviation 3.9% over
       0.35 to 1.35 V at every commanded current after the switches were resized (26.9% before).
       ``model`` prints the pump's deviation at the commanded currents (9.1% in fallback at ss).
   * - R3-8
     - major
     - C1 charges through the ladder tap in about 0.35 us, so 16 cycles' wait before release leaves
       about 70 mV on vi after the gain measure's tap changes, more than the lock-time row's 1%.
     - The ladder impedance and the Acquire wait are set together from the measured settling at ss.
     - ``make preset-sequence CORNER=ss``: after the tap sequence mid, low, high, mid, vi is 14.0 mV
       (0.15% of frequency) from its tap at release after 96 cycles at ss, 34.8 mV after 64. The
       Acquire wait is 96 cycles and the ladder is unchanged. ``model`` times lock from that
       release state. The crossings of this run are not done yet (listed under ``crossings``).
   * - R3-9
     - major
     - The transistor lock run was not at equilibrium: its phase error still fell 5 ps a cycle at the
       end of the ten cycles, so lock_tt passed only because the window ended first.
     - The lock run starts at the transistor loop's own equilibrium, and the drift over the last five
       cycles is printed beside the wander.
     - ``loop`` prints ``drift_ps_per_cycle`` beside ``wander_ps`` at every corner and duty.
   * - R3-10
     - minor
     - Kv falls from 288 to 176 MHz/V between 0.7 and 1.1 V, so a model taking Kv at the mid tap
       misstates the bandwidth of a channel that settles away from it.
     - The model takes Kv from the ring curve at each channel's settled control voltage.
     - The model's tests (Kv at the settled control voltage) and ``model`` takes each channel's curve from the transistor ring and prints Kv at the lock
       point (77 to 112 MHz/V at ss, 225 to 239 at tt).
   * - R3-11
     - minor
     - ``bias`` drove ``vbias_amp``, which no block takes.
     - The branch and the port were removed.
     - The netlists (``bias`` and ``daltwin_pll``), and the ``bias`` bench at tt.
   * - R3-12
     - minor
     - CI's sign-off took 55 minutes on 8 cores with six loop runs, and more benches were coming.
     - The other benches are kept light enough to run beside the loop, and the oscillator sweep's
       points were cut first.
     - The bench time table in the design notes. The whole CI run of commit c718b6c took 50
       minutes, under the 60 that this machine must hold and over the 30-minute aim, which stays
       listed (``ci_time``).
   * - R3-13
     - minor
     - ``make test`` on a fresh machine stopped at once with "No module named pytest".
     - ``make test`` and ``make loop`` install the Python requirements first (``make setup``).
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - R3-L1
     - major
     - With lock after 32 good cycles, a loop railed 0.24% off keeps the reference edge inside
       ``win`` for about 41 cycles of each slip at 1.0 GHz and 52 at 0.8 GHz, so lock was declared in
       fallback and, at 0.8 GHz, in dual, and lost a few cycles later. With the band override set,
       lock, loss and reacquire repeated and Acquire never timed out.
     - Lock is declared after 64 consecutive good cycles in the requested mode. This refuses a
       railed loop down to about 0.2% off at 0.8 GHz, and adds 0.64 us to the lock flag.
     - The logic bench's cases ``railed_ratio20_fallback``, ``railed_ratio16_dual`` and
       ``railed_ratio20_dual``, which pass; lock_dual and lock_fallback on the model use the same
       rule.

Review of the calibrated loop
-----------------------------

The calibrated loop was read again as a designer would: the ring, pump and divider netlists, the
control logic, the loop model, the benches, the design notes and the pending list, with the loop
model checked against the exact impulse-sampled loop gain and the oscillator bench run at both ends
of the temperature range. R4-2 to R4-6 came from one reviewer who had no part in the design.
Findings that belong to the ring's redesign or its layout stay open here and are listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R4-1
     - major
     - The lock run stepped 20 ps and its start was found at 20 ps, while a 5 ps spur window added
       no breakpoints. From the same start at 5 ps (tt, duty 50.5%) wander read 39.3 ps against
       5.8 ps. The settling run at its 100 ps step jumped 18 to 55 ps from cycle to cycle at ss and
       ff (settle wander 19.6 and 24.4 ps against 0.1 ps at tt).
     - One maximum step serves the lock run and every segment that finds its start, and ``loop``
       prints it. The zero-width source is gone. The settling run steps 50 ps, and the lock run's
       first segment starts the divider in its own held state, which the 50 ps start at ss needed.
     - ``make lock-convergence`` at tt and ss, duty 50.5% (commit 598b735): the whole sequence at
       20, 10 and 5 ps, each from its own start, agrees within 0.43 ps of wander, 1.86 ps of phase
       error and 0.48 dB of spur, so CI keeps 20 ps. ``make loop-settle CORNER=ss``: settle wander
       19.6 ps at 100 ps, 2.6 ps at 50 ps. lock_tt and lock_corners at both duties in CI. The step
       dependence left in the settling run is listed (``settle_step``).
   * - R4-2
     - major
     - The loop sat at 2.33 to 2.55 MHz because k assumed the pump's whole DC current per unit
       phase, while 69 to 76% of it reaches the filter. A part trimmed hot and cooled loses about a
       fifth of its loop gain, which would take it under 2 MHz.
     - k is derived from the loop gain that 2.8 MHz needs on the filter, the pump's measured charge
       per edge into the filter, its 1.30 uA unit and the Kv share at lock, and lives once in
       Python and once as the RTL parameter (k = 1640 at an edge share of 0.716; 1472 at 0.781
       since the ring's control path was rebuilt, design notes, "Design failures").
     - ``model`` bw_dual and bw_fallback at tt, ss and ff in CI. A test reads the RTL's k against
       the Python one, and the logic bench checks the trim for every D. The model bench runs the
       band search and trim at -40 and 125 C and the loop on the other end's ring curves, both
       ways (row bw_swing): 2.114, 2.198 and 2.175 MHz nearest a bound at tt, ss and ff on the
       redesigned ring. The pump and filter are taken at the corner's temperature there, and the
       kit's xhigh_po is flat over temperature in ngspice (``xhigh_po_temperature``).
   * - R4-3
     - major
     - The divider was checked at 1.0 GHz only, and a miscount stopped the bench. A TSPC prescaler
       past its speed drops pulses, so a fast band would count low and the band search would walk
       the wrong way.
     - The model bench's divider check also runs the ring itself at band 0 with both controls at
       1.35 V, steps the ratio pins 20, 18 and 16 in one run, and prints ``divider_errors`` (ratios
       wrong at either frequency) and ``divider_fast_ghz``. The planted swallow fault of DR-10 is a
       ``[[fault]]`` on that row.
     - Row divider_counts in ``model`` at tt, ss and ff: no miscount at 1.85, 1.34 and 2.48 GHz
       (divider check alone, ``signoff sim benches/targets.toml divider_check``) and at 1.81, 1.31
       and 2.42 GHz (the model bench in the CI run of commit c718b6c), so the prescaler kept its
       sizes. The swallow fault reads 2 at tt, ss and ff (its fault copy in the same CI run). The
       redesigned ring's fastest setting is 1.38, 1.12 and 1.67 GHz at tt, ss and ff, and the
       divider counts every ratio right there (``signoff sim`` of ``model``, the design notes'
       "Ring over temperature"). The check has since moved to the short ``divider`` bench, which
       row divider_counts now reads: 0 at tt, ss and ff at 1.0 GHz and at 1.3757, 1.1155 and
       1.6725 GHz, and the swallow fault reads 2 at every corner there (CI run of commit 379fa25).
   * - R4-4
     - major
     - ``good`` was launched on the reference's rising edge and sampled by the logic on ref_clk's
       rising edge from the same receiver node, a same-edge hold race.
     - A second flip-flop in ``div``, clocked on the reference's falling edge, re-latches the
       captured window as ``good``. The cocotb harness drives ``good`` on that edge.
     - ``good_margin_ns`` from the model bench's divider check: 9.59, 9.53 and 9.65 ns from the
       nearest rising edge of ref_clk at tt, ss and ff. The logic bench's case
       ``good_beside_the_sampling_edge`` (a zero-delay simulation, so it shows the one-cycle
       latency, not a hold race). ``loop`` checks ``good`` before every reference edge in lock. The
       flow's constraint on ``good`` is open (``good_flow``).
   * - R4-5
     - major
     - The benches assume the schematic (``wire=`` on the vco instance, ``.ic`` on inner ring nodes,
       and a carried state that drops every node whose name holds ``#``), so on the extracted ring
       the lock run's segments would restart unlabelled nodes.
     - The layout labels every net a bench names, benches pass no schematic-only parameter to the
       drawn cell, and the carried state keeps every node.
     - Open: carried by the drawing of the ring (``layout``, ``ring``).
   * - R4-6
     - major
     - The band step at the fast end is one 9.2 fF unit over a shrinking stage capacitance, so
       speeding the ring up grows the step while the fine range does not. The ss crossing with low
       passives has 0.8% overlap.
     - Finer steps at the fast end, or Kv that grows with speed, and the overlap run at the four
       crossings.
     - The redesigned ring keeps the half-step bit 0 with a larger unit and a larger stage
       capacitance, so the fast-end step is a smaller share: band_overlap is 12.6, 10.3 and 15.1%
       at tt, ss and ff (``osc``). The crossings are run by ``make osc-crossings`` (design notes).
   * - R4-7
     - minor
     - The filter's preset gates read 3.8 MOhm at the high tap at slow and cold, so C1 did not reach
       the tap within the gain measure's skip. D read 21.5% short and the trim came out at 11
       against 8.
     - The preset gates are an lvt pair (nfet W = 2, pfet W = 4, both L = 0.5), at most 6.0 kOhm at
       every tap, corner and crossing, with at most 160 pA of off-state leakage at fast and hot.
     - ``make preset-sequence CORNER=ss AT=temp=-40``: vi reaches the high tap, the count is 1.8%
       short (trim 8), and vi is 0.13% of frequency from its tap at release after 96 cycles.
       ``make preset-gates`` and ``make preset-crossings`` cover the crossings. The count's
       remaining lag is listed (``preset_count_lag``).
   * - R4-8
     - minor
     - When dual is set, pump B's mirrors take 0.2 to 0.4 us to start, while the model made pump B
       whole at once.
     - The model bench measures pump B's up and down start-up at each commanded trim on transistors
       (0.16 to 0.33 us), and the model keeps each side dead until then.
     - ``model`` prints ``pump_b_start_us`` and the mode switch's phase excursion at every corner.
       Biasing pump B while dual is low is listed (``pump_b_start``).
   * - R4-9
     - minor
     - The README's lock-transient plot came from the first landing at trim 16, and design-note
       figures cited run folders outside the repository.
     - Plots are redrawn from the run that the README cites, and every figure names its bench,
       corner and commit, or a make target.
     - The lock-transient plot is drawn by ``make plots`` from the sign-off run that the README
       cites, and the design notes name commits and make targets instead of run folders.
   * - R4-10
     - minor
     - The model on a dual-mode parameter file stopped with exit 2 and printed nothing when the
       fallback loop of the same file had no -3 dB point below Nyquist (200 uA a pump).
     - The model prints every figure it can, names the one it cannot compute, and exits non-zero
       only when the file's own mode fails.
     - ``tests/cases/model_dual_200ua.toml`` and its tests in the model tests.
   * - R4-11
     - major
     - Kv reads 491 MHz/V at -40 C and 177 MHz/V at 125 C at tt (490 and 172 at ss, 513 and 150 at
       ff), so a part calibrated at one end and run at the other sees its loop gain move by 2.8 to
       3.4 times, where 2 to 4 MHz allows 2.
     - The ring's control becomes a degenerated voltage-to-current stage whose gain follows the
       resistor type of the pump's V/R current, and the model bench runs the loop on the curves at
       the other end of the temperature range (row bw_swing).
     - The ring was starved harder (stage inverters three times wider) and its fixed current taken
       mostly from the V/R current; the control keeps two xhigh_po-degenerated branches at a gain
       of 2 without knee branches. ``osc`` prints Kv at both ends: 226.9 and 187.6, 204.1 and 172.0,
       241.4 and 196.0 MHz/V at tt, ss and ff, 1.19 to 1.23 times, and temperature_hold reads
       1.85, 1.61 and 5.95%. bw_swing in ``model`` as for R4-2. Those figures held xhigh_po flat
       over temperature (R5-1). With the card's coefficient the fixed current moved to a reference
       of its own and the degeneration's 1/R now makes up for the starved stage's lower gain when
       hot: Kv 1.09 to 1.10 times over the range (R5-1's entry).

Review of the redesigned ring
-----------------------------

The landings that made the lock figures step-true and redesigned the ring for temperature and its
layout were read again as a designer would: the ring, bias and stage layout, the ``osc``, ``duty``,
``model`` and ``loop`` benches, ``good``'s path in the RTL, the design notes and the pending list.
Beside the reading, the kit's res_xhigh_po was run at -40 and 125 C, the oscillator bench at two
crossings of process, supply and passives that the project did not run, and the stage's speed
levers at ss on the schematic with the drawn stage's parasitics. The stock OpenROAD flow was run
once on ``rtl/``. R5-1 came from one reviewer who had no part in the design. A second reading of
the revised plan corrected R5-1's coefficient to the foundry card's, showed that the CPU budget of
R5-5 needed the short divider and trim benches, and found R5-7. No limit was eased. R5-5 and R5-6
are closed by the work on the flow and the CI time; the others belong to the ring's redesign and
its drawing, stay open here and are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R5-1
     - blocker
     - ngspice applies no temperature coefficient to res_xhigh_po, whose body is a resistor of
       expression value: 105.96 kOhm at -40 C and 105.93 at 125 C (w = 1, l = 50, tt), while the
       foundry card gives about -1.5e-3 per K. The ring's fixed current and its control gain follow
       1/R, so temperature_hold and Kv's spread over temperature hold only in simulation.
     - Every bench runs res_xhigh_po with the card's coefficient restored, and the ring's fixed
       current and Kv are made to hold with it in place, the pump's unit and the filter's R staying
       on one resistor type.
     - Closed. ``daltwin/spice.py`` (``card_header``) scales the body by the card's polynomial in
       every bench's header, ``spice.run`` refuses the kit's own resistor models, and
       ``tests/test_card_resistors.py`` checks the simulated ratio against the card at -40, 27 and
       125 C and rs of 1700, 2000 and 2300 on the generic and the 0.69 um cell. The ring's fixed
       current comes from a reference of its own on xhigh_po and high_po in series; the pump's unit
       and the filter's R stay on xhigh_po. ``signoff run`` of commit ecdf32e: temperature_hold
       6.16, 3.65 and 7.88%, Kv 215.5 / 237.0, 193.7 / 213.6 and 236.8 / 258.2 MHz/V at -40 /
       125 C (1.09 to 1.10 times), bw_swing 2.41, 2.31 and 2.35 MHz at tt, ss and ff.
   * - R5-2
     - blocker
     - The drawn ring would not reach 1.0 GHz at ss: the fastest band reaches 1.032 GHz at the mid
       tap on the schematic with wire estimates, and the drawn stage's parasitics would bring it to
       about 0.79 GHz.
     - A faster stage (the stage nfet at the minimum length, a half-size least significant bank
       unit) and a compact drawing; the drawn stage's three-stage ring reaches at least 1.05 GHz at
       ss at band 0, both controls at the mid tap.
     - The stage part is closed: with the stage nfet at 8/0.15, the inverter pfet at 20 um, one
       1.63 um plate for bit 0 and the stage redrawn (plates over the substrate, switches under
       their ties), ``make stage-ratio CORNER=ss`` on commit fd18b8d gives the drawn ring 1.122 GHz
       at band 0, both controls at the mid tap (1.506 GHz on the schematic). The whole drawn ring
       stays open (``layout``, ``ring``): ring_range_high on the extracted ring at tt, ss and ff.
   * - R5-3
     - major
     - temperature_hold missed by 1.1% at a crossing of process, supply and passives outside the
       four that the project runs.
     - temperature_hold at every crossing of process, supply and passives, with R5-1's
       coefficient.
     - Closed. ``make osc-crossings`` on commit 1091d91 ran ``osc`` at all 32 crossings of ss and
       ff, 1.71 and 1.89 V, resistors and capacitors high and low together and against each other,
       and the corner temperature at -40 and 125 C, with the card's coefficient: every one holds.
       The least margins are temperature_hold 2.12% (ss, 1.71 V, low passives), band_overlap 3.20%
       (ss, 1.89 V, high passives, -40 C), range_low 0.777 GHz (ff, 1.89 V, low passives, 125 C)
       and range_high 1.507 GHz (ss, 1.71 V, high passives, 125 C). On commit a42d783, with the
       control path rebuilt for noise, every crossing holds again: temperature_hold 5.16% and
       band_overlap 4.81% (ss, 1.89 V, high passives, -40 C), range_low 0.743 GHz (ff, 1.89 V,
       low passives, -40 C), range_high 1.568 GHz (ss, 1.71 V, high passives, 125 C).
   * - R5-4
     - minor
     - The ring's fixed current follows the supply through the ladder's 0.2 vdd, about 290 MHz/V
       at tt, band 6, more than Kv.
     - A supply-independent reference for the fixed current where the redesign allows; ``osc``
       prints the supply pushing.
     - ``osc`` prints the pushing on the gain band with the controls held: 363.4, 479.8 and
       248.9 MHz/V at tt, ss and ff (``signoff run`` of commit ecdf32e). The reference still
       follows the supply, because one that ignores it would move the fixed current with process
       and range_low at ff keeps about 5% of margin. Open (``supply_pushing``).
   * - R5-5
     - major
     - CI took 95, 32 and 51 minutes on the developers' machines for three landings, and a
       clean-clone run of c9332c9 58 minutes and 6.0 CPU hours on 8 cores: the six loop runs about
       2.3 CPU hours, the model bench about 0.8 and its three faults about 1.9 more. One model
       parameter file took up to 51 s, 36.6 s of it the enable sweep. A 2-core machine cannot land
       6 CPU hours.
     - The model's enable sweep runs its 96 phases as lanes of NumPy arrays; the model bench shares
       its ring probes within itself; the loop's lock sequence is cut to what its convergence
       record needs, its start and free run shared by both duties; the swallow fault moves to the
       short ``divider`` bench (row divider_counts) and the trim-gate fault to the short ``trim``
       bench (row trim_dnl), while the trim-weight fault keeps bw_dual. No corner, duty, row or
       fault was dropped.
     - The CI run of commit 379fa25 (``.ci/run`` on a clean clone) took 2058 s and 3.40 CPU hours
       with the flow, within 40 minutes and 4 CPU hours; the aims of 30 minutes and 3 CPU hours
       are not reached and stay listed (``ci_time``), as does a file in a few seconds
       (``model_seconds``). Each bench's wall and CPU time and CPU budget are in the design notes
       ("Bench run time"), and the model's time per file before and after, every figure equal,
       from ``make model-time`` ("Model time per parameter file").
   * - R5-6
     - minor
     - The stock flow on ``rtl/`` (sky130hd, slow and fast, 5% derate) routed clean, but the trim
       divider's variable shift and compare left 2.2 ns, 11% of ref_clk's 20 ns period, at slow,
       and synthesis merged the Gray count's top register into the binary count's.
     - The trim divider's divisor moves right one place a cycle; the SDC names only the twelve
       capture registers that survive synthesis and stops the flow on another number; ``good`` is
       timed as an input of ref_clk from the divider bench's ``good_margin_ns``.
     - Rows flow_route, flow_slack_slow and flow_slack_fast on the ``flow`` bench in the CI run of
       commit 379fa25: no routing violation, worst slack 0.277 ns at slow and 0.120 ns at fast
       (both hold); worst setup 5.217 and 8.177 ns. ref_clk's worst path, ``good`` into the lock
       detector, keeps 6.015 ns at slow, 30% of the period, and the trim divider's own path
       9.67 ns (``flow`` on commit 6c1fa95). The logic bench's case ``trim_every_count`` checks
       the divider against the Python arithmetic for every count.
   * - R5-7
     - major
     - The ring's control degeneration and the bias block's xhigh_po resistors are w = 1 um, a
       width that the kit does not draw.
     - Every xhigh_po at a width that the kit draws, and the coefficient test on a width cell.
     - Closed. Every xhigh_po and high_po is at a width the kit draws: 0.69 um for the pump's unit,
       the filter, the control degeneration and the ladder, 1.41 um in the core, 2.85 um for the
       xhigh part of the ring reference, 0.35 um in the ring's bias filter (``analog/`` at commit
       ecdf32e). The coefficient test runs the 0.69 um cell.

Review of the ring true to silicon
----------------------------------

The landings that put the control logic through the flow and made the ring true to silicon over
temperature (commits b1426a6 to e2538b5) were read again as a designer would: the ring and bias
netlists, the card-coefficient header code, the flow's configuration and SDC, the pending list,
``.ci/run`` and the README, with ``.ci/run`` rerun on a clean clone of e2538b5. R6-1 to R6-3 came
from one reviewer who had no part in the design, and the decks behind R6-1 and R6-2 were rerun with
the same figures. A second reading of the revised plan added R6-5 and R6-6, from a stand-in for the
revised control path run at ss, and asked that R6-3's fix name its cuts in seconds. No limit was
eased. The rows jitter and jitter_stretch read their figure from a bench of their own, ``noise``,
at ss.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R6-1
     - blocker
     - The jitter row had never been estimated. At ss, ``.noise`` of the bias block and the vco's
       control section with a copy of stage 1's starving pfet gave 781, 223 and 98 pA/rtHz at
       10 kHz, 100 kHz and 1 MHz on 712.7 uA, 0.40 uV/rtHz at the controls against 31 nV/rtHz for
       the filter's resistor, because every stage's starving gates followed pctl and nctl through a
       10:1 mirror. Shaped by the loop, that network alone integrated to 12 to 16 ps.
     - The fixed current reaches the stages through starving devices of its own whose gates are
       filtered near 2 kHz; the control current through a 3:1 mirror (1.3:1 on the nfet side) from
       a branch of raised current and lowered degeneration; a noise budget by source.
     - Closed on the schematic. ``noise`` at ss in the CI run of commit a4f1fa5: jitter_ps 5.048 ps
       in dual-edge mode and 5.145 ps in fallback (limit 14, stretch 10, plan 5.4), against
       18.80 ps on commit 4ed9681; the network 2.01 ps (18.38 before), the stage devices 4.32 ps,
       over their 2.5 ps share (``noise_stage_budget``). The rows are rerun on the extracted ring with the drawing
       (``layout``).
   * - R6-2
     - major
     - ngspice's ``.noise`` gives res_xhigh_po no thermal noise, because its body is an expression
       of its own voltage: an xhigh_po divider leg read as the ideal top resistor alone.
     - Every noise deck puts each xhigh_po in as a plain resistor at its operating value with the
       card's coefficient.
     - Closed. ``tests/test_noise.py`` reads the divider of an ideal resistor over an xhigh_po leg
       at sqrt(4 k T R / 2) with the substitution and the square root of 2 less without it, on the
       generic and a width cell; the ``noise`` bench lists every resistor's share.
   * - R6-3
     - major
     - CI's CPU budget could not carry the remaining work: the run of commit 825f204 took 2401 s
       and 3.87 CPU hours, 465 s under 4 hours, with the noise estimate, the drawn ring's
       configuration and layout fault and the extracted ring's slowdown still to come.
     - The jitter has its own bench at ss; cuts from inside ``model`` and ``loop``, each named in
       seconds; each bench's wall and CPU time in the design notes.
     - Open (``ci_time``). The CI run of commit a4f1fa5, the noise bench in it, took 2394 s and
       14108 s of CPU (3.92 hours) on 8 cores, within 40 minutes and 4 CPU hours and over the aims
       of 30 minutes and 3 hours; that of commit 12917eb, the same benches, took 2476 s and 4.01
       CPU hours, over both limits. The cuts from inside ``model`` and ``loop`` come to about 470 s
       over CI's runs (design notes, "Cuts inside the model and loop benches"), short of the
       2500 s asked, with what was tried and dropped recorded there.
   * - R6-4
     - minor
     - The README's plots came from the ring before its redesign, because matplotlib was not
       installed on the machine of the run.
     - The project's set-up installs matplotlib (``requirements.txt``), and every plot is redrawn
       from the run that the README cites.
     - Closed. ``make plots`` after the CI run of commit a4f1fa5 drew the tuning curves, the lock
       transient and the phase noise by source.
   * - R6-5
     - major
     - A control mirror of low gm/I clips at ss and 1.71 V: a stand-in with the diode at L = 1.2 um
       left its node under the sinking device's Vdsat with both controls at 1.35 V, so Kv fell 1.6
       times across the fine range and the upward reach from 9.9 to 3.2%.
     - The control diode (lvt pfet 22/0.6 um) is no wider than the headroom allows: the input
       that sinks into it keeps at least 0.1 V over its Vdsat at 1.71 V, ss, both temperature ends,
       both controls at 1.35 V.
     - Closed on the schematic. ``make control-headroom`` on commit 6f479f6: margins of 0.175 V at
       ss and 0.128 V at slow and cold. ``osc`` prints Kv over the lower and upper halves of the
       fine range and the upward reach: at ss 209.0 / 204.7 MHz/V at -40 C and 253.5 / 211.4 at
       125 C, reach 10.37 and 10.52% (CI run of commit a4f1fa5).
   * - R6-6
     - major
     - The slow fixed-path filter would leave about 79 mV (30 to 55% of the fixed current) after
       the 1024-cycle power-up wait, and no signal drove a bypass.
     - The logic drives ``bypass`` high for the first 512 of the 1024 power-up cycles on every
       entry to power-up, through the sequencer, the loop top and the bias block, across both
       filter resistors.
     - Closed. The cocotb cases ``bypass_first_half_of_power_up`` and ``bypass_on_every_power_up``
       in the logic bench; ``make power-up`` on commit b844e29: the fixed gates' error at the end of
       power-up +0.024 and +0.027 mV at ss and -0.011 and -0.081 mV at slow and cold (limit
       0.3 mV).
