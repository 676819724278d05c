Design notes
============

These notes keep what was learnt while closing the loop: the order in which the blocks went in, the
failures met on the way with their cause and fix, and the runs whose results the README quotes.
Every figure names its run and comes from the schematic unless it says otherwise.

Closing order
-------------

The loop was first closed with every block as a behavioural stand-in (``benches/behavioural``), then
the transistor blocks were swapped in one group at a time. The stand-ins have the cells' ports, so a
swap changes only which subcircuit is included. The first three runs are the loop bench's full
settling with the named blocks on transistors and the rest as stand-ins (``benches/loop.py --full
--behavioural``, recorded with commit 7596a3c). All are at tt, duty 50.5%, 1.8 us from preset
release, with the nearest band at the mid tap.

.. list-table::
   :header-rows: 1

   * - Transistor blocks
     - Wander (ps)
     - Static phase error (ps)
     - 50 MHz spur (dBc)
     - Wall time
   * - none
     - 1.5
     - 46.0
     - not taken
     - 6 min
   * - lf
     - 2.7
     - 45.3
     - -49.6
     - 7 min
   * - lf, refrx, obuf
     - 7.3
     - 63.8
     - -48.4
     - 11 min
   * - lf, refrx, obuf, pfd
     - not finished
     - not finished
     - not finished
     - stopped after 9 min at 0.46 us
   * - all but the ring and divider (settling run, recorded with commit d9a0c39)
     - 6.5
     - 82.3
     - not taken
     - 10 min
   * - every block (``make loop-full``, recorded with commit 7596a3c)
     - 0.9
     - 53.5
     - -53.4
     - 58 min

The run with the transistor PFDs and a 1 GHz behavioural ring was stopped because it had simulated
only 0.46 us after 9 minutes. It showed the cost problem described below, not a loop fault, and the
next two rows close the loop with the fitted ring and divider and then with every block.

Run time of the transistor loop
-------------------------------

The finished blocks hold about 900 MOSFETs with the serializer load (pumps 126 each, PFDs 106 each,
divider about 200 after expansion, ring 58, bias 59). A 20 ns stretch of the loop with the
transistor PFDs, pumps, filter, bias, receiver and buffer took 58 s with ngspice's default solver
and 37 s with KLU (first-cut loop deck of commit 4fee18b: 9,248 Newton iterations, about 4 ms each, two thirds of it in
device evaluation). A full 1.8 us transistor settling therefore takes well over the 15 minutes that
the plan allows a run, so the loop bench uses the two-run method.

.. list-table::
   :header-rows: 1

   * - Run
     - What is on transistors
     - Simulated
     - Gives
   * - settling run
     - receiver, PFDs, pumps, filter, bias; ring and divider are stand-ins fitted at the corner
     - 1.8 us from preset release, 50 ps maximum step
     - static_phase_error_ps, settled va, vb, vi
   * - lock run
     - every block, with the serializer load
     - 10.5 reference cycles from the transistor loop's own lock point, 20 ps maximum step, the
       same in every segment that finds its start
     - wander_ps, spur_dbc, power_mw, ring count, sign of the correction

The fitted ring integrates the divided phase directly. Its frequency is the quadratic through three
probes of the transistor ring (band nearest 1.0 GHz, both controls at the mid tap and 0.15 V either
side), taken in the same run with the ring's real taps, divider, buffer, load and bias. The fitted
divider adds the fb against fb_b skew of the transistor divider in that run, whose fb and fb_b
carry the loop's wire and detector loads (-4.61, -5.73 and -5.61 ps at tt, ss and ff, within
0.11 ps of the divider check's figure).

The lock run starts at the transistor loop's own equilibrium, found on transistors in short
segments. Each segment continues the previous one's whole node state (441 nodes). The sequence takes
nothing from the settling run and runs beside it.

1. A start segment runs the ring from its operating point for 8 ns with the reference held low and
   both detectors disarmed, their retime master latch as well as its output. The controls start
   where the ring fit gives 1.0 GHz.
2. Ring nodes that swing more than 0.2 V below ground (the unused, floating plates of the band bank)
   are raised to ground.
3. A free run of two fb periods (40 ns) measures the ring's frequency over the one whole fb period
   that it holds. It fails if the filter's charge moves by more than 1 fC, which would mean a
   detector armed.
4. A trial of four reference cycles starts at the seed phase, 25 ps before half the falling edge's
   shift from mid-period (+25 ps at duty 50.5% and -75 ps at 49.5%). The reference is placed with
   the receiver's delay, measured once a corner on the receiver with both detectors, the divider's
   reference inverter and the wires as its load (232.3, 291.0 and 190.0 ps at tt, ss and ff,
   within 2.4 ps of what the lock segments read). Its net pump charge against phase gives the
   pumps' gain in lock where the phase spans at least 10 ps, and the pulsed pump bench's charge per
   edge for both pumps otherwise. From that gain come the phase of zero net charge and the control
   that puts the ring on target.
5. A check of five cycles follows, repeated once if its drift is over 1 ps a cycle.
6. The ten cycles of the lock run start 10 ps from the lock point so found.

The reference is held low through the start segment and the free run, so their decks are the same
at both duties. The run of the corner that reaches them first makes them and stores the state, and
the other duty's run reads it (``lock_free_shared``), as the block runs and the pulsed pump bench
are shared.

The first form of the bench started from the settled state of the fitted ring, with the controls
moved by a six-cycle trial. At tt it drifted -4.6 and -4.4 ps a cycle over its ten cycles (wander
20.7 and 20.8 ps at trim 16, recorded with commit d83a9c3), because the trial was
taken while the loop was still correcting.

Time step of the lock run
-------------------------

A closed loop's equilibrium belongs to the step that found it, so the lock run and every segment
before it use one maximum step (``--lock-step`` of ``benches/loop.py``), and ``loop`` prints it
(``lock_step_ps``) beside the lock figures. ``make lock-convergence`` runs the whole lock sequence at
20, 10 and 5 ps, each from its own start, after one set of block runs and one settling run, at duty
50.5%. It was run at tt and ss (``make lock-convergence`` at commit 598b735). The phase error is the lock run's own mean
over its ten cycles (``lock_phase_error_ps``). Times are per lock sequence, with two sequences
running at once beside other work.

.. list-table::
   :header-rows: 1

   * - Corner, step
     - Wander (ps)
     - Drift (ps a cycle)
     - Phase error (ps)
     - Spur (dBc)
     - Wall / CPU (s)
   * - tt, 20 ps
     - 6.33
     - -0.36
     - 1.26
     - -52.55
     - 755 / 745
   * - tt, 10 ps
     - 6.53
     - -0.40
     - 1.33
     - -52.18
     - 1156 / 1126
   * - tt, 5 ps
     - 6.65
     - -0.40
     - 1.90
     - -52.07
     - 1986 / 1944
   * - ss, 20 ps
     - 6.70
     - -0.60
     - 10.56
     - -54.29
     - 653 / 649
   * - ss, 10 ps
     - 6.96
     - -0.57
     - 9.18
     - -54.30
     - 1135 / 1121
   * - ss, 5 ps
     - 7.13
     - -0.51
     - 8.70
     - -54.23
     - 1872 / 1856

At 20 ps the figures stay within 0.43 ps of wander, 1.86 ps of phase error and 0.48 dB of spur of
the 5 ps run at both corners, inside the 2 ps, 10 ps and 2 dB that allow a coarser step, so CI runs
the lock sequence at 20 ps. The 5 ps sequence costs 2.6 to 2.9 times its CPU time. The earlier wander
of 39.3 ps at 5 ps came from a lock point found at 20 ps, and does not appear once each step finds
its own.

Bench run time
--------------

CI runs every corner, duty and mismatch sample side by side on eight job slots, and each fault's
copy one job at a time, the five faults side by side. The figures below are from the whole CI run
of commit 379fa25 on this 8-core machine (``.ci/run`` on a clean clone), as the benches print them
(``loop_wall_s``, ``loop_cpu_s``, ``model_wall_s``, ``model_cpu_s``, ``duty_wall_s``,
``duty_cpu_s``, ``trim_wall_s``, ``trim_cpu_s``, ``divider_wall_s``, ``divider_cpu_s``,
``flow_wall_s``, ``flow_cpu_s`` and the logic bench's run time line) or as the run folders' files
are stamped (``osc``, which prints no time). CPU time counts the bench's own process and every
finished child. The one-minute load average reached about 20 in the first quarter of the spec
check, so a run took longer than it would alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Wall time per run (s)
     - CPU time per run (s)
   * - ``osc`` (2 ngspice processes)
     - tt, ss, ff
     - 285, 152 and 373 (stamps)
     - not printed
   * - ``model`` (band search on two decks a round, every other run on four slots)
     - tt, ss, ff, and again at each for the trim-weight fault
     - 505, 361 and 272; 208, 139 and 186 under the fault
     - 892, 595 and 718; 745, 503 and 651 under the fault
   * - ``loop`` (settling run and lock sequence side by side, block runs once a corner)
     - tt, ss, ff at both duties
     - 841 / 842, 801 / 767 and 861 / 1094 (duty 50.5 / 49.5%)
     - 541 / 700, 562 / 619 and 752 / 879, of which the settling run 217 to 272 and the lock
       sequence 280 to 462; the run that makes the corner's block runs carries them
   * - ``duty``
     - 10 samples at each of tt, ss, ff, and again for its fault
     - 20 to 52; 17 to 32 under the fault
     - 18 to 37; 17 to 32 under the fault
   * - ``trim``
     - tt, ss, ff, and again for the trim-gate fault
     - 39, 33 and 64; 31, 28 and 51
     - 31, 26 and 50; 29, 26 and 50
   * - ``divider`` (2 ngspice processes)
     - tt, ss, ff, and again for the swallow fault
     - 76, 74 and 85; 68, 63 and 78
     - 105, 104 and 122; 106, 108 and 128
   * - ``logic``
     - once, and once more for the logic fault
     - 84; 76
     - 71; 72
   * - ``flow`` (two cores)
     - once
     - 285
     - 454
   * - ``lock_convergence`` (``make lock-convergence``, commit 598b735)
     - no
     - 20, 10 and 5 ps sequences side by side
     - 650 to 755, 1120 to 1160 and 1860 to 1990 per sequence, before the lock sequence was cut
   * - ``preset_gates``, ``preset_sequence``
     - no (``make preset-gates``, ``make preset-sequence``)
     - 7 for seven corners; 1.4 min at tt and ss, 2.1 min at slow and cold
     - about the same

The whole ``.ci/run`` took 2058 s (34 minutes) of wall time and 12244 s (3.40 hours) of CPU time,
11979 s user and 265 s system: pytest 25 s, the spec check 1319 s and the faults 709 s. That is
within the 40 minutes and 4 CPU hours that this machine must hold, and over the specification's aim
of 30 minutes and the 3 CPU hours aimed at, which stay listed (``ci_time``). The spec check ends
with the flow: signoff starts it when the trim and divider runs free a slot, 1034 s into the spec
check, and it ends at 1319 s, while the last loop run (ff, duty 49.5%) ends at 1094 s. The faults end with the duty fault,
whose copy runs its 30 samples one after the other (709 s); the trim-weight fault's copy of the
model bench runs ss, tt and ff in 533 s. A second clean-clone run, of commit 79af44f (documents
only after 379fa25), gave the same spec table, values and fault figures in 2203 s (spec check
1470 s, faults 695 s) and 13414 s (3.73 hours) of CPU, so two runs of the same benches differ by 7%
in wall time and 10% in CPU time, and both stay within 40 minutes and 4 CPU hours.

A machine of this kind with 2 cores would need at least 12244 / 2 = 6122 s and 13414 / 2 = 6707 s,
about 102 and 112 minutes, for the two runs' CPU times: within the hard limit of 120 minutes and
over the 60 that a run should keep. Less load per core would cut some of the CPU time that contention adds on 8 slots, and
nothing here was measured on 2 cores.

CPU budget per bench
~~~~~~~~~~~~~~~~~~~~

The budget shares the 3 CPU hours (10800 s) that the whole run aims at among the benches, the two
still to come included. The figures are sums over every run of a bench in the CI run of commit
379fa25, its fault copies included. ``osc``'s share is the run's total less every printed figure,
pytest and the logic bench, so it also carries signoff's own work and the package installs.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time, CI run of 379fa25 (s)
     - Budget (s)
   * - ``loop`` (6 runs)
     - 4053
     - 3300
   * - ``model`` (3 runs and 3 under the trim-weight fault)
     - 4102
     - 2700
   * - ``duty`` (30 samples and 30 under the duty fault)
     - 1422
     - 1100
   * - ``osc`` (3 runs) with signoff's own work
     - about 1158
     - 900
   * - ``divider`` (3 and 3 under the swallow fault)
     - 673
     - 650
   * - ``flow``
     - 454
     - 480
   * - ``trim`` (3 and 3 under the trim-gate fault)
     - 213
     - 220
   * - ``logic`` (2 runs) and pytest
     - 168
     - 250
   * - jitter estimate, not built
     - none
     - 500
   * - drawn ring: DRC, LVS, extraction and ring_range_high at three corners, not built
     - none
     - 600
   * - Whole run
     - 12244
     - 10800

``loop``, ``model``, ``duty`` and ``osc`` are over their budgets by 2735 s together, and
``divider`` by 23 s. The next cuts are in them: the model bench's fault copy runs its ring probes
again at every corner and both temperature ends, the duty fault's 30 samples run in series, and
the loop's settling run steps 50 ps over 1.8 us.

The CI run of commit 825f204, on the ring redesigned with xhigh_po's coefficient, took 2401 s
(spec check 1395 s, faults 975 s) and 13935 s of CPU time. Its CPU by bench is ``loop`` 4079 s,
``model`` 2430 s and 2563 s under the trim-weight fault, ``duty`` 801 s and 953 s under the duty
fault, ``divider`` 391 and 517 s, ``flow`` 518 s and ``trim`` 135 and 190 s. The duty bench waits
4 ns after each band change in place of 1 ns (Design failures), and the duty fault's 30 samples,
run one after the other, now end the run. ``osc`` adds two runs a corner for the supply pushing.

The CI run of commit a4f1fa5, with the control path rebuilt for noise, the ``noise`` bench and
the cuts below, took 2394 s of wall time (pytest 38 s, spec check 1546 s, faults 802 s) and 14108 s
of CPU time, 13861 s user and 247 s system, within 40 minutes and 4 CPU hours by 6 s and 292 s.
The CI run of commit 12917eb, which changes no bench's work, gave every figure the same and took
2476 s (spec check 1614 s, faults 820 s) and 14431 s of CPU, over both limits by 76 s and 31 s, so
this run time does not hold from run to run.
Its benches printed these times (``osc`` from its folders' stamps).

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall time per run (s)
     - CPU time per run (s)
     - CPU in CI (s)
   * - ``loop``, tt, ss and ff at duty 50.5 / 49.5%
     - 1059 / 945, 911 / 927 and 1040 / 1238
     - 903 / 614, 663 / 750 and 836 / 1112, of which the settling run 260 to 317
     - 4877
   * - ``model`` at tt, ss and ff; under the trim-weight fault
     - 515, 403 and 302; 197, 149 and 175
     - 926, 627 and 703; 711, 505 and 595
     - 2255 and 1812
   * - ``duty``, 10 samples at each corner; under the tap fault, in series
     - 20 to 49 a sample; 793 for the 30
     - 20 to 41 a sample
     - 864 and 783
   * - ``divider`` at tt, ss and ff; under the swallow fault
     - 111, 104 and 116; 70, 80 and 84
     - 134, 140 and 161; 110, 119 and 137
     - 435 and 366
   * - ``trim`` at tt, ss and ff; under the trim-gate fault
     - 59, 63 and 94; 42, 34 and 63
     - 46, 40 and 75; 37, 33 and 61
     - 160 and 131
   * - ``flow``
     - 307
     - 515
     - 515
   * - ``noise`` at ss
     - 246
     - 287
     - 287
   * - ``logic``; under the logic fault
     - 98; 93
     - 86; 85
     - 171
   * - ``osc`` at tt, ss and ff, signoff's own work and the installs
     - 416, 226 and 403 (stamps)
     - not printed
     - about 1370 (the rest of the run's CPU)

Against the run of commit 825f204, ``loop`` rose by 798 s (its cause was not run down), ``model``
and its fault copy fell by 926 s, and ``noise`` added 287 s. The cuts from inside ``model`` and ``loop`` (next section) come to
about 470 s over CI's runs, short of the 2500 s that R6-3 asks before the drawn ring's additions,
so ``ci_time`` stays listed.

How the CI run came down from 79 minutes (commit d2ea40a) to 34:

.. list-table::
   :header-rows: 1

   * - Change
     - Whole CI run
   * - d2ea40a: the benches before the cuts below
     - 4729 s (spec check 2896 s, faults 1790 s)
   * - 641cbe0: ``osc`` without its sizing runs and on one sweep resolution; the duty bench on its
       own probe deck with three measured cycles; the model bench's fastest probe folded into its
       band search and its ring curves, divider count and pump start shortened; the loop's divider
       skew from its ring fit run, its duty-independent runs made once a corner, and its lock
       sequence seeded from the fit and run beside the settling run
     - 3524 s (spec check 2151 s, faults 1332 s)
   * - c718b6c: the model bench's block runs and model files on four slots in place of two
     - 3008 s (spec check 1864 s, faults 1108 s)
   * - c9332c9: the redesigned ring, with the model bench and ``osc`` running both temperature
       ends at every corner (the design review's clean-clone run, R5-5)
     - 58 minutes, 6.0 CPU hours
   * - 379fa25: the flow bench added; the model's enable sweep vectorised; the model bench's ring
       probes shared within itself; the loop's lock sequence cut to what its record needs; the
       swallow fault on the ``divider`` bench and the trim-gate fault on the ``trim`` bench in
       place of the whole model bench at every corner
     - 2058 s (spec check 1319 s, faults 709 s), 3.40 CPU hours

The earlier runs of 009dc69 (2879 s) and 515ebee (2734 s, a sign-off run, not a clean clone) came
between c718b6c and c9332c9, as the ring was redesigned; three runs of the same benches at c718b6c
and two commits after it took 42 to 52 minutes, so a run's wall time on this machine moves by about
a fifth from run to run.

An earlier form of ``osc`` took 8.6 minutes at tt and ff on two processes and did not finish at ss
once the ring was fed from the bias block. It now probes three control voltages a band (0.45 V, the
mid tap and 1.35 V, and mid plus and minus 0.1 V on the gain band) with KLU.

Cuts inside the model and loop benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

R6-3 asks for cuts from inside ``model`` and ``loop``, which the trim-weight fault's copy and both
duties share. The cuts of commits 656c064 and 4328193 keep every corner, duty, sample and row, and
every printed figure. Pump decks that differ only in their pins run one after another in one ngspice
session, each from its own operating point, so the netlist is read and expanded once and every run
reads bit for bit as its own deck did. The band search's probe decks do the same in one ngspice
process a worker and temperature, driven round by round through a pipe (``blocks.RingSession``),
since each round waits on the one before it; every probe's data file is byte for byte that of its
own deck at tt, ss and ff. Three runs end sooner, where their measurement is taken, and the four
decks that ran on ngspice's default solver run on KLU, which takes the same Newton steps. The model
bench stops each of the lock time's 16 acquisitions at its lock, since it prints the lock time
alone, and gives NumPy one BLAS thread. The loop bench reads its pump mismatch at the model bench's
20 ns step.

The times below are single-corner measurements at ss, on the circuits of commit 3343654, and the
lower CPU time of each part's runs is given. The parts cut in 656c064 ran in its tree and in that of
3343654 side by side, twice, beside other jobs on the 8-core machine (one-minute load 7 to 11). The
band searches at ss and -40 C ran four times in turn in the trees of 656c064 and 4328193 (load 0.2
to 3), and the loop's nearest band twice side by side. CI runs the model bench six times (tt, ss and
ff, and again under the trim-weight fault), 14 band searches in all, and the loop's block runs and
pulsed pump deck three times, once a corner.

.. list-table::
   :header-rows: 1

   * - Cut
     - Bench
     - CPU at ss, before / after (s)
     - Runs in CI
     - Saved in CI (s)
   * - Dual and fallback pump curves at every trim in one session (eight decks at ss in two
       sessions, the corner's trims and the swing cases')
     - ``model``
     - 16.2 / 10.9
     - 6
     - 32
   * - Pump B's start at both trims in one session, 1.0 us from dual in place of 1.5 us, KLU
     - ``model``
     - 14.5 / 9.1
     - 6
     - 33
   * - Detector deck over two reference cycles in place of three, KLU
     - ``model``
     - 14.6 / 10.4
     - 6
     - 25
   * - Pulsed pump deck with KLU
     - ``model``, ``loop``
     - 16.8 / 13.7
     - 9
     - 27
   * - Preset sequence with KLU
     - ``model``
     - 11.6 / 10.6
     - 6
     - 6
   * - Model work on the six channel files: lock time stopped at lock, one BLAS thread
     - ``model``
     - 49.1 / 37.2
     - 6
     - 71
   * - Pump mismatch samples at 20 ns in place of 10 ns
     - ``loop``
     - 36.4 / 28.6
     - 3
     - 23
   * - Receiver run over one reference period and 2 ns in place of two periods
     - ``loop``
     - 7.9 / 5.0
     - 3
     - 9
   * - Band search probes in one session a worker (20 decks at ss and -40 C in 4 sessions)
     - ``model``
     - 200.4 / 192.4 for two searches
     - 14 searches
     - 56
   * - Nearest band probes in one session (3 decks at ss)
     - ``loop``
     - 27.4 / 25.8
     - 3
     - 5
   * - Together
     -
     -
     -
     - 287

Every figure that the two benches print stayed the same (``signoff sim`` of ``model`` at tt, ss and
ff and of ``loop`` at ss, duty 50.5%, on commits 656c064 and 4328193 against the same runs on
3343654), but the detector's. Over two cycles its pulse widths read up to 0.06 ps wider at ff
(216.12 against 216.06 ps up) and 0.01 ps apart at tt and ss, and ``pump_q_edge_pct`` read 18.651
against 18.654% at ff, which moved ``spur_fallback_n16_dbc`` and ``spur_fallback_n18_dbc`` at ff by
0.01 dB. The tolerance taken is 0.1 ps and 0.1 dB. At 20 ns the loop's mismatch read 1.27111,
1.86075 and 1.97388% at ss, tt and ff (trims 21, 19 and 17) against 1.27117, 1.86072 and 1.97387% at
10 ns, so ``pump_mismatch_pct`` and the pumps' ``up_skew`` in the loop deck, written to six
decimals, are the same. The lock time's runs stopped at lock took 0.44 to 0.87 s of CPU a channel
file against 2.2 to 3.5 s, with every lock time the same, on the channel files of the runs of
3343654 at the three corners. The band searches' four runs in turn spread by 10%, more than the
sessions save, and ngspice's own count of netlist loading, parsing and expansion (1.6 s a probe deck
at ss, 16 decks fewer for two searches) puts the saving at about 25 s where the lower times give 8
s. The whole ``model`` bench at ss took 471 s of CPU on 4328193 against 539 s on 3343654, and
``loop`` at ss, duty 50.5%, 531 s against 574 s, each a single run beside other jobs.

The 287 s fall well short of the 2500 s that R6-3 asks for. At ss on 3343654 the model bench spent
492 of its 539 s in ngspice: 218 s in the band search's probes at the corner and at -40 C, 108 s in
the ring curves, 50 s in the divider check, 32 s in the pump mismatch and 84 s in the other block
decks. The loop at ss, duty 50.5%, spent 173 s in the settling run, 259 s in the lock sequence
(108.5 s in the lock run) and 124 s in its block runs. A probe's 10 ns of settling and 10 ns of
measure, the curve points' times, the lock sequence's 20 ps step and the settling run's 1.8 us at
50 ps come from recorded runs, and a probe that moves by 0.01% can move a gain-measure count, whose
step is 0.1% of frequency, and with it a trim, so none of these was shortened. These were tried and
dropped:

- The mismatch ramp over 0.75 to 1.05 V, or over 0.65 to 1.15 V, at the full ramp's rate read
  1.316 and 1.347% at ss against 1.351% (``pump_updn_3sigma_pct`` 3.105 and 3.260 against 3.269%),
  and saved 4 to 6 s, since the ten samples' netlist expansion (17 s) and operating point (about
  10 s of gmin stepping) stay.
- ngspice's device bypass cut a probe's transient by about 15% and moved the ring's frequency by
  0.2% (645.94 against 644.63 MHz, band 16 at ss).
- Pump B's start at a 2 ns step read its down side at 0.2658 us against 0.2659 us.
- A ``.nodeset`` from the 27 C divider state spares the 25 s transient operating point of tt's
  divider at 125 C, but lands in another latch state with some nodes at mid-rail.

The ring curves of one temperature could share a session too (some 50 s over CI's runs), but they
would no longer run side by side, which lengthens the model bench and its fault copy. The divider
check's shorter count came in the second round.

Second round of cuts
^^^^^^^^^^^^^^^^^^^^

The second round lets a figure move within its accuracy, when a longer run shows the cut version
as close to the settled value as the row needs. The accuracy taken is 0.01% of ring frequency (a
gain-measure count step is 0.1%), 0.1 ps of phase, and 0.1 dB, 0.01 MHz and 0.1 deg in the model
rows. Commits 3ca1b24, de1f2b6 and 59452db cut about 180 s of CPU over CI's runs. With the first
round's 287 s that makes about 470 s, far short of the 2500 s of R6-3. What was measured and why
nothing larger was found follows the table.

.. list-table:: Second-round cuts (schematic)
   :header-rows: 1

   * - Cut
     - Bench
     - CPU before / after (s), corner and how measured
     - Runs in CI
     - Saved in CI (s)
   * - The divider check counts, times and skews over two fb periods in place of three, so its
       count deck stops at 76 ns in place of 96 ns (3ca1b24)
     - ``model``
     - 31.1 / 23.4 at ss, the count deck of commit a42d783 run alone in ngspice at each length, the
       lower of two runs each
     - 6
     - 46
   * - A ring probe that follows a step of band alone, its controls held, settles 8 ns in place of
       10 ns before its 10 ns measure. The first probe of a deck and a step of the controls keep
       10 ns (de1f2b6)
     - ``model``, ``loop``
     - 100.1 / 89.6 for the band search at ss (125 C), the lower of two runs each in turn with a
       spread of 5 and 10 s, so the saving is taken from the simulated ring time, 420 / 398 ns
       (4.4 to 5.5% over the searches at ss, ss at -40 C, ff and tt) of about 110 s a search
     - 14 band searches, 3 nearest-band searches
     - about 80
   * - The pump mismatch deck starts every sample from a ``.nodeset`` of one nominal sample's
       operating point, which a deck of its own gives in about 1 s, so the samples' operating point
       takes 8 Newton iterations in place of 1031 with gmin stepping (loop's deck at ss) (59452db)
     - ``model``, ``loop``
     - 37.2 / 30.9 at ss, trim 18, the mismatch alone with the nominal deck, the lower of two runs
       each in turn
     - 9
     - 57
   * - Together
     -
     -
     -
     - about 180

The divider repeats every fb period once started. In the count decks above its counts, its high
phases and its skew read the same over two periods as over three, and its delays moved by 4 fs at
most (544.078 against 544.082 ps at ratio 16), under the 0.1 ps that they are printed to.

The band search's probes were compared with the same search run with three times the settling
after each step of band. The table gives the largest difference of any probe of the search from
that longer run, in ppm of frequency. Each is the model bench's band search (``calibrate`` of
``benches/model.py`` on the schematic, tree of de1f2b6, the settling set per run by a script outside
the tree). In every run the bands, the counts at both taps and the trims were the same.

.. list-table:: Band search probes against three times the settling after a step of band
   :header-rows: 1

   * - Corner
     - 5 ns against 15 ns
     - 10 ns (before) against 15 ns
     - 8 ns against 24 ns
     - 10 ns (before) against 24 ns
   * - ss, 125 C
     - 38
     - 22
     - not run
     - not run
   * - ss, -40 C
     - 29
     - 37
     - not run
     - not run
   * - ff, -40 C
     - 66
     - 54
     - not run
     - not run
   * - tt, 27 C
     - 202
     - 24
     - 63
     - 39
   * - tt, 125 C
     - not run
     - not run
     - 46
     - 32
   * - ff, 125 C
     - not run
     - not run
     - 41
     - 34

At tt the 5 ns settle read 119 to 202 ppm low after steps that switch bit 4's bank off (18 to 10,
17 to 11 and 18 to 14), so 8 ns was taken. It was run at tt and at 125 C at tt and ff, and at ss,
ss at -40 C and ff 5 ns already holds within 66 ppm. ``signoff sim`` of ``model`` at ss on de1f2b6 against the same run on a42d783
gives the same bands, counts, trims, block figures, divider delays and skews and phase margins. The
ring curves take their taps from the probes and moved the rows within their accuracy:
``bw_dual_mhz`` 3.5045 against 3.5052, ``bw_fallback_mhz`` 3.6360 against 3.6367, the
``bw_swing`` cases by up to 0.0030 MHz (3.0495 against 3.0465 MHz, fallback at ratio 20 from hot to
cold, and ``bw_swing_mhz`` 4.2296 in both), Kv by up to 0.04 MHz/V, ``switch_excursion_ps`` 116.85
against 116.87 and ``spur_0g9_dbc`` -52.87 against -52.86. The same run on 59452db printed every
figure as on de1f2b6. The whole bench took 510.3 s of CPU on a42d783, 512.1 s on de1f2b6 and 606.0 s
on 59452db, each a single run beside other jobs (one-minute load 2 to 11), so the cuts, some 5% of
the bench, are lost in the spread of whole runs, and each is measured on its own part. The loop's nearest band at ss, tt and ff
chose the same bands (7, 12 and 20) with the shorter settling, its probes within 33 ppm of before,
and the loop takes no other figure from those probes.

From the nominal sample's state the mismatch samples read the same currents within 0.15 nA.
``pump_mismatch_3sigma_pct``, ``pump_mismatch_mean_pct`` and ``pump_updn_3sigma_pct`` read
1.667582, -0.223702 and 2.558206% before and after (ss, trim 18), and the loop's samples at trim 19
1.670827% in both. ``signoff sim`` of ``loop`` at ss, duty 50.5%, on 59452db printed every figure as
on a42d783, from the band and trim to the lock run. Its CPU time, 841.4 against 748.5 s, and that of
the same trial segment, 97.2 against 63.6 s, show how far single runs move with the machine's load.

The first probe of each tap deck starts from the operating point at the mid tap and steps its
controls at once, so it settles slowest of all. At ss it read 680 ppm (band 10, low tap) and 202
ppm (band 10, high tap) from the same probe with 30 ns of settling, near the 0.1% of a count step.
Band 10 was not kept at ss, so no trim moved, but the band choice weighs its counts. The curve
points are not settled to 0.01% either (below). Neither was changed here, since both cost time.

These were measured and dropped in the second round:

- A probe's first setting runs from the operating point. Between 5 and 10 ns of settling it moves
  by 110 to 160 ppm (bands 4 to 16 at the mid tap, ss), and between 10 and 30 ns by 5 to 33 ppm, so
  the first probe of a deck keeps 10 ns.
- A running transient for each session (``stop``, ``alter`` and ``resume`` in pipe mode, which
  ngspice 45 does) would spare each probe deck's operating point and start. The operating point
  takes about 50 Newton iterations against about 4300 for 20 ns of probe (ss), and a probe's cost is
  set by its simulated time at 4.2 iterations a 20 ps step, so only the shorter settling after a
  step of band pays, and that is the cut above.
- The ring curves at their present times read the 0.45 V and 1.35 V points 260 and -220 ppm from a
  run with three times the settling (bands 10 and 11 at ss), at 0.85 times the settling 500 to 640
  ppm, and at 0.7 times 1210 to 1300 ppm on band 11, while band 10 failed its settled check at
  1.35 V. So the curve times stay.
- Frequency falling with the band code decides no step of the binary search before its probe.
  Replayed on the probes of the searches at ss, ss at -40 C, ff and tt, round by round with every
  probe of the earlier rounds known, it spares none of the 8 to 11 mid-tap probes.
- A tighter tolerance, ``reltol=1e-4``, read the probes of a tap deck 100 to 250 ppm higher than
  the default 1e-3 in 1.6 times the iterations, and a looser one (2e-3 and 3e-3) saved 4 and 5% of
  the iterations, so the default stays.
- A lock-sequence deck of the loop spends about 15 s before its transient, in the netlist (about
  12 s, mostly subcircuit expansion) and in the operating point that holds the carried state of
  441 nodes. From the segments' CPU at ss, a segment costs about 15 s plus 0.5 s a simulated
  nanosecond, so the three or four segments of each duty's run and the two shared ones carry about
  400 s over CI's runs. ngspice cannot set node voltages in a running session, and ``uic`` from the
  carried state took 2160 Newton iterations for the first 40 ps against 39 after the operating
  point, so each segment stays a deck of its own.
- The settling run's operating point takes about 700 Newton iterations with gmin stepping (some
  5 s a run at ss), and that of the lock sequence's start segment, shared by both duties, some 14 s
  by the segment costs above. Each would need a state to start from, as the pump mismatch now has,
  and neither is built.
- The trim-weight fault changes the pump alone, so its copy of the model bench runs the band
  searches, ring curves, divider check and filter of the fault-free runs again. Benches share no
  results, so they stay.

The loop at ss, duty 50.5%, on a42d783 took 748.5 s of CPU beside the runs above (one-minute load 7
to 11): the settling run 252.9 s, the lock sequence 342.9 s (start 29.8, free run 38.4, trial 63.6,
check 90.6 and lock run 120.6 s) and the block runs with the rest 152.7 s.

Ring over temperature
---------------------

The band and the pump trim are set once, at start-up, so the ring's fine gain and its mid-tap
frequency must hold over -40 to 125 C with the band and trim they were chosen at. The ring of the
previous landings read Kv of 491 MHz/V at -40 C and 177 MHz/V at 125 C at tt (R4-11). The cause
was the ring, not its control path. With the fixed and control paths taken out and an ideal current
drawn from pctl, band 10 of that ring ran at 0.81, 0.99, 1.08 and 1.12 GHz for 60, 100, 150 and
200 uA at tt and 27 C, and reached only 0.98 GHz at 200 uA at 125 C (``osc``'s deck builder at
commit 20dd935, ring and tap loads and bias block as in ``osc``, the ring's XMfix and XMvi_s taken
out and a current source drawn from pctl; the edited netlist was not kept). Near 1.0 GHz the ring gave about
6, 2.5 and 0.7 MHz per uA at -40, 27 and 125 C. Its stage devices, not its starving devices,
limited the stage current at 1.0 GHz, so Kv fell with the stage devices' strength when hot.

The kit's xhigh_po is flat over temperature in ngspice. Its body is a resistor whose value is an
expression of its own voltage, and ngspice applies no ``tc1`` or ``tc2`` of the model card to such
a resistor (a constant resistor with the same card moves from 113 to 80 kOhm between -40 and 125 C,
the expression form stays at 100 kOhm). A 50 um xhigh_po reads 105.96, 105.96 and 105.93 kOhm at
-40, 27 and 125 C at tt, high_po 16.2, 16.6 and 17.6 kOhm and generic_po 2.41, 2.55 and 2.80 kOhm,
and the bias block's V/R current (``icp_ref``) is 4.06 to 4.07 uA over the range (operating points
of one resistor of each type at 1 V, and of the bias block alone with icp_ref mirrored into a 0.9 V
source, at tt; those decks were not kept). In simulation the
control gain V/R is therefore flat and Kv follows the ring's own current-to-frequency gain. In
silicon xhigh_po would add its coefficient to the control gain, the pump's unit and the filter's R
alike, so the pump current times the filter's R still cancels and Kv gains the resistor's rise when
hot, against the ring's fall. Every bench now restores the coefficient ("xhigh_po's temperature coefficient", below).

The redesign makes the ring starved at the channels' current and takes the fixed current from the
V/R current:

- The stage inverters are three times wider (lvt pfet 24/0.35, nfet 12/0.3) and the starving
  devices and their diodes 2.2 times as wide (pfet 88/0.3, nfet 44/0.3, ratio 10 kept), so the
  stage devices carry the starving current with margin when hot.
- The bank unit is 2.4 x 2.4 um with the same weights (a half step, then 1, 2, 4 and 8 units), so
  that the 31 steps span the corners' range with the larger stage capacitance.
- The control branches keep their lvt input devices and xhigh_po degeneration (106 kOhm) and lose
  the knee branches; the summed branch current enters pctl at a gain of 2.
- The ring's fixed current is 5.3 times nbias (86 uA at tt), and nbias is 15 uA mirrored from the
  bias block's V/R current and 1.2 uA from its core. The V/R current alone held Kv best but let the
  mid-tap frequency fall by 7% from -40 to 125 C, and more core current held the frequency but
  moved Kv more, because a ring that holds its frequency when hot needs more current there.

Candidates were run with ``osc``'s deck builder (commit 20dd935 to c57f282, bias block, taps and
loads as in ``osc``) at bands 0, 4, 12 and 31, both controls at 0.45 V, the mid tap plus and minus
0.1 V and 1.35 V. Kv is the 0.2 V chord around the mid tap on band 4, near 1.0 GHz at tt. Every
candidate has the 2.4 um unit and a control gain of 2. "Core" is the share of nbias from the bias
core, the rest being V/R.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Stage, starving (times the old)
     - Fixed current at tt, core share, degeneration
     - Kv at tt, -40 / 125 C (MHz/V; osc: band nearest 1.0 GHz)
     - Band 4 mid tap at tt, -40 / 125 C (GHz)
     - Band 0 at ss, 125 C (GHz)
     - Band 31 at ff, -40 C (GHz)
   * - R1
     - 2, 2.5
     - 59 uA, 20%, 174 kOhm
     - 202.5 / 153.0
     - 0.998 / 1.013
     - 1.069
     - 0.507
   * - R2
     - 2, 2.5
     - 81 uA, 20%, 131 kOhm
     - 215.5 / 137.0
     - 1.207 / 1.182
     - 1.214
     - 0.644
   * - R3
     - 2.5, 3
     - 87 uA, 20%, 131 kOhm
     - 207.0 / 144.0
     - 1.235 / 1.198
     - 1.218
     - 0.677
   * - R4
     - 3, 2
     - 76 uA, 20%, 116 kOhm
     - 242.5 / 186.5
     - 0.956 / 0.963
     - 0.974
     - 0.564
   * - R5
     - 2.5, 2
     - 71 uA, 20%, 116 kOhm
     - 256.5 / 190.5
     - 1.009 / 1.015
     - 1.038
     - 0.567
   * - R6
     - 2.5, 2
     - 78 uA, 25%, 106 kOhm
     - 266.5 / 184.0
     - 1.069 / 1.082
     - 1.095
     - 0.608
   * - R7
     - 2.5, 2
     - 78 uA, 0%, 106 kOhm
     - 262.0 / 209.5
     - 1.087 / 1.011
     - 1.039
     - 0.616
   * - R8
     - 2.5, 2
     - 80 uA, 12.5%, 106 kOhm
     - 227.9 / 171.3 (osc)
     - see below
     - 1.097
     - 0.647
   * - R9
     - 2.5, 2
     - 81 uA, 7.5%, 106 kOhm
     - 228.2 / 179.6 (osc)
     - see below
     - 1.078
     - 0.645
   * - R10, now analog/vco.spice
     - 3, 2.2
     - 86 uA, 7.5%, 106 kOhm
     - see below
     - see below
     - see below
     - see below

More current per stage width (R2, R3, R6) bought speed at ss and cost Kv when hot, and wider stage
devices (R4) held Kv but lost the speed. R8 met every oscillator row, but its Kv moved by 1.33 to
1.40 times and the model bench read bw_swing at 4.05, 4.45 and 3.98 MHz at tt, ss and ff (the
trim set at 125 C and run at -40 C in fallback). R9, with less core current, held Kv better but
missed temperature_hold at ss (-1.08%). R10 is the chosen trade: the wider stage of R4 with 2.2
times the starving width and R9's bias. Its figures on the schematic, from ``signoff sim`` of
``osc`` and of ``model`` at tt, ss and ff on the netlist committed with these notes (R8 and R9 from
the same benches on their own netlists):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Kv at -40 / 125 C, band nearest 1.0 GHz (MHz/V)
     - 226.9 / 187.6
     - 204.1 / 172.0
     - 241.4 / 196.0
   * - Kv at the corner's temperature (MHz/V)
     - 215.4
     - 172.0
     - 241.4
   * - Lowest and highest band at the mid tap (GHz)
     - 0.488, 1.267
     - 0.377, 1.032
     - 0.646, 1.539
   * - Fastest band, bare schematic (GHz)
     - 1.314
     - 1.067
     - 1.600
   * - Smallest overlap (%)
     - 12.6
     - 10.3
     - 15.1
   * - Smallest reach of a band chosen at one temperature end at the other (%)
     - 1.85
     - 1.61
     - 5.95
   * - bw_swing, the case nearest a bound (MHz)
     - 2.114
     - 2.198
     - 2.175

Kv moves by 1.21, 1.19 and 1.23 times over the range at tt, ss and ff, against 2.8 to 3.4 before.
Over the fine range that lock uses, Kv in 0.1 V chords from 0.2 V below to 0.2 V above the mid tap
on the band nearest 1.0 GHz (bands 6, 2 and 13) reads 206 to 211, 163 to 169 and 234 to 237 MHz/V
at tt, ss and ff, within 2.4, 3.6 and 1.3% of its mean (``osc``'s deck builder, commit e105040),
so the knee branches are no longer needed.
At the four crossings (``make osc-crossings``, commit 515ebee) the smallest overlap is 10.3, 11.9,
8.1 and 16.7% at slow and cold, fast and hot, ss with low passives and ff with high passives
(0.8% at ss with low passives before), the slowest band reaches 0.622 GHz at fast and hot at most,
the fastest 1.119 GHz at slow and cold at least, and temperature_hold reads 1.64, 6.42, 0.05 and
4.89%. The ss crossing with low passives keeps only 0.05% of reach: its 1.0 GHz band chosen at 125 C
reaches the channel at -40 C with that much to spare at 0.45 V.

The price is speed: the fastest band at ss is 1.032 GHz with wire estimates and 1.067 GHz bare,
where the plan asks 1.1 GHz after extraction. At the stage's extraction ratio of 0.739 at band 0
at ss the drawn ring would reach about 0.79 GHz there. This was listed (``ring_speed``) until the redesign with the card's coefficient below.

xhigh_po's temperature coefficient
----------------------------------

ngspice drops the temperature coefficient of the kit's ``res_xhigh_po``. The body is a resistor
whose value is an expression of its own voltage, and ngspice applies no ``tc1`` or ``tc2`` of the
model card to such a resistor, so every run before commit d8520a1 held xhigh_po flat over
temperature. The foundry card (the body of ``res_xhigh_po__base`` in ``sky130_fd_pr`` and its
``resbody`` model) gives ``tc1 = -1.47e-3 - 5e-7*(rs - 2000)`` and ``tc2 = 2.7e-6`` about 25 C,
where rs is the sheet resistance (2000 Ohm per square, 1700 and 2300 at the low and high passive
corners). The combined library multiplies by rs itself where the card has its deviation, which
would give -2.47e-3 per K. The benches follow the card.

``daltwin/spice.py`` restores the coefficient. ``card_header`` copies the corner's header into
the run's folder with the kit's resistor models swapped for a generated copy
(``models_resistors_card.spice``, written by ``card_resistors``) in which the body's value is
multiplied by ``1 + tc1*(temper-25) + tc2*(temper-25)**2`` with the voltage terms kept, and the
body model's own coefficients are set to zero so that a simulator that applied them would not count
them twice. The width cells (``res_xhigh_po_0p69`` and the others) call the generic cell, so they
follow. Every bench takes its header through ``card_header``, the block decks run through
``benches/deck.py``, ``stage_ratio`` swaps the line in its own model lines, and ``spice.run``
refuses a deck that includes the kit's resistor models directly or through a header.
``tests/test_card_resistors.py`` runs a 50 um resistor of the generic cell and of the 0.69 um cell
at -40, 27 and 125 C at rs of 1700, 2000 and 2300 and checks the ratio to 25 C against the card
within 0.2%. A 50 um xhigh_po at tt reads 1.107 times its 25 C value at -40 C and 0.880 times at
125 C, against 1.000 before.

Ring with xhigh_po's coefficient
--------------------------------

With the coefficient restored, the ring of commit c9332c9 (R10 above) no longer held its band over
temperature. Its fixed current was 92.5% V/R on xhigh_po, and V/R rises 1.29 times from -40 to
125 C with the card's coefficient. ``osc`` at ss on commit d8520a1 read temperature_hold at -8.05%,
Kv at 203.1 and 162.3 MHz/V at -40 and 125 C, range_high 1.114 GHz and band_overlap 8.9%. The
redesign changes the ring's fixed current, the stage and the widths of every resistor.

- The ring's fixed current comes from a reference of its own in the bias block: a second V/R loop
  with 0.2 vdd across xhigh_po and high_po in series. xhigh_po falls by 1.47e-3 and high_po rises
  by 5.1e-4 per K, so a sum with 85% of its value in high_po rises by about 2e-4 per K. The pump's
  unit keeps its own V/R loop on xhigh_po of the filter's width (0.69 um), so the pump current times
  the filter's R still cancels. The core's share of nbias is gone, because the core's current
  rises 2.6 times from -40 to 125 C at tt with the coefficient in place (operating points of the
  bias block, the voltage across the core's resistor over the card's value; the decks were not
  kept).
- The control degeneration stays on xhigh_po. Its 1/R rises when hot and makes up for the starved
  stage's lower gain there, so Kv now rises slightly from -40 to 125 C where it fell before.
- The stage nfet is an lvt device at the minimum length (8/0.15, nf = 4) and the inverter pfet is
  20 um wide in place of 24. The pfet's gate is most of each node's load. The least significant
  bank bit is one 1.63 um plate on a 0.65 um switch in place of a unit in series with a unit to
  ground, which takes a plate's bottom parasitic off the fastest band (R5-2).
- Every xhigh_po and high_po is drawn at a width the kit has (R5-7): 0.69 um for the pump's unit,
  the filter, the control degeneration and the ladder, 1.41 um in the core, 2.85 um for the xhigh
  part of the ring reference and 0.35 um in the ring's bias filter.

Candidates were run with ``osc``'s deck builder on the corner's header with the card's coefficient
(bands 0, 8, 16 and 31, both controls at the mid tap and 0.1 V either side, at -40 and 125 C; the
script was not kept). The ratio is the mid-tap frequency at 125 C over that at -40 C at ss.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Band 0 at 125 C (GHz)
     - Hot over cold, bands 0 / 8 / 16
     - Kv cold over hot, bands 0 / 8 / 16
   * - New stage, fixed current V/R on xhigh_po (commit eddea12)
     - 1.507
     - 1.003 / 1.190 / 1.262
     - 1.234 / 1.123 / 1.054
   * - Flat sum (74% high_po), core share kept
     - 1.440
     - 0.913 / 1.054 / 1.108
     - 1.034 / 0.958 / 0.912
   * - Flat sum, no core share (commit 842f8f2)
     - 1.385
     - 0.886 / 1.016 / 1.065
     - 0.960 / 0.896 / 0.858
   * - As 842f8f2, pfet 20 um
     - 1.539
     - 0.900 / 1.032 / 1.076
     - 0.992 / 0.918 / 0.879
   * - As 842f8f2, pfet 18 um
     - 1.604
     - 0.909 / 1.038 / 1.080
     - 1.019 / 0.939 / 0.898
   * - Pfet 20 um, sum 85% high_po (commit ecdf32e)
     - 1.532
     - 0.886 / 1.010 / 1.052
     - 0.966 / 0.896 / 0.860

The starved bands run fast when hot because the control current rises with the degeneration's
1/R and the lvt input's falling threshold. A sum that rises with temperature offsets part of that,
and the fastest bands, where the stage devices limit the speed, run slow when hot whatever the
fixed current does. The 18 um pfet was faster still. It was not run at ff, where the 20 um pfet
with the rising sum already brings band 31 to 0.781 GHz at 125 C (the same candidate runs), 2.4%
inside range_low at the crossing of ff, 1.89 V and low passives when hot. Commit 842f8f2 read temperature_hold at 8.47, 2.79 and 8.08% at tt,
ss and ff with the 24 um pfet. The 20 um pfet with a flat sum read 3.94 and 5.10% at ss and ff,
range_low 0.751 GHz at ff, and the divider counted right at the fastest setting, 2.561 GHz at ff
(``signoff sim`` of ``osc`` and ``divider`` on that netlist).

The figures of commit ecdf32e, from ``signoff run`` on the schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Kv at -40 / 125 C, band nearest 1.0 GHz (MHz/V)
     - 215.5 / 237.0
     - 193.7 / 213.6
     - 236.8 / 258.2
   * - Mid-tap drift from -40 to 125 C on the channels' bands
     - -0.2 to +2.1% (bands 12 to 18)
     - -0.8 to +3.1% (bands 6 to 11)
     - +0.7 to +2.2% (bands 20 to 29)
   * - Supply pushing on the gain band, controls held (MHz/V)
     - 363.4
     - 479.8
     - 248.9
   * - Lowest and highest band at the mid tap (GHz)
     - 0.557, 1.911
     - 0.418, 1.501
     - 0.757, 2.384
   * - Smallest overlap (%)
     - 9.3
     - 8.9
     - 10.7
   * - temperature_hold (%)
     - 6.16
     - 3.65
     - 7.88
   * - bw_swing, the case nearest a bound (MHz)
     - 2.41
     - 2.31
     - 2.35
   * - Fastest setting, band 0 and 1.35 V (GHz, divider bench)
     - 2.050
     - 1.621
     - 2.542

Kv moves by 1.10, 1.10 and 1.09 times over the range at tt, ss and ff, against 1.25 to 1.40 with
the coefficient on R10. The mid-tap drift is taken from ``osc``'s probes at both ends on the bands
that the band search visits. The duty taps were re-centred for the new stage (below).

``make osc-crossings`` (``scripts/osc_crossings.py``) runs ``osc`` at every crossing of process
(ss, ff), supply (1.71, 1.89 V), passives (resistors and capacitors high or low, together and
against each other) and the corner temperature (-40 and 125 C), 32 runs, writing each crossing's
header as signoff does, since signoff takes only passives that move together. On commit 1091d91
every crossing holds every oscillator row. It took 39 minutes of wall time on three workers and
13329 s of CPU time.

.. list-table::
   :header-rows: 1

   * - Row
     - Least margin over the crossings
     - Where
   * - temperature_hold
     - 2.118%
     - ss, 1.71 V, resistors and capacitors low, 125 C
   * - band_overlap
     - 3.204%
     - ss, 1.89 V, resistors and capacitors high, -40 C
   * - range_low
     - 0.7774 GHz
     - ff, 1.89 V, resistors and capacitors low, 125 C
   * - range_high
     - 1.5069 GHz
     - ss, 1.71 V, resistors and capacitors high, 125 C

Kv on the band nearest 1.0 GHz spans 183.7 to 310.3 MHz/V over the crossings and moves by at most
1.21 times between -40 and 125 C (ff, 1.71 V, resistors high and capacitors low). The overlap is
least at ss when cold.

The same target on commit a42d783, with the control path rebuilt for noise (below), again holds
every oscillator row at all 32 crossings. It took 67 minutes of wall time on two workers beside
other jobs and 14710 s of CPU time.

.. list-table::
   :header-rows: 1

   * - Row
     - Least margin over the crossings
     - Where
   * - temperature_hold
     - 5.162%
     - ss, 1.89 V, resistors and capacitors high, -40 C
   * - band_overlap
     - 4.809%
     - ss, 1.89 V, resistors and capacitors high, -40 C
   * - range_low
     - 0.7428 GHz
     - ff, 1.89 V, resistors and capacitors low, -40 C
   * - range_high
     - 1.5679 GHz
     - ss, 1.71 V, resistors and capacitors high, 125 C

Kv on the band nearest 1.0 GHz now spans 203.1 to 382.3 MHz/V over the crossings. It is highest at
ff with the resistors high (the cause was not run down), and it moves by up to 1.30 times between -40 and 125 C there (ff,
1.89 V, resistors and capacitors high: 293.2 and 382.3 MHz/V). The model bench's bw_swing runs at
tt, ss and ff only, so the loop at these crossings is not run (``kv_plan``).

The fixed current still follows the supply through the ladder's 0.2 vdd, so the pushing is larger
than Kv, most at ss where the ring runs nearest its current limit. A reference of its own that
ignores the supply (a threshold or bandgap voltage over the sum) would move the fixed current with
process as well, and range_low at ff keeps only 5% of margin, so it was not fitted. This stays
listed (``supply_pushing``).

Extraction ratio of one stage
-----------------------------

One ring stage is drawn as cell ``vco_stage`` by ``layout/vco.tcl``, which reads the stage-1 sizes
from ``analog/vco.spice`` when it runs, so the drawing follows every resize. The fixed starving,
inverter, tap and parking pfets and the plate ties stand in a top row under the vdd rail. The
control starving pfet stands on the vdd rail above the fixed one, in the corner left of the bank,
with its gate contacts on top, and its drains drop across the rail in metal2 to the fixed pfet's
strap. On the ground rail the control starving nfet sits left of the fixed one, which reaches under
the inverter pfet. The inverter nfet hangs from its pfet's well over the fixed nfet, and the tap
and parking nfets hang under their pfets, so nothing on the output runs down to the ground rail.
Each band switch hangs just under its tie with its source run down to ground in metal1. The MIM
units are painted, not generated, because the kit's generator draws no plate under 2 um and a via
tab on every unit: each bit is one block of units on one metal3 bottom plate over the substrate,
clear of the rails, the control pfet's well and the output's metal3, and the top plates join a
metal4 bus between the two rows of units. Every plate line runs straight down to its switch, and
the tie sources share a metal4 line from the parking drain. The cell is 45.00 x 18.01 um, or
810 um2 (44.20 x 16.52 um before the control starving devices were added), and the flattened cell
has no error in Magic's drc(full) style (the kit's default drc(fast) leaves rules out); a DRC error
stops the script.

``make stage-ratio`` (CORNER=tt or ss) extracts the stage with capacitance only, matches it to the
stage-1 devices with netgen, sizes included, and runs two decks at 5 ps steps. The first times a
three-stage ring of extracted stages against a ring of schematic stages without wire estimates,
each tap driving 2 fF and an inverter of the output buffer's input size. Both rings take their
four gates from copies of the ring's own diodes: the bias block's fixed pfet diode with its mirror
into the fixed nfet diode, and the vco's control diode with its copy to the nfet side. The fixed
diode takes 75.2 uA and the control diode 44.4 uA, the currents they carry in the bias block and
the schematic ``vco`` at tt with both controls at the mid tap (read from an operating point of the
two blocks run for this change). The schematic stage ring then runs band 8 at 1.24 GHz at tt.
The control current cannot bring band 8 to 1.0 GHz, because with 0.5 uA it still runs at
1.063 GHz (``benches/stage_ratio.py --corner tt --current 5e-7``). The second deck is the whole
``vco`` subcircuit with its three stages and their node wire estimates replaced by the extracted
stage, fed by the bias block with both controls at the ladder's mid tap, against the schematic
``vco``.

The extracted output node carries 12.73 fF of wiring, and the bottom plates 1.04, 1.19, 1.81, 2.47
and 5.04 fF for bits 0 to 4. The starving nodes carry 31.28 fF (sp) and 15.02 fF (sn), most of it
the control devices' own drains and the control pfet's drop across the rail. On the drawing of
commit fd18b8d, without the control devices and with the tap inverter half as wide, the same
extraction gives 13.32 fF on the output, 1.04 to 4.63 fF on the plates, 20.93 fF on sp and
11.66 fF on sn. The tie sources' metal4 line alone loads the output with 1.1 fF to ground and
0.8 fF to vdd (extracted from a copy of the drawing without it). Risers from each tie source
straight onto the unit above it, in place of that line, raised the output's wiring to 13.73 fF,
most of it to ground, so the line was kept.

.. list-table::
   :header-rows: 1

   * - Band
     - Ratio at tt
     - Ratio at ss
     - Drawn / schematic ring at the mid tap, tt (GHz)
     - Drawn / schematic ring at the mid tap, ss (GHz)
   * - 0
     - 0.703
     - 0.711
     - 1.501 / 2.002
     - 1.165 / 1.568
   * - 8
     - 0.796
     - 0.791
     - 0.988 / 1.194
     - 0.753 / 0.922
   * - 16
     - 0.850
     - 0.841
     - 0.731 / 0.838
     - 0.549 / 0.636
   * - 31
     - 0.897
     - 0.887
     - 0.497 / 0.544
     - 0.367 / 0.407

These are from ``make stage-ratio`` at tt and ss on commit 6d9c96b, each 125 s of wall time and
171 s (ss) and 175 s (tt) of CPU time. A ratio is the ring of extracted stages over the ring of
schematic stages, and the drawn ring is the ``vco`` built from extracted stages. The drawn ring at ss reaches 1.165 GHz at band 0 at the mid tap, over the 1.05 GHz that the
drawn ring needs so that ring_range_high keeps 1.0 GHz with its control section (R5-2). On the
drawing of commit fd18b8d the ratio at band 0 was 0.709 and 0.715 at tt and ss and the drawn ring
read 1.122 GHz at ss, on the ring before the control path was rebuilt. The loss is largest at band
0, where the bank is off and the plates' own capacitance and the switches' drains load the output
through the ties. Magic puts the output's whole drain perimeter on one device (pd 31.4 um, with
about 20 um of gate edge on the inverter pfet's drains), where the schematic gives the pfet
pd = 2.9 um without the gate edge; which is right depends on how the kit's models count the gate
edge, and this was not checked (``layout``).

Jitter estimate
---------------

The ``noise`` bench estimates the integrated jitter from 10 kHz to 25 MHz at 1.0 GHz, at ss only,
for the rows jitter and jitter_stretch. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the figure is an estimate: the ring's impulse sensitivity function (ISF)
from small charge kicks in one transient, ``.noise`` of every block at its operating points, and
the loop model's own sampled loop gain to shape each source. The bench's printout, its device table
and its plot say so.

The bench finds its own lock point, because benches share no results. It runs the logic's band
search and gain measure for the 1.0 GHz channel on the ring with its real taps, takes the logic's
trim from D, and finds the common control at which the ring runs at 1.0 GHz by a secant on pairs of
probes 40 mV apart, whose chord is Kv of both controls together. Each pump's current is the mean of
its up and down currents from operating points with its output held at the lock voltage, in
dual-edge mode and in fallback, and its charge per edge into the filter comes from the same pulsed
pump run as in ``model`` (``blocks.pump_edge_gain``, the ring's input on va). R, C1 and C2 come from
the filter's ac run. These make a parameter set of the loop model for each mode, and
``daltwin.model.noise`` turns the model's sampled loop gain L (``analysis.open_loop``) into the
transfer of each source to the output's phase.

.. list-table::
   :header-rows: 1

   * - Source
     - Enters as
     - Transfer to the output's phase
   * - Reference crystal, receiver, detectors and divider
     - phase at the detectors' inputs, rad at 50 MHz
     - \|N L / (1 + L)\|^2
   * - Pumps and pump bias
     - noise current into the filter, as the phase 2 pi i / I of the pumps that act in the mode
     - (2 pi / I)^2 \|N L / (1 + L)\|^2
   * - Filter resistors, ring control and bias network
     - noise voltage at the controls, (va + vb) / 2
     - \|(2 pi Kv / s) / (1 + L)\|^2
   * - Ring stage devices
     - the free ring's phase noise
     - \|1 / (1 + L)\|^2

The ring is fed by the bias block with its real taps and loaded as the oscillator benches load it
(tap inverters into the output buffer with the serializer load and into the divider). One
transient at the lock point, trap at 200 steps a cycle, carries 24 kicks into n1, each of 1% of
the node's swing charge (its capacitance at mid-rail from an ac run, times vdd) and 4 ps wide. The
kicks come 7 cycles and a 24th of a cycle apart, so their phases spread over the cycle; then 3
kicks of twice the charge at the first phases and 2 of no charge. One least-squares fit of every
rising and falling crossing of ck_out after 15 ns gives the settled delay of each kick: a line with a
quadratic term for the bias's slow settling, the delays of the kicks before each edge, and a tail
b rho^n that dies out, with rho common to all kicks and the two cycles after each kick left out.
The tail is real. A kick into n1 also moves pctl and nctl, which settle over two or three cycles
and add about a fifth to the prompt shift. The reference is the run's own unkicked edges rather
than a twin ring, because a twin doubles the run, and once the bias has settled the period holds to
a few fs a cycle at this step. The kicks of no charge carry only breakpoints and show what the step
alone does. The ISF h(tau) = -2 pi dt / (T q) is in rad/C, with tau taken from n1's rising
crossing, and its mean and rms come from its periodic linear interpolation. The double kicks are
compared with that interpolation at their own phases, as a share of the ISF's rms, and the bench
stops above 10%, because the double kicks may land where the ISF is steep.

The stage devices are taken at 40 instants through the last whole cycle before the first kick. At
each, an operating point holds n1, n2, n3 and every starving gate at its transient value, and
``.noise`` (default solver) gives each device's noise current into n1's holding source through a
CCVS of 1 Ohm. For a device whose noise at instant tau is S(tau, f), the free ring's phase noise is
3 [ <h sqrt(S(tau, f))>^2 + <h^2 S(tau, f_hi)> - <h sqrt(S(tau, f_hi))>^2 ] / (2 pi f)^2 after
Hajimiri and Lee. The first term takes the noise at the offset with its flicker, and the others take
the white noise about the ring's harmonics at f_hi = 1 GHz. Devices add as independent and the three
stages as alike.

The control and bias network is taken from one ``.noise`` of the bias block and the whole vco with
n1 to n3, sp1 to sp3 and sn1 to sn3 held at their means over that cycle and both controls on one
source at the lock value. The output is the mean of the pfet and the nfet starving currents
through CCVSs, referred to the controls by the control's gain from the same run. Devices are told
apart by their nets, never by their names, so that the bench runs unchanged on the reworked ring
and on an extracted one. A stage device has a terminal on a ring node, a stage supply node or a
bank plate (a net that a MIM capacitor joins to a ring node), and every other device of vco and
bias is in the network. The starving gates are the gates of the transistors whose channel reaches
a stage supply node. These nets are made ports of a copy of the vco cell.

Both pumps and their bias block are run with the outputs held at the lock voltage, with both
switches on and with both off, in each mode. The on state lasts the reset width of each reference
period (both up and down conducting, from the detector run below), so its flicker part counts with
that share squared, its white part with the share, and the off state as it is. The filter's noise
is the open-loop noise of (va + vb) / 2 from the lf block alone, with the pumps open, the preset
off and the ring's input capacitance on va and vb. The crystal is taken at -140 dBc/Hz at 10 kHz
falling as 1/f^2 onto a floor of -155 dBc/Hz, which it meets near 56 kHz.

The receiver, the rising-edge detector and the divider are run as flat netlists in two short
transients: the receiver and detector with the pump as their load, given a reference edge and fb
0.1 ns after it from an inverter sized like the divider's output, and the divider at 1.0 GHz from
an inverter sized like the ring's tap with both detectors as its load. Each edge's path is traced
back from up, dn and fb, stage by stage, through the input that crossed last. At each stage's
crossing an operating point holds every net except the middles of transistor stacks, and
``.noise`` gives the stage's noise current into its own node. The edge moves by the noise charge
that the stage delivers up to its threshold over the stage's current I, so a white current S gives
a variance S t / 2 / I^2 over t = (vdd / 2) / slew, and a slow current i moves every edge by
i t / I.
White timing noise is independent from edge to edge and sampled at the acting detectors' edges
(100 MHz in dual-edge mode, 50 MHz in fallback), and the flicker part moves both detectors alike.
Three things are approximated here: the falling-edge detector's paths are taken as equal to the
rising one's, the ring's own tap into the divider is counted nowhere, and the last flip-flop's two
slave nodes appear as two stages in series.

ngspice's ``.noise`` gives the body of res_xhigh_po no thermal noise (R6-2), so every noise deck
uses a copy of the netlist in which each xhigh_po, generic or width cell, is a plain resistor at its
operating value, with the kit's parasitic capacitance to the body kept. The value is V/I of the kit's
cell, through the corner's header with the card's coefficient, held at the voltages that an
operating point at the lock point gives its terminals. One that carries no current there (the
filter's, the fixed bias filter's) is read with 1 mV across it. A test checks that a divider of an
ideal resistor over an xhigh_po leg of the same value reads sqrt(4 k T R / 2) after the
substitution and the square root of 2 less without it, on the generic cell and on a width cell, and
another reads each resistor's own noise from ngspice's per-device output on a two-resistor divider.

The first run of the bench, ``signoff sim signoff/daltwin.toml noise --corner ss`` on commit
4ed9681, took the ring as it was then, whose starving gates followed pctl and nctl through a 10:1
mirror and whose fixed current came through one filtered gate shared with the control path. The
second is the CI run of commit a4f1fa5 (``.ci/run`` on a clean clone), with the control path
rebuilt (next section) and the trim's k at 1472. Both are on the schematic with wire estimates.

.. list-table::
   :header-rows: 1

   * - Source (estimate)
     - 4ed9681, dual / fallback (ps)
     - a4f1fa5, dual / fallback (ps)
     - Plan's budget (ps)
   * - Ring control and bias network
     - 18.38 / 18.64
     - 2.01 / 2.03
     - 4.0
   * - Ring stage devices
     - 3.62 / 3.68
     - 4.32 / 4.37
     - 2.5
   * - Pumps and pump bias
     - 1.36 / 1.47
     - 1.43 / 1.54
     - 2.0
   * - Filter resistors
     - 0.74 / 0.75
     - 0.83 / 0.84
     - 1.0
   * - Reference crystal
     - 0.17 / 0.17
     - 0.17 / 0.17
     - 1.0, with the next line
   * - Receiver, detectors and divider
     - 0.32 / 0.41
     - 0.32 / 0.41
     -
   * - Total (jitter_ps is the dual-edge total)
     - 18.80 / 19.07
     - 5.05 / 5.15
     - 5.4

On 4ed9681 the devices that led, each alone in dual-edge mode, were the nfet starving mirror's
diode XMdn (12.18 ps), XMfix (7.00), XMvi_n (6.57), the fixed bias filter's XRf with its thermal
noise restored (5.28), XMvi_s (4.73) and XMdp (4.70), all in the control and bias network. The
network's noise referred to the controls read 5854, 2154 and 649 nV/rtHz at 10 kHz, 100 kHz and
1 MHz, with 253 uA/V from both controls to the mean starving current, and the total phase noise
-88.1 and -85.9 dBc/Hz at 100 kHz and 1 MHz.

On a4f1fa5 jitter_ps reads 5.048 ps, within the limit of 14 ps, the stretch of 10 ps and the plan's
5.4 ps. The network's noise at the controls is 952.6, 143.2 and 59.1 nV/rtHz at 10 kHz, 100 kHz
and 1 MHz, with 298.8 uA/V, and the total phase noise is -103.1 and -97.6 dBc/Hz at 100 kHz and
1 MHz. The stage devices now lead: the fixed nfet starving device XMsn1 (3.50 ps, for the three
stages), the control nfet starving device XMnc1 (1.40) and the fixed pfet starving device XMsp1
(1.32), then the network's XMvi_n (1.40) and XMvi_d (1.18), the stage inverter's XMin1 (1.14) and
XMip1 (0.94). The stage devices are over their share of 2.5 ps by the flicker noise of the
starving devices at L = 0.3 um, while the network is well under its 4.0 ps, so the total stays
inside the plan's. The filter's RA and RB give 0.58 ps each. The ISF's rms is 7.58 rad/pC (1.73 on
the node's charge over the supply, 133.2 fF times 1.71 V) and its mean 0.066 rad/pC; the double
kicks read 2.1% of the ISF's rms off twice the single kicks, the kicks of no charge 0.77%, and the
fit's residual is 2.9 fs. The detectors conduct together for 316 ps of each period. The same bench
on commit b844e29, with k at 1640 (trim 19 in place of 17, so a wider loop), read 4.789 ps, and the
stage devices 4.08 ps. In the CI run the bench took 246 s of wall time and 287 s of CPU time, within
the plan's 300 to 500 s. ``devices.csv`` and ``phase_noise.csv`` in the run folder hold every device and the spectra.

.. image:: phase_noise.png

Phase noise by source in dual-edge mode, drawn by ``make plots`` (``scripts/plot_noise.py``) from
the noise bench of the CI run of commit a4f1fa5 (schematic, estimate).

Ring control rebuilt for noise
------------------------------

The control path of commit e2538b5 fed every stage's starving gates from pctl and nctl through a
10:1 mirror, and the fixed current reached the same gates, so the devices between the bias block
and the gates were common to the three stages and the degenerated control stage gave too little
gain to rise above them (R6-1 of the design review, 18.4 ps from the network alone above). The
path was rebuilt on the plan's structure.

- Each stage has two pairs of starving devices side by side. The fixed pair (XMsp 88/0.3 um,
  XMsn 44/0.3 um) carries the fixed current and takes its gates, pfix and nfix, from the bias
  block. The control pair (XMsc, lvt pfet 66/0.6 um, XMnc 21/0.6 um) carries the control current
  and takes its gates from pctl and nctl.
- The fixed path in the bias block is XMfix, five times nbias, into a pfet diode of the fixed
  starving device's length (XMfd_p 8.8/0.3 um, a tenth of XMsp), whose copy at twice the current
  feeds the nfet diode (XMfd_n 8.8/0.3 um, a fifth of XMsn). The nfet side carries twice the
  current, because its mismatch against the pfet diode moves the duty of every stage at once.
- Both fixed gates are filtered by about 5.1 MOhm of xhigh_po (w = 0.35 um, l = 700 um) into
  about 20 pF of lvt MOS capacitance (24 devices of 10/10 um), a pole near 2 kHz at ss. The
  capacitors are lvt so they stay in inversion at slow and cold.
- The control branch's current is raised and its degeneration lowered: the inputs are lvt nfets
  112/0.5 um over seven 0.69 um units of the pump's xhigh_po in parallel (17.0 kOhm at ss), so Kv
  still follows the pump unit's resistor. The control diode XMvi_d (lvt pfet 22/0.6 um) is no
  wider than headroom allows, and mirrors 3:1 into each stage's XMsc. Its copy XMvi_m at twice its
  current feeds the nfet diode XMvi_n (16/0.6 um), which mirrors 1.3:1 into each XMnc.
- The logic drives ``bypass`` through the first 512 of the 1024 power-up cycles. Minimum lvt nfet
  switches across XRfp and XRfn let the filtered gates follow their diodes while the bias starts,
  and the second half of the wait leaves the switches' charge to settle (R6-6).
- The tap inverters doubled (XMtn lvt 1.4/0.15 um, XMtp lvt 3.6/0.35 um), which cut the duty's
  spread under mismatch (Design failures).

The control diode's headroom (R6-5) is read by ``make control-headroom``: an operating point of
the bias block and the vco with both controls at 1.35 V, at ss (1.71 V, 125 C) and at slow and
cold (ss, 1.71 V, -40 C), on commit 6f479f6. The input that sinks the control current into the
diode keeps its drain 0.256 V above its source at ss and 0.172 V at slow and cold, against its
model Vdsat of 0.081 and 0.045 V, margins of 0.175 and 0.128 V over the 0.1 V that R6-5 asks. The
branch carries 45.1 and 31.3 uA. A wider diode lowers gm/I and the noise of the diode and its
copies but takes this margin, which is least when cold.

The fixed gates at the end of power-up are read by ``make power-up`` on commit b844e29: the bias
block from en rising, the bypass high for the first 512 reference cycles as the logic drives it,
and the three stages' fixed starving devices as the gates' load. The error against the settled
gate is +0.024 mV on pfix and +0.027 mV on nfix at ss, and -0.011 and -0.081 mV at slow and cold,
within the 0.3 mV (about 0.1% of frequency) that R6-6 allows. Without the bypass the error at ss
reads about 573 mV (the same deck with the bypass held low, commit 410b94b). A bypass of standard
threshold nfets left -54 mV at slow and cold, where the switch barely conducts near mid-rail, so the
switches are lvt.

The CI run of commit a4f1fa5 reads the rebuilt ring at every corner (README, Results). ``osc``
prints Kv over the lower and the upper half of the fine range and the upward reach from the mid tap
on the gain band at both temperature ends.

.. list-table::
   :header-rows: 1

   * - Figure, gain band
     - tt
     - ss
     - ff
   * - Kv, lower / upper half of the fine range, -40 C (MHz/V)
     - 231.9 / 228.3
     - 209.0 / 204.7
     - 251.3 / 251.6
   * - Kv, lower / upper half, 125 C (MHz/V)
     - 277.3 / 240.9
     - 253.5 / 211.4
     - 316.9 / 282.6
   * - Upward reach from the mid tap, -40 / 125 C (%)
     - 10.46 / 11.02
     - 10.37 / 10.52
     - 10.36 / 11.40
   * - Kv at -40 / 125 C (MHz/V)
     - 237.0 / 264.2
     - 214.3 / 237.7
     - 257.7 / 304.9
   * - Supply pushing, controls held (MHz/V)
     - 349.8
     - 466.3
     - 205.2

The upper half's Kv is at most 1.20 times below the lower half's (ss, 125 C), against the 1.6 times
of the clipped stand-in of R6-5, and the reach stays above 10% everywhere. Kv moves by 1.11 to 1.18
times from -40 to 125 C, against 1.09 to 1.10 before the rebuild, and the bandwidth after a change
of temperature holds (bw_swing).

One attempt to take the stage devices' flicker noise down failed. The fixed nfet starving device
at L = 0.6 um (88/0.6 um, with XMfd_n at 17.6/0.6 um) brought jitter_ps to 4.095 ps, but ``osc`` at
ss read band_overlap 3.03%, Kv 191 MHz/V and a supply pushing of 612 MHz/V, because the longer
device needs more Vds to stay in saturation and the stage loses speed at the fast bands (a copy
of the netlist run once by ``signoff sim`` of ``noise`` and ``osc`` at ss, not committed). The
stage keeps L = 0.3 um, and the total stays inside the plan's budget.

Control logic through the flow
------------------------------

The control logic (``rtl/``, top ``daltwin_logic``) is taken from RTL to routed layout by the
stock OpenROAD flow for sky130hd, with its configuration and constraints in ``flow/``. The
``flow`` bench (``benches/flow.py``, or ``make flow``) runs the whole flow from synthesis on two
cores. It then loads the routed database with its SDC and extracted parasitics and times it at
each library corner with ``report_checks -scenes``, because the flow's own reports give the worst
slack over both corners together. It prints the worst setup and hold slack of each corner, the
violations left by detailed routing, the cell count and area, and its own wall and CPU time.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Corners
     - slow (``sky130_fd_sc_hd__ss_100C_1v60``) and fast (``sky130_fd_sc_hd__ff_n40C_1v95``)
   * - Derate
     - 5%, early and late, no clock uncertainty
   * - RTL reader
     - ``read_slang`` (``SYNTH_HDL_FRONTEND = slang``)
   * - Adders
     - built by ABC, not from the kit's adder cells
   * - Hold repair margin
     - 0.1 ns
   * - Seed and threads
     - ``OR_SEED = 1``, ``NUM_CORES = 2``

Yosys's own SystemVerilog reader stops at a conditional expression returned from a function, so
the RTL is read by ``read_slang``. The kit's adder cells chain their carries at about 0.9 ns a bit
at slow. With them the band choice's path into the count window kept 3.87 ns of ref_clk's period
(``flow`` on commit 0ba2d2b), so the adders are left to ABC. The flow's ``make lvs`` fails as
installed and is not run.

Constraints
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Object
     - Constraint
     - Source or reason
   * - ``ref_clk``
     - 20 ns
     - 50 MHz reference
   * - ``fb_clk``
     - 9.58 ns
     - The ring's fastest setting (band 0, both controls at 1.35 V) ran at 1.67 GHz at ff
       (``divider_fast_ghz``, schematic, CI run of commit 009dc69). Over the smallest ratio of 16
       this is 9.581 ns, rounded down toward the faster clock.
   * - Gray count into ``crossing.first``
     - maximum delay of one fb_clk period without clock latency, no hold check
     - Bits launched on different fb_clk edges never reach the synchroniser together.
   * - ``bus_addr``, ``bus_wdata``, ``bus_we``
     - input delay 8 ns maximum, 0 minimum
     - The bus master is taken to run on ref_clk's rising edge and to use at most 40% of the
       period on its own side.
   * - ``bus_rdata``
     - output delay 8 ns maximum, 0 minimum
     - as for the inputs
   * - ``good``
     - input delay 10.5 ns maximum, 10.1 ns minimum
     - from the divider check, below
   * - ``rst_n``
     - false path
     - It reaches only the four flip-flops of the two reset synchronisers.
   * - ``en``, ``bypass``, ``preset``, ``tap``, ``band``, ``trim``, ``ratio``, ``dual``
     - none
     - flip-flop outputs to the analog blocks, which are timed by their own benches

``div`` re-latches ``good`` on the reference's falling edge, and the lock detector samples it on
ref_clk's rising edge. The divider check (``good_margin_ns``, schematic, duty 50.5%, CI run of
commit 009dc69) finds the nearest rising edge 9.59, 9.53 and 9.65 ns from a change at tt, ss and
ff. The change follows the falling edge at 10.1 ns, so the nearest edge is the next one, and
``good`` changes 10.35 to 10.47 ns after the edge that starts the cycle. At duty 49.5% the falling
edge comes 0.2 ns earlier. The input delays round this range outward.

Synthesis merges the Gray count's top register into the binary count's (``counter.binary[11]``
drives ``crossing.first[11]``), so the SDC names only the twelve capture registers and stops the
flow if it finds another number of them. Synthesis takes its delay target from ref_clk alone,
so fb_clk is timed only after synthesis.

Results
~~~~~~~

The figures below are from the routed layout with extracted parasitics (``signoff sim
signoff/daltwin.toml flow`` on commit 6c1fa95).
Detailed routing ends with no violations. The design holds 2942 cells with tap cells (350
flip-flops) in 22879 um2 of standard-cell area. The run took 546 s of wall time and 914 s of CPU
time on two cores (``flow_wall_s``, ``flow_cpu_s``), beside other work on the machine. The flow
bench in the CI run of commit 379fa25 printed the same figures, from violations to area, in 285 s
of wall time and 454 s of CPU.

.. list-table::
   :header-rows: 1

   * - Check
     - Slow
     - Fast
   * - Worst setup
     - 5.217 ns, fb_clk, ``counter.binary[1]`` to ``counter.binary[11]``
     - 8.177 ns, the same path
   * - Worst hold
     - 0.277 ns, reset removal at ``control.state_code[3]``
     - 0.120 ns, reset removal at ``control.window.timer[4]``
   * - Worst ref_clk setup
     - 6.015 ns, ``good`` to ``detector.good_run[2]``
     - 8.513 ns
   * - Gray count, maximum delay
     - 8.387 ns
     - 9.226 ns

The slowest register-to-register path of ref_clk at slow keeps 7.68 ns (``control.neighbour_low[0]``
to ``control.window.first[0]``).

Trim divider
~~~~~~~~~~~~

The trim divider's restoring division shifted its divisor by the bit under trial in front of the
compare, and this was the slowest ref_clk path. Its divisor register now starts at 2D shifted to
the top quotient bit and moves right one place a cycle. Trim, fail and the cycle of done are
unchanged for every count difference: an Icarus run compared the two modules cycle by cycle for
all 8192 count differences with no mismatch, and the logic bench's case ``trim_every_count``
checks the divider against ``calibration.trim_from_count``.

.. list-table::
   :header-rows: 1

   * - Run, all at slow
     - Worst ref_clk setup
     - Trim divider's worst path
   * - Previous divider, kit adder cells (RTL of commit f6f68a2, flow files of 0ba2d2b)
     - 2.388 ns, ``control.divider.bit_index[0]`` to ``control.divider.fail``
     - the same path
   * - Shifting divisor, kit adder cells (``flow`` on commit 0ba2d2b)
     - 3.869 ns, ``control.neighbour_low[0]`` to ``control.window.first[0]``
     - 6.20 ns
   * - Shifting divisor, ABC adders (``flow`` on commit 6c1fa95)
     - 6.015 ns, ``good`` to ``detector.good_run[2]``
     - 9.67 ns, ``control.divider.divisor[0]`` to ``control.divider.remainder[3]``
   * - Previous divider, ABC adders (``benches/flow.py`` on a copy of commit 113a594 with the
       divider of f6f68a2)
     - 6.290 ns, ``good`` to ``detector.good_run[0]``
     - 8.30 ns, ``control.divider.bit_index[1]`` to ``control.divider.fail``

With ABC's adders the previous divider would also have kept a fifth of the period. The shifting
divisor keeps 1.4 ns more on its own path, and the worst ref_clk path is now ``good``'s input.

Divider bench
-------------

The ``divider`` bench (``benches/divider_check.py``) counts ring cycles per fb period and in the
fb high phase at ratios 16, 18 and 20. Three dividers run side by side at 1.0 GHz, each clocked
from a pulse source through 1 kOhm and a kit inverter like the ring's tap. The ring itself then
drives one divider through its own tap at its fastest setting (band 0, both controls at 1.35 V),
with the ratio pins stepped 20, 18 and 16 in one run. Every divider starts from its held state,
and each ratio skips one fb period and counts the next three. A ratio that counts wrong in either
run adds one to ``divider_errors``, which row divider_counts holds at 0. The ratio-16 divider of
the 1.0 GHz run also times ``good`` against the rising edge of ``ref_clk`` (``good_margin_ns``).

The 1.0 GHz counts with the ``good`` timing, and the probe of the fastest setting with its count
run, are run as two ngspice processes side by side, so the bench takes two cores. Its count decks
use KLU: a copy of the 1.0 GHz count deck of tt took 94 s with KLU and 127 s without, with the same
24,736 iterations. The figures did not change. Before both changes the bench took 475 s of wall
time and 446 s of CPU at tt (commit f6f68a2 with the bench registered).

.. list-table:: ``signoff sim signoff/daltwin.toml divider``, commit f61f10f, schematic
   :header-rows: 1

   * - Corner
     - ``divider_errors``
     - Fastest setting (GHz)
     - fb against fb_b skew (ps)
     - ``good_margin_ns``
     - Wall / CPU time (s)
   * - tt
     - 0
     - 1.3757
     - -4.58, -4.58, -4.57
     - 9.594
     - 207 / 305
   * - ss
     - 0
     - 1.1155
     - -5.70, -5.70, -5.70
     - 9.525
     - 140 / 238
   * - ff
     - 0
     - 1.6725
     - -5.72, -5.72, -5.72
     - 9.645
     - 157 / 256

Skews are given for ratios 16, 18 and 20. Every ratio counts its full ratio per fb period and half
of it in the high phase in both runs at every corner. The divider bench in the CI run of commit
379fa25 printed the same figures, in 76 / 105, 74 / 104 and 85 / 122 s of wall and CPU time.

Pump trim bench
---------------

The ``trim`` bench (``benches/trim.py``) measures the pump current at all 64 trim codes. Both pumps
and their bias are connected as in the loop top (``blocks.pump_lines``), and each output is held at
vdd/2 by one source through its own ammeter, as the filter holds it. One ngspice run per mode steps
the trim pins through codes 0 to 63 by PWL sources through 1 kOhm with 1 ns edges. At each code the
up switches are on for 1.5 us and then the down switches for 1.5 us, and each current is read 1 ns
before the next edge. In fallback, x2b of pump A and en of pump B are held low, as the dual bit sets
them, so pump A is doubled and pump B is off.

Six curves are judged: pumps A and B, up and down, in dual-edge, and pump A up and down in
fallback. For each curve the LSB is the end-point step (I(63) - I(0)) / 63, and step k reads
DNL(k) = (I(k+1) - I(k)) / LSB - 1 (``daltwin.measure.trim_dnl``). Row trim_dnl holds the largest
magnitude over all 378 steps (``dnl_lsb``) to 0.5 LSB. The bench also prints the curve and step of
the worst DNL, each curve's LSB (``unit_*_ua``) and worst DNL, and pump B's largest current in
fallback (``fallback_b_na``).

The run uses Gear integration. Under trap the ammeter current alternated from one time point to the
next by 0.07 uA either side of the device current for tens of microseconds after a switch (code 31
at tt, still 20 us after the code step), so a reading depended on the point taken. The slowest reading is the down current at the top codes. With the up switches on, the
replica amplifier cannot source the down current into dump, which falls to 0.10 V at code 63 at tt,
and it must recover after the switch. In a run with 2 us holds at codes 0, 31, 32, 62, 63 and 0 at
ss, the down current at code 62 was 8 nA from its final value 1 us after the switch and 0.3 nA after
1.5 us, and the up current after the step from 31 to 32 was 3 nA away after 1 us. The readings of
pump A in the deck of commit f61f10f at ss agree with operating points at codes 0, 15, 16, 31, 32, 62
and 63 within 0.25 nA (0.0002 LSB). The bench prints the largest change of any reading over the last
quarter of its hold, in its curve's LSB (``settle_lsb``), and exits with an error above 0.02.

.. list-table:: ``signoff sim signoff/daltwin.toml trim``, commit f61f10f, schematic
   :header-rows: 1

   * - Corner
     - LSB, dual-edge up / down (uA)
     - LSB, fallback up / down (uA)
     - Worst DNL, dual-edge up / down (LSB)
     - Worst DNL, fallback up / down (LSB)
     - ``settle_lsb``
     - Wall / CPU time (s)
   * - tt
     - 1.2902 / 1.2655
     - 2.4870 / 2.5428
     - 0.0099 / 0.0434
     - 0.0773 / 0.0190
     - 0.0009
     - 73 / 72
   * - ss
     - 1.0803 / 1.0627
     - 2.0822 / 2.1322
     - 0.0105 / 0.0397
     - 0.0792 / 0.0183
     - 0.0052
     - 61 / 61
   * - ff
     - 1.5777 / 1.5412
     - 3.0295 / 3.1040
     - 0.0104 / 0.0514
     - 0.0859 / 0.0215
     - 0.0001
     - 116 / 116

Pump B reads the same as pump A to the digits shown, since the bench applies no mismatch. The trim
bench in the CI run of commit 379fa25 printed the same figures, in 39 / 31, 33 / 26 and 64 / 50 s
of wall and CPU time. The worst
step at every corner is the doubled up current from code 62 to code 63, which is short by 0.0773,
0.0792 and 0.0859 LSB at tt, ss and ff (``dnl_lsb``). Pump B carries at most 0.017, 0.707 and
0.015 nA in fallback.

Faults on the short benches
---------------------------

Each fault was applied to a copy of commit f61f10f and its bench run at tt, ss and ff (schematic).

.. list-table::
   :header-rows: 1

   * - Fault
     - Bench and figure
     - tt
     - ss
     - ff
   * - ``div_swallow_dropped``
     - ``divider``, ``divider_errors``
     - 2
     - 2
     - 2
   * - ``cp_trim_bit4_gate``
     - ``trim``, ``dnl_lsb``
     - 32.86
     - 32.87
     - 32.96
   * - ``cp_trim_bit4_weight``
     - ``trim``, ``dnl_lsb``
     - 9.37
     - 9.37
     - 9.38

With the swallow fault, ratios 18 and 20 count 16 ring cycles per fb period and 8 high in both
runs. With the gate fault the worst step is code 15 to 16 of the fallback up current, where the
current falls by about 31 units (DNL -32.9). The weight fault's worst step is code 31 to 32
(DNL +9.4). Its entry stays on row bw_dual, which the specification asks one circuit fault to move
in the model. The fault runs took 144 / 255, 122 / 211 and 236 / 380 s of wall and CPU time for
the divider bench, and 81 / 81, 63 / 63 and 112 / 112 s for the trim bench with the gate fault,
at tt, ss and ff. In the CI run of commit 379fa25, signoff's fault copies read the same: the swallow
fault 2 ratios at every corner on divider_counts, the gate fault 32.86 to 32.96 LSB on trim_dnl,
and the weight fault 1.58 to 1.95 MHz on bw_dual, with the duty and logic faults caught as before.

Shared ring probes in the model bench
-------------------------------------

The model bench keeps the probes of its band search and gain measure in one ring table for each
temperature it runs (the corner's own, -40 C and 125 C). Every ring curve reads the mid, low and
high taps of its band from the table of the ring it runs on, and its own run steps only through the
points that the table does not hold. The run always starts at the mid tap and always measures
0.45 and 1.35 V. A swing curve (a band chosen at one temperature end and run on the other end's
ring) reads the running end's table in the same way. When both taps are held, 0.45 V is reached
from the mid tap and 1.35 V from 0.45 V, in the same settle and measure times as before. In curve
runs on the schematic at tt, ss and at -40 and 125 C (one band each, decks of
``blocks.stepped_ring_run`` on commit f6f68a2) these points read within 90 ppm (0.45 V) and
25 ppm (1.35 V) of the values reached by way of the taps.

A probe measures over the last 10 ns of a 20 ns segment that follows a step of band or control,
while a curve point settled 14 to 18 ns after a control step. On the baseline run below, the
twelve taps that are now shared read -129 to +63 ppm apart by the two methods, and at ss -170 to
+128 ppm. The largest follow a band step in the probe deck. The shared taps moved the dual-edge
bandwidth by -0.11 to +0.003% at tt and by -0.42 to +0.08% at ss, and the bw_swing cases by up to
0.42% at tt and 0.70% at ss. At tt bw_dual moved from 2.7781 to 2.7770 MHz and bw_fallback from
2.9010 to 2.8998 MHz, and bw_swing (2.1138 MHz) did not move, since its worst case shares no
probe. Every model row holds with its margin changed by no more than that.

The divider's run at the ring's fastest setting is made by the divider bench, which gives the row
divider_counts. The model bench keeps the divider check at 1.0 GHz for the model's delay and skew.

.. list-table:: Model bench before and after sharing (schematic, ``signoff sim`` of ``model``)
   :header-rows: 1

   * - Run
     - ngspice runs
     - Measured ring points
     - Ring time simulated
     - Wall time
     - CPU time
   * - tt, commit f6f68a2
     - 68
     - 101, and the fastest-setting run
     - 2546 ns
     - 906 s
     - 2864 s
   * - tt, commit 56c497d
     - 66
     - 88
     - 2004 ns
     - 736 s
     - 2019 s
   * - ss, commit 56c497d
     - 54
     - 56
     - 1312 ns
     - 372 s
     - 1393 s

The wall and CPU times were taken beside other jobs on the same machine (load average 5 to 8), so
they carry the load. The count of simulated time points fell from 170656 to 139070 at tt.

Model time per parameter file
-----------------------------

The enable sweep runs its 96 phases as lanes of one loop in NumPy arrays (commit 0fdbff4), while
the settled spur, the lock time and the mode switch keep one loop at a time. The table gives the
CPU time of the model bench's work on each file (small signal, settled spur, lock time, enable
sweep and, in dual mode, the mode switch) for commit f6f68a2, before the change, and for commit
379fa25. It comes from one run of ``make model-time AGAINST=f6f68a2`` with ``MODEL_FILES`` set to
the six channel files that the model bench wrote at tt in the CI run of commit 379fa25
(``scripts/model_time.py``, a benchmark, not a test). The script runs the old and the new code in
turn on each file twice, each in a process of its own and one at a time, keeps the lower time of
each part, and compares every figure, down to the sweep's per-phase states and the switch
excursions: they were the same in both trees on every file. The 8-core machine ran nothing else.
Figures are from the model.

.. list-table::
   :header-rows: 1

   * - File
     - Before (s)
     - After (s)
     - Sweep before (s)
     - Sweep after (s)
   * - ``model_nominal.toml``
     - 3.6
     - 2.8
     - 2.3
     - 1.2
   * - ``model_curves.toml``
     - 12.5
     - 8.4
     - 8.5
     - 3.9
   * - ``model_dual_200ua.toml``
     - 3.8
     - 2.9
     - 2.4
     - 1.2
   * - ``model_n16_dual.toml`` (tt)
     - 12.0
     - 8.3
     - 8.2
     - 3.8
   * - ``model_n16_fallback.toml`` (tt)
     - 9.9
     - 5.6
     - 7.9
     - 3.4
   * - ``model_n18_dual.toml`` (tt)
     - 11.8
     - 8.4
     - 8.1
     - 3.9
   * - ``model_n18_fallback.toml`` (tt)
     - 9.5
     - 5.8
     - 7.6
     - 3.4
   * - ``model_n20_dual.toml`` (tt)
     - 12.4
     - 8.3
     - 8.7
     - 3.8
   * - ``model_n20_fallback.toml`` (tt)
     - 9.6
     - 5.7
     - 7.6
     - 3.4

The sweep gains 2.0 to 2.3 times and a whole file 1.3 to 1.7 times, so a file takes 2.8 to 8.4 s.
Outside the sweep, a dual-edge channel file spends about 2.2 s in the lock time's 16 runs and
2.0 s in the mode switch's 24 single loops (``model_n18_dual.toml`` in one more run of the same
script's child on this commit, 3.8 s in the sweep). Since commit 656c064 the model bench stops each
of the 16 runs at its lock, which leaves 0.44 to 0.87 s for the lock time ("Cuts inside the model
and loop benches"), while ``make model-time`` still times the whole runs. The few seconds aimed at
are reached on the case files and not on the channel files (``model_seconds`` in the pending list). An earlier run of the same comparison, by a
script that was not kept, on the six channel files that the model bench wrote at tt on commit
f6f68a2 and with the one-minute load average at 1.5 to 3.1, read 11.2 to 33.8 s for the same
files, so the time of one file on this machine moves by about three times with the load and the
machine. Each NumPy call has a fixed
cost of 1 to 3 us on this machine, against about 17 us for a whole single-loop segment in Python,
so a pass over 96 lanes costs as much as 20 to 40 single segments. Two other forms were tried and
dropped. The mode switch as 24 lanes took 6.35 s against 5.40 s as 24 single loops on the curves
file, so it and the 16 lock-time runs stay one loop at a time. Running every single loop as the
one-lane case of the array engine took the settled spur from 0.27 to 4.9 s, and the logic bench
runs the same engine for about 147,000 reference cycles, so the engine keeps Python numbers for a
single loop and arrays for lanes, with its equations written once.

Design failures
---------------

Each line gives the failure, its cause and the fix.

- Pump switches of ``pfet_01v8`` dropped 160 mV at mid-rail. Their threshold is about 1 V, so the
  switches and the preset tap gates use ``pfet_01v8_lvt`` (which needs L of at least 0.35 um).
- The bias V/R amplifier with an lvt input pair had 8 mV of offset, because the pair sat near triode.
  A standard pair with a higher tail and an lvt follower leave 0.3 V across it (1.6 mV offset).
- The first preset ladder had 33 kOhm at the mid tap, because its ``pfet_01v8`` tap gate was off at
  mid-rail. The tap gates are an nfet and an lvt pfet, W = 4 each (22.8 kOhm at tt).
- The pumps' replica amplifiers were biased from ``vbias_amp``, which the pump's port list does not
  carry, so the dump node sat at 0 V. The amplifiers now mirror their bias from ``icp_ref``, and the
  bias block's ``vbias_amp`` output is unconnected in the loop top.
- ``op`` twice converged to a false point with a node near 1e5 V. The kit's ``res_xhigh_po`` is a
  voltage-dependent resistor. The preset ladder moved to ``res_high_po`` and the V/R loop was re-sized.
  Every loop deck that holds ``res_xhigh_po`` (filter, ring filter) is checked through its settled
  control voltages.
- The PFD read -8.3 ps at zero lag, because the enable retime clock loaded ``ref`` more than ``fb``. A
  matching dummy inverter on ``fb`` brought it to +0.9 ps.
- The reference receiver's first form (pass gate right after the input inverter) skewed +13.5 ps at
  ss and -7.6 ps at ff. Moving the pass gate behind an inverter and narrowing the ref-path pfets gave
  +-4.5 ps at the corners and +-9.4 ps at the crossings.
- The serializer load first carried its own ``sky130_fd_pr__special_nfet_01v8``, which clashed with the
  kit's, loaded through the corner files. It was removed.
- PFD decks at a 20 ps step stopped with "timestep too small". They run at 10 ps.
- ngspice ``wrdata`` prints 8 significant digits by default, so two time points near a breakpoint could
  print equal and the reader rejected the file. Every deck sets ``numdgt=12``.
- A PMOS enable switch in the ring's fixed-mirror drain (body at vdd, passing about 0.9 V) barely
  conducted and the fixed current was lost. A wide NMOS switch at the mirror source replaced it.
- The control branch current, sourced by a PMOS mirror into the PMOS summing diode, had the wrong sign
  and collapsed pctl. It is now mirrored through an NMOS diode (nvi), so the branch sinks from pctl.
- Plain ``pfet_01v8`` at L = 0.3 um (threshold magnitude about 0.93 V) held band 0 to 1.17 GHz at tt. The stage
  inverters use the lvt pair, which gives 1.75 GHz.
- Bit 0 of the band bank as a lone unit capacitor on a 0.42 um switch weighed only 0.32 of bit 1,
  because of the switch resistance and the off-state load. Bit 0 is now a unit in series with a unit
  to ground on a 1 um switch (a half step).
- Decks run without ``ngbehavior=hsa`` pick the kit's model bins by total width and stop with a
  fatal parameter check (``nfet_01v8`` W = 6.72, nf = 4, L = 0.15 at tt, and W = 4, nf = 2, L = 1).
  Every project deck runs through one runner that writes the same ``.spiceinit`` as signoff.
- Starting the ring by releasing en took more than 10 ns, because the starving gates settle slowly.
  Benches start it with an initial condition on the first stage and en held high.
- fb against fb_b skew was 34 ps at tt. The slave pass gates' pfets were switched by an inverter after
  the nfets. Switching the pfet gates with q1, a stage ahead of q1b, fixed it.
- Ratio 20 counted 22 at tt and 2.5 GHz. The counter moved on the rise of q1, which left the swallow
  decode one ring cycle. The counter and toggle stage now move on the fall of q1.
- Ratio 20 counted 24 at ss and 2.2 GHz. The AND of q1 and swallow went through q1b and a three-high
  NOR and fell too late. The AND is merged into the first stage of the second prescaler flip-flop.
- fb-fall skew was 25 ps at ss and 2.5 GHz, because the toggle flip-flop's small drivers did not
  flip its master within one ring cycle. The driver and master pass-gate widths were doubled.
- The first settling run fed its fitted divider through an ``adc_bridge``, which moved one fb edge
  by 17 ps (a time step) and read as wander. The fitted divider is analog from end to end.
- The first lock run placed the reference source 10 ps ahead of the predicted fb edge but measured at
  the detector input, 300 ps later, so the loop started 240 ps off lock. The settling run now
  measures the receiver delay and the lock run places the source ahead by it.
- The oscillator bench runs three ngspice processes in one folder, and each rewrote ``.spiceinit``
  as it started. A process that read the file while another truncated it ran without
  ``ngbehavior=hsa`` and read band 0 at ss 5% fast, so the bench stopped with "band 0 does not rise
  with its control voltage". The runner now writes the file once and atomically.
- The loop's ring probe measured from 4 to 14 ns, which holds fewer than five cycles of band 31 at
  ss (0.35 GHz), so the first whole sign-off run stopped there. A probe short of cycles now runs
  again 2.5 times longer.
- The loop's band search first ran the whole loop with preset held for each trial band (200 ns each).
  That took several minutes a trial. The bench now probes the ring with its real taps alone, 14 ns
  a trial, and finds the band in two sweeps.

- The oscillator bench's operating point at ss fell into ngspice's transient operating-point search
  for more than 12 minutes, because the divider's latches are singular with the ring held by its
  initial condition. The bench now solves the divider alone with ck low, starts every run from that
  state, and stops if an operating point falls back to that search.
- Pump A's up current fell 27 to 29% at 1.35 V at 105 uA (ss, trim 63 doubled) and 134 uA (fast and
  hot), because the W = 2 um pfet switch dropped 0.49 V. Every steering switch is now an nfet lvt of
  W = 2 um and a pfet lvt of W = 6 um, so every detector output sees the same load (7.5 to 17 fF of
  gate). No trim cap is needed.
- With the ring fed from the bias block, bands 2 and 1 overlap by only 2.1% at ss (nbias 22 uA),
  1.5% at fast and hot, and leave a gap with ss transistors and low passives. A high nbias grows the
  ring's fixed current against its control current and shrinks the fine range. This is open and
  listed (band_overlap, crossings).
- The filter's preset gates reach 3.6 MOhm at the high tap at slow and cold (standard-threshold
  gates in their dead zone). This is open and listed (crossings).
- Bus writes just after rst_n rose were lost, because the reset synchroniser holds the register
  block two more edges. The testbench waits three cycles after release.
- Icarus refused constant selects in an ``always_comb`` loop of the Gray decode. The decode moved
  into a function.
- The Yosys latch check passed a latch, because ``read_slang`` turns an incomplete ``always_comb``
  into a mux that feeds itself. The check adds ``check -assert``.
- With lock after 32 good cycles the logic declared lock on a loop railed 0.24% off, in fallback at
  1.0 GHz and in dual at 0.8 GHz (the reference edge stays inside ``win`` for 41 and 52 cycles of
  each slip). Lock now takes 64 good cycles (review finding R3-L1).
- The model's static phase error read -1000 ps when its run stopped exactly at the last reference
  edge, about 1e-20 s before that edge's fb. The model runs one period past the last edge analysed.
- The model's preset gave C1 a time constant of 0.18 us with one resistor from each node to the tap.
  The ladder tap is now shared through a gate for each node, which gives 0.31 us, as the bias
  block's ladder does.
- The lock run was placed about 6 ps late, because the receiver delay came from the settling run,
  whose stand-in divider does not load ``ref`` (227 ps against 233 ps on transistors at tt). The
  delay is measured in each transistor segment.
- The ring drifted upward for microseconds after its operating point: the unused bank plates of the
  stages that start high swing to -0.5 V and charge through their junctions (band 10 at tt, +1.07 MHz
  over 2.2 us). The lock run raises those plates first. The ring probes still read the early state,
  about 0.26% slow at tt (listed as ``ring_plates``).
- Starting every stage low instead hung the operating point at ss. The first stage alone starts low.
- The ss operating point hung on a floating pump tail. Every loop deck carries 1 TOhm from each node
  to ground (``rshunt``).
- The fit probe away from the mid tap hung at ss. The fit and the tap points are stepped from the
  mid tap in one transient (``ring_curve``).
- The plate lift first raised detector and divider nodes that undershoot ground as well, which armed
  a detector. Only ring nodes are lifted.
- pfd_a armed in the free run at ss, duty 49.5%, and drained va to 65 mV, because only the retime
  flop's output started low while its master latch, transparent with the reference low, started
  high. Both start low now, and the free run's charge check catches a repeat. The first CI run of
  this landing (commit d6079ec) still held this fault.
- The model's first edge landed up to 79 ps off its placement, because the controls relax through R
  before the first edge. The model run is placed again until its first edge matches the settling
  run's within 0.1 ps.
- In lock the transistor pumps added only 52 to 58% of their DC current per unit phase error, so
  the model on DC pump curves departed from the settling run by 21.6 to 27.1% (model_agreement).
  One detector and pump driven with fb moved by -120 to +120 ps (recorded with commit fd358ba,
  session, tt, trim 18) gave 113% of the DC current per unit phase into a held output, and 52.8%
  into the filter. The switched tails follow va while a switch is on and fall back to dump, which
  lags va, when it turns off, so each edge shares its charge with the tail and returns that share
  to dump. Every trim leg's own cascode put about 0.2 pF on each tail. With one shared cascode per
  side the pulsed pump bench gives 70.4% at tt with the filter alone (loop bench) and 72.4, 76.6 and
  69.5% at tt, ss and ff with the ring's input on va (model bench), and the model takes that share
  (``pump_edge_gain``). The settling run and the model then agree within 3.8 and 4.0% at tt, and the
  trial of the lock run finds 68.9 and 71.7%. The unit leg went from 1 uA to 1.4 uA to restore the
  loop gain, which put bw_fallback at 4.12 MHz at tt (limit 4), so it was set to 1.25 uA.

- The pumps' A-against-B net charge mismatch per edge was 13 to 23% at 3 sigma (plan budget 5%).
  Runs with mismatch on one device group at a time (tt, trim 18, recorded with commit 3c504bc) put
  it in the down mirror XMn1 (3.5% of 5.5% at one sigma), the down diode XMn4 (2.9%), the down legs
  (2.0%), the up legs (1.7%) and the cascodes (1.0%). The up diode cancels, since the up legs and
  XMn1 both copy it. Diodes, legs and the down mirror now share one larger unit at the same W/L
  (pfet W=12 L=3, nfet W=8 L=4), XMn1 and XMn4 carry 32 units each, and the reference cascodes run
  at the shared cascodes' density. The mismatch is 3.3 to 3.5% at tt, 1.5 to 1.7% at ss and 3.5%
  at ff over the 10 samples of seed 1, and 2.8 and 3.7% at tt and ff over 30 samples of seed 2.
  Gate area grows from about 660 to 8,300 um2 a pump.
- The pumps' down current ran 2 to 6% above up, and up fell 9% short of down at trim 63 doubled,
  because the reference cascodes ran at other densities than the shared cascodes. With the
  densities matched and the longer legs, up and down agree within 0.5% at trim 18, and the unit is
  1.3 uA (XMr1 W=10.4 restores the mean, which fell 4%).
- With 32-unit mirrors fed from one 5 uA diode, pump B took 2 us to start when dual was set,
  because pline and the cascode bias nodes carry about 10 pF. Eight reference copies (41.6 uA) and
  three times the cascode bias current bring it to 0.21 to 0.38 us at tt. The switch from fallback
  to dual settles in 33 to 219 ns, against 7 to 93 ns before.
- The lock run was meant to step 5 ps over the spur window, through a pulse source of zero width,
  but ngspice adds no breakpoints for a zero-width pulse (121 points against 9654 with a 1 fs
  width), so the whole lock run stepped 20 ps while its start was found at 20 ps too. Run at 5 ps
  from that start (tt, duty 50.5%, recorded with commit 7ba0df0) it read wander 39.3 ps against
  5.8 ps. The source is gone, one step serves the lock run and every segment that finds its start,
  and the convergence run (see Time step of the lock run) shows 20 ps within 0.5 ps of wander of
  5 ps once each step finds its own lock point.
- The settling run at a 100 ps maximum step fell into a limit cycle at ss and ff at duty 50.5%. Its
  phase error repeated 35, 39, 29 and 8 ps every four cycles at ss (settle_wander_ps 19.6, static
  phase error 26.0 ps, ``make loop-settle CORNER=ss`` at commit 598b735). It came from the step and
  not from the loop, since the same deck read 2.6 ps and 13.2 ps at 50 ps, and 3.0 ps and 31.4 ps at
  20 ps, where the phase error was still falling by 0.3 ps a cycle. At ff the 100 ps deck read
  24.4 ps and 42.6 ps and the 50 ps run 3.1 ps and 9.0 ps. Breakpoints every 5 ps from 0.3 ns
  before to 1 ns after each detector edge (tt, the one such run that finished) cost 1543 s of CPU
  time against about 160 s, because ngspice cuts the step to a tenth after every breakpoint, so
  they were dropped. The settling run steps 50 ps, which costs 1.5 to 2.6 times the CPU time of the
  100 ps run (419 s at ss, 450 s at ff). The settled phase still depends on the step: at 1.8 us the
  loop is in its slow tail, and at the coarser step its phase error climbs down in steps of about
  50 ps, each held for 7 to 17 cycles. At tt, duty 50.5%, it reads 5.0 ps at 50 ps against 15.6 ps
  with the 5 ps breakpoints, so static_phase_error carries 10 to 20 ps of doubt, far inside its
  200 ps limit (listed as ``settle_step``).
- With the 50 ps settling run's controls, the lock run's start at ss, duty 50.5%, failed gmin and
  source stepping and hung in ngspice's transient operating point for over 15 minutes (at commit
  598b735, and again at ss, duty 49.5%, with the trim of k = 1764), while the controls of the 100 ps
  run, 1 mV away, converged. The divider's latches have no defined state while the ring is held.
  The lock run's start now sets the divider's nodes to its own held state for ck and the reference
  low (``held_divider``, from the same operating point the ring probes use), and the start at ss
  then converged in under a minute.
- The pulsed pump bench took 130 s for one figure at a 2 ps step over six whole periods. Its
  breakpoints now fall every 5 ps from 0.2 ns before to 1 ns after each edge, with 100 ps between
  (19 to 23 s, within 0.02% of a 1 ps run). Breakpoints 2 ps apart gave about 0.5 ps steps,
  because ngspice shortens the step after each breakpoint.
- The divider check spent about 200 s of its ss run in its operating point, which failed gmin and
  source stepping and fell back to a transient operating point. Every divider deck now starts from
  the divider's held state for ck low, with the clock source starting low, and the whole check at
  ss, its new runs included, takes 183 s of wall time against 230 s for the 1.0 GHz counts alone.
- band_overlap missed at ss (2.1%, bands 2 and 1) once the ring took the bias block. A second form
  of the control path raised its gain into the ring current against the fixed bias (XMvi_s W=18,
  mirror W=8) and added knee branches, two lvt thresholds above ground, that open in the top half
  of the control range. The oscillator bench gave 18.1, 5.6 and 34.6% at tt, ss and ff, and Kv at
  tt held within 4% between 0.7 and 1.1 V (recorded with commit e113cde). The whole CI
  run on it stopped at ss, because the ring probes of the loop and model benches found no operating
  point there (singular matrix at stage 2, then source stepping failed, and the transient operating
  point ran for over 15 minutes). 1 TOhm shunts on every node and initial values on all three stages
  did not mend it at the low tap, so the ring of the previous landing stood and band_overlap stayed
  listed.
- The third form keeps that control gain, but its knee branches hang from the input devices'
  sources, since a device stacked on a diode left a floating node at ss with the controls low. The
  ring probes then still hung at ss, and the cause was in the bench, not the ring: each probe solved
  a fresh operating point with the divider's clock at mid-rail, where its latches make the matrix
  singular (the oscillator bench had met and mended the same fault). A probe now solves one
  operating point at the mid tap with the divider held in its own state for ck low, and steps band
  and controls within one transient, 10 ns to settle and 10 ns to measure each setting.
- Stepping the band showed the plate fault of ``ring_plates`` in full: band 0 read 0.8% slower after
  band 31 than before it at ss, because the plates that band 31 had grounded float at whatever level
  the switch opened on. Bits 1 to 4 of every stage now tie their off plate to the stage node through
  a minimum pfet gated by the band bit, and band 0 reads the same before and after band 31 within
  0.04%. The ties cost 4.5% on the fastest band at ss (1.315 to 1.256 GHz). The half-step plate
  keeps its series unit to ground and has no tie.
- The third form's control path settles slowly at the bottom of the control range: band 18 at ff
  moved from 821 to 749 MHz over 20 ns after a step to 0.45 V, with a time constant near 4 ns,
  because the input devices carry little current there and the knee gates load their sources.
  The curve probe's settling check stopped the model bench at ff. Curve points settle 24 ns now
  (16 ns before) and measure 12 ns with five edges, since band 27 gave only five edges in 10 ns at
  0.45 V. The loop holds the controls near the mid tap, where the tail is under 0.2%.

- ``good`` was captured on the reference's rising edge and sampled by the logic on ref_clk's rising
  edge from the same receiver node, so it changed 0.2 to 0.5 ns after the edge while the logic's
  clock tree delays its sampling edge by 0.3 to 1.2 ns (R4-4). A second flip-flop in ``div``,
  clocked by ``ref_low`` on the reference's falling edge with refp as its early clock, re-latches
  the captured window as ``good``. The divider check puts ``good``'s changes 9.59, 9.53 and 9.65 ns
  from the nearest rising edge of ref_clk at the receiver's output at tt, ss and ff
  (``good_margin_ns``).
- The divider was counted at 1.0 GHz only (R4-3), and a miscount stopped the model bench, so the
  planted swallow fault read as a crash. The check now also runs the ring itself at band 0 with
  both controls at 1.35 V, through its own tap, with the ratio pins stepped 20, 18 and 16 in one
  run, and prints the ratios miscounted as ``divider_errors``. Every ratio counts right at 1.85,
  1.34 and 2.48 GHz at tt, ss and ff, so the prescaler kept its sizes. The swallow fault reads 2
  (ratios 18 and 20 count 16).
- The duty at the serializer clock input read 46.41% at ff at 3 sigma (mean 48.00%) with the ring's
  standard-threshold taps. Their switching point stays near 0.875 V at every corner, while the
  ring's swing is centred on half the supply (0.855 V at ss, 0.945 V at ff) and its edges take 160
  to 210 ps, so the tap moved the duty by -2.5% at ff and +1.6% at ss. No P to N ratio of
  standard devices fixes both ends. The taps are lvt, nfet 0.7/0.15 and pfet 1.85/0.35, and the
  duty without mismatch is 50.05 to 50.23% at tt, ss and ff. The ring runs 1.4 to 1.8% slower at
  equal settings.
- The filter's preset gates (standard nfet and pfet, W = 1, L = 0.5) read 3.8 MOhm at the high tap
  and 83 kOhm at the mid tap at slow and cold, because the nfet is held off by body effect and the
  pfet lacks gate drive there (R4-7). C1 reached only 0.988 V of the 1.026 V tap in the gain
  measure's hold, D read 21.5% short, the trim came out at 11 against 8, and vi was 49.5 mV (2.2%
  of frequency) off at release. The gates are an lvt pair, nfet W = 2 and pfet W = 4 at L = 0.5,
  at 1.3 to 6.0 kOhm at every tap at tt, ss, ff and the four crossings (``make preset-gates``), with
  a net off-state leakage of 58 pA at ss and 160 pA at fast and hot against 1.3 uA at trim 0. lvt
  gates at L = 0.35 leaked 1.7 nA. vi now settles with a time constant of 0.48 us at slow and cold,
  set mostly by the ladder tap, so the 96-cycle Acquire wait leaves 0.13% of frequency. The count
  still reads 1.2 to 1.8% short at tt, ss and slow and cold, because vpre follows C1 through the tap
  during the 8-cycle skip (``preset_count_lag``).
- The loop sat at 2.33 to 2.67 MHz because k = 1567 assumed whole 1 uA units per unit phase (R4-2).
  The pump puts 68 to 76% of its DC current into the filter, the unit is 1.30 uA at tt, and Kv at
  lock is 0.91 to 1.02 of the gain measure's chord. k is now derived in the trim arithmetic from the
  loop gain that 2.8 MHz needs on the filter (207.1 A Hz/V), the mean edge share 0.716, the unit
  and a Kv share of 0.93, which gave 1764 and a loop at 2.59 to 3.22 MHz (``model`` at tt, ss and
  ff, commit dbd8328). The lvt ring taps then moved the Kv share at lock to 0.974, 1.065 and 0.977
  at N 16, 18 and 20 (``model`` at tt, commit 707ee76), and the loop to 2.82 to 3.39 MHz at tt and
  3.12 to 3.48 MHz at ss with the same counts, so the share is 1.00 and k is 1640. It lives once in
  ``daltwin/calibration.py`` and once as the default of ``trim_divider``, and a test reads the
  RTL's value against the Python one.
- On the rebuilt control path the model bench read bw_swing 4.23 MHz at ss (limit 4), with bw_dual
  3.35 to 3.51 and bw_fallback 3.47 to 3.64 MHz (``signoff sim`` of ``model`` at ss, commit
  0f89f97). The control inputs, 112/0.5 um each, put 0.12 to 0.16 pF of the ring's input on va and
  vb where the ring before put about 0.03 pF, so the loaded C2 rose from 0.233 to 0.332 pF at tt and
  the pump's charge per edge into the filter from 71.0, 75.6 and 68.2% to 77.4, 82.7 and 74.2% at tt,
  ss and ff (``model`` at tt, ss and ff on the same commit). k follows the same derivation on the new
  figures: the loop gain that 2.8 MHz needs on the filter at tt with 0.332 pF (202.65 A Hz/V), the
  mean edge share 0.781 and a Kv share at lock that stays 1.00 (1.006, 1.021 and 0.993 at N 16, 18
  and 20 at tt), which gives k = 1472.
- Pump B's mirrors take 0.16 to 0.33 us to start when dual rises, and its up side starts 45 to 67 ns
  before its down side (R4-8, ``pump_b_start_us``). The model keeps each side dead until its
  measured time. This leaves the lock time unchanged and adds up to 80 ps at ss to the phase
  excursion of the switch from fallback to dual. Biasing pump B's mirrors while dual is low would
  remove it, and is not built.
- The first pump start-up run rang from point to point under trap integration for microseconds
  after the step (60% of the current), so that run uses gear. At ff the start-up measure read the
  coupling spike at dual's edge (100 uA for 50 ps) as an output already on, so it takes the last
  rise through 90%.
- The model stopped with exit 2 and printed nothing when the fallback loop of a dual parameter file
  had no -3 dB point below Nyquist (R4-10). It now names the figure it cannot compute and exits
  non-zero only for the file's own mode.
- The oscillator bench measured its ten calibration points at about 100 steps a ring cycle and its
  sweep at about 55. At 52 steps a ring reads 0.12% slow (0.02% at 104; ``osc`` at ss, bands 0 and
  1, commit 367b543), so the smallest overlap at ss, between bands 0 and 1, read 6.20% where it is
  6.32%. Every band end is now measured in the sweep at one resolution, and the calibration runs
  only size the sweep.
- A duty bench deck that solved the tap voltages and the divider state together brought the divider
  up in its other latch state (fb low), so the two stay separate decks. A ``.nodeset`` taken from
  another band still leaves the ring's operating point at ff to gmin stepping, so each ring run
  starts from the latest run's state.
- The model bench's curve points could not take the band search's tap probes. Those are up to 0.3 per
  mille less settled, which moved the dual bandwidth by up to 0.9% (``model`` at ss, ratio 16). Fine
  time windows in the detector run moved the net charge per edge by 3.8%, and 20 ns steps in the
  nominal pump curves moved the fallback deviation by 2%, so both keep their steps.
- Taking the divider's skew from the ring fit run (-4.61 ps at tt against -4.58 ps from the divider
  check) moved the settling run's static phase error at tt, duty 50.5%, from 12.3 to 26.9 ps and its
  settle wander from 2.3 to 0.001 ps (``loop`` at tt, ss and ff, commit c05a3a7). A change of 0.03
  ps moves the settled phase by 15 ps, which is the step dependence listed as ``settle_step``.
- With the ring reference's xhigh_po part at 0.69 um and 4.3 um long, the operating point at ss and
  125 C settled with 43 kV on its top node and the ring at a fifth of its speed. The kit's body
  expression turns negative at some tens of volts on a short resistor, which gives ngspice a
  spurious solution. The part is 2.85 um wide and 18.7 um long, and the bias block's operating point
  at ss and 125 C is back at 0.34 V.
- The duty bench failed 2 of 10 samples at ff with "ring does not run steadily" once the ring was
  faster, because the starving gates take about 4 ns to follow a band change and the probe waited
  1 ns, so the first period of its window read 0.5% short. The probe waits 4 ns after a band change.
- The new stage moved the serializer clock's mean duty to 50.6, 51.0 and 50.5% at tt, ss and ff,
  and ss read 53.06% at 3 sigma (``signoff run`` of commit ecdf32e). The tap pfets went from 1.85 to
  1.7 um: the duty bench then read 47.66 to 51.84, 47.81 to 52.10 and 47.67 to 51.84% at 3 sigma
  (``signoff sim`` of ``duty`` at each corner on the netlist of commit 1091d91). At 1.78 um ss read
  52.63%.
- On the rebuilt control path the duty bench read 46.98% at 3 sigma at ss once, with a spread of
  0.98% (one sigma) over 10 samples. A run of the tap devices' mismatch alone showed that the tap
  inverters set most of it, so both tap devices doubled (nfet 1.4/0.15 um, pfet 3.6/0.35 um, lvt),
  and the spread fell to 0.64, 0.75 and 0.58% at tt, ss and ff (``signoff sim`` of ``duty``, commit
  410b94b). The tap fault's patch now narrows the doubled pfet.
- The duty bench's window check compared the first and the last period of its window, and a
  single slow period after a band change read as an unsettled ring. It now compares the mean
  periods of the window's halves (``duty.window_frequency``, with a test).
- On the rebuilt ring the noise bench's ISF run started the filtered fixed gates at a dc point
  that the ring's own coupling then moved by tens of uV over the run, which the fit read as drift.
  The kicks were also planned on the nominal period, and at seven cycles between kicks a ring 0.1%
  off it leaves a sixth of the cycle without a kick. The fixed gates are now held by 1 uF through
  the ISF run, the kicks are planned on the period that a run of the same deck reads up to the
  first kick, and ``noise.largest_gap`` checks that the kicks' phases cover the cycle.
- A bypass of standard threshold nfets across the fixed filter left -54 mV on nfix at slow and
  cold at the end of power-up, because its gate drive near mid-rail barely turns it on there. lvt
  switches of the same size leave under 0.1 mV.

Recorded runs
-------------

These runs are outside CI. Each was run once at the corner named, on the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``make preset-hold`` at tt (DR-2): preset held 150 ns at each tap with band 0, far above
       every channel
     - va, vb and vi within 0.072 mV of vpre at every tap (limit 5 mV)
   * - ``make loop-after-fall`` at tt, duty 50.5% (DR-1): preset released 1 ns after the
       reference falls
     - the settling run locked as after a release mid reference-high phase: static phase error
       81.6 ps against 82.3 ps, phase error at the end +81 to +84 ps, so no half-period false lock.
       The lock run that follows was stopped by the 30-minute run limit of that first make target
       (now 75 minutes), beside the whole CI run, and gave no figure
   * - Divider check at tt on a copy of ``div`` with the swallow input tied low (DR-10)
     - the check raised "ratio 18: [16, 16, 16] ring cycles per fb period and [8, 8, 8] high,
       expected 18 and 9", and a missing netlist raised too
   * - Block benches at slow and cold (ss, 1.71 V, -40 C) and fast and hot (ff, 1.71 V, 125 C)
     - refrx skew -9.4 and +9.4 ps (limit 10), PFD reset 374 and 258 ps, PFD up/upb crossing up to
       -18.4 ps at slow and cold, buffer duty 48.85% and 49.84%, divider counts right at 0.25 to
       2.5 GHz with skew up to -8.6 ps, nbias 12.4 uA at slow and cold and 36.0 uA at fast and hot
   * - Ring probes at tt, -40 C and 125 C, bands 7 to 13 (second review, temperature case)
     - not finished: the operating point at -40 C with the first-stage initial condition went to
       source stepping, which failed, and the run was stopped after 30 minutes
   * - ``benches/loop.py --full`` at tt, duty 50.5% (the bench of ``make loop-full``, DR-9), run
       recorded with commit 7596a3c: every block on transistors, 1.8 us from preset release
     - locked: wander 0.90 ps, static phase error 53.5 ps, spur -53.4 dBc, power 3.03 mW. The whole
       bench took 58 minutes of wall time (divider check and ring probes included) beside six to
       eight other ngspice runs, so the two-run method stands in CI. The settling run of the
       two-run method at the same corner and duty follows this transient within 246 ps, 5.3% of the
       4.67 ns peak, and settles at 82.3 ps instead of 53.5 ps
   * - One PFD and pump at tt, trim 18, fb moved by -120 to +120 ps at a 10 ns period, into a held
       output and into the filter (recorded with commit fd358ba, the experiment behind the
       pulsed pump bench)
     - per-leg cascodes: 113% of the DC current per unit phase into the held output, 52.8% into the
       filter. One shared cascode per side: 69.0%. The same with a 1.5 uA unit leg: 68.8%
   * - ``cp_compliance`` at ss with the shared cascodes and a 1.4 uA unit leg
     - worst deviation 9.9% (up, trim 63 doubled) with switch pfets of W=6, 6.4% with W=8
       (limit 10%)
   * - ``signoff sim signoff/daltwin.toml model`` at tt, ss and ff with a 1.4 uA unit leg, and at tt
       with 1.25 uA (recorded with commit e113cde)
     - 1.4 uA: pump_edge_gain 72.4, 76.6 and 69.5%, bw_dual 2.99 to 3.53, 2.42 to 3.02 and 3.09 to
       3.24 MHz, bw_fallback up to 4.12 MHz at tt (limit 4). 1.25 uA at tt: bw_dual 2.71 to 3.19,
       bw_fallback 3.10 to 3.69 MHz
   * - The same model bench at tt on a copy with the pump trim-leg fault (``modelC_tt``)
     - bw_dual 1.65 MHz (limit 2 to 4), so the fault is caught at tt, where every channel's trim
       has bit 4 set
   * - ``signoff sim signoff/daltwin.toml loop`` at tt (1.4 uA unit leg) and at ss and ff (1.25 uA),
       both duties, ring of the previous landing (``loopA_tt``, ``loopD_ss``, ``loopD_ff``)
     - model_error_pct 3.82 / 4.03 at tt, 1.89 / 1.82 at ss and 7.32 / 6.87 at ff (duty 50.5 /
       49.5%). Wander 6.1 / 7.4, 6.6 / 6.5 and 5.5 / 9.2 ps. The lock run's trial finds a pump
       gain of 60 to 72% of the DC current, beside the pulsed bench's 66 to 73%
   * - ``signoff sim signoff/daltwin.toml loop`` at tt, ss and ff, both duties, the loop bench of
       commit 5172a76 (schematic)
     - trim 18, 38 and 9. Wander 5.0 / 5.3, 6.8 / 5.7 and 4.5 / 2.6 ps at duty 49.5 / 50.5%, drift
       -0.3 to -0.8 ps a cycle, good high at every lock cycle. model_error_pct 21.6 to 27.1%, and
       2.1 to 8.2% with the pumps' gain measured in lock (26.1% at ff 50.5%, where the trial's gain
       fit is unreliable). 16, 24 and 20 minutes of wall time per duty at tt, ss and ff
   * - Ring probes at ss on the third form of the control path, stepped from one operating point
       (recorded with commit 3c504bc): band 0, 31, 0, 16, 15, 16 at the mid tap, with and without the
       plate ties
     - without ties band 0 read 1.3152 then 1.3044 GHz after band 31 (0.8% apart); with ties
       1.2559 and 1.2554 GHz, and band 16 0.54674 and 0.54676 GHz around band 15
   * - ``osc`` at tt, ss and ff, and at the four crossings,
       third form with plate ties (recorded with commit 3c504bc)
     - overlap 17.8, 6.0 and 34.3% at tt, ss and ff; 34% at slow and cold, 3.8% at fast and hot,
       0.8% with ss transistors and low passives, 56% at ff with high passives. fmin 0.517, 0.357 and
       0.730 GHz, fmax 1.664, 1.256 and 2.121 GHz. Kv on band 10 at tt in 0.1 V chords
       (recorded with commit 3c504bc): 299, 279, 303, 324 and 295 MHz/V centred 0.7 to 1.1 V
   * - ``model`` at ss, third form with ties and stepped probes (recorded with commit 3c504bc)
     - every model row met: bw_dual 2.36, bw_fallback 2.62 MHz, pm 67.8 and 66.8 deg, lock 2.38 and
       2.10 us, spurs -51.4, -49.9 and -77.0 dBc. Band search 117 s, whole bench 807 s of wall time
       and 935 s of CPU time
   * - ``loop`` at tt, ss and ff, both duties, third form with ties and stepped probes (``loopF_tt``,
       ``loopF_ss``, ``loopF_ff``; probes settled 6 ns, curves 16 ns)
     - trim 13, 26 and 7 (D 111, 58 and 202). Wander 6.4 / 5.8, 8.0 / 7.4 and 9.4 / 6.2 ps at duty
       50.5 / 49.5%, model_error_pct 7.0 / 7.5, 3.4 / 2.8 and 6.7 / 7.0, spur_1g0 -47.5, -49.7 and
       -47.4 dBc at worst, good high at every lock cycle. 16, 14 and 22 minutes of wall time
   * - ``model`` at ff, the same (``modelF_ff``)
     - stopped twice in the curve probe: band 18 still moving 0.2% at 0.45 V after 16 ns (the
       control path's tail at low current), then band 27 with five edges in 10 ns at 0.45 V. Curve
       points now settle 24 ns and measure 12 ns, and probes settle 10 ns. The third run met every
       model row: bw_dual 2.58, bw_fallback 3.23 MHz, pm 65.0 and 64.5 deg,
       lock 2.14 and 1.84 us, spurs -47.4, -46.8 and -76.7 dBc
   * - ``model`` at tt with the repaired pump matching (recorded with commit 3c504bc), and at ss on
       a copy with the pump trim-leg fault (``modelH_ss``)
     - tt: trim 12 to 13, unit 1.30 uA, A-against-B mismatch 3.1%, pump_edge_gain 71.0%, bw_dual
       2.33, bw_fallback 2.42 MHz, every model row met. Fault at ss (trims 23 and 24, bit 4 set):
       bw_dual 1.64 and bw_fallback 1.69 MHz, so the fault is caught at ss. At tt and ff the logic's
       trims (12 to 13, and 7) leave bit 4 clear, so the fault moves nothing there
   * - ``loop`` at tt, ss and ff, both duties, lock step 20 ps and settling step 50 ps, one duty a
       run through copies of the bench in ``benches/targets.toml``, at commit 598b735
     - trim 13, 26 and 7. Wander 6.35 / 5.86, 6.69 at ss 49.5% and 5.16 / 5.25 ps at duty 50.5 /
       49.5%, drift -0.36 / -0.61, -0.66 and -0.85 / -0.74 ps a cycle. static_phase_error_ps
       5.0 / 93.0, 13.2 / 84.2 and 9.0 / 105.0, where the lock run's own mean reads 1.2 / 105.0,
       111.8 at ss 49.5% and 16.6 / 83.9. spur_1g0 -52.49 / -51.93, -54.47 and -51.22 / -49.73
       dBc, power 3.37, 2.97 and 3.97 mW, model_error_pct 7.84 / 8.08, 4.98 / 4.79 and 7.10 /
       7.81, good high at every lock cycle. At ss, duty 50.5%, the lock start hung in its operating
       point and was stopped after 20 minutes. Wall time per duty 1121 / 1202, 1318 at ss 49.5%
       and 1729 / 1576 s, CPU time 1142 / 1229, 1340 and 1749 / 1601 s
   * - ``make preset-sequence CORNER=ss AT=temp=-40`` before and after the lvt preset gates
       (commits 537782f and 79c3288), and ``make preset-gates`` at tt, ss, ff and the four crossings
     - vi at the end of the high hold 0.988 V before and 1.026 V after (tap 1.026 V), count 21.5% and
       1.8% short, trim 11 and 8, vi 49.5 mV and 3.0 mV from its tap at release after 96 cycles. The
       worst gate reads 3785 kOhm before and 6.05 kOhm after
   * - Divider check alone (``signoff sim benches/targets.toml divider_check``) at tt, ss and ff,
       commit b9f9069, and at tt on a copy with the swallow fault
     - no miscount at 1.0 GHz and at 1.85, 1.34 and 2.48 GHz, ``good_margin_ns`` 9.59, 9.53 and
       9.65. The swallow fault gives ``divider_errors`` 2
   * - ``duty`` with 10 samples at tt, ss and ff, standard-threshold taps (commit 5f855e8) and lvt
       taps (commit 095adfa), and at tt and ss on a copy with the tap fault
     - 47.47 to 50.40, 48.19 to 51.40 and 46.41 to 49.58% before (ff missed), 48.19 to 52.14, 47.48
       to 52.62 and 48.50 to 51.73% after. The fault reads 37.1 to 42.2% at tt and 31.7 to 38.7% at ss
   * - ``model`` at tt, ss and ff with k = 1764 (commit dbd8328, before the lvt taps), and on copies
       with the pump faults
     - bw_dual 2.59 to 2.75, 2.67 to 3.05 and 2.84 to 3.03 MHz, bw_fallback 2.71 to 2.88, 2.80 to
       3.19 and 3.01 to 3.22 MHz, trims 14, 27 and 8. The half-weight fault at ss gave 1.91 MHz.
       After the lvt taps (commit 707ee76) the same k gave 2.82 to 3.39 MHz at tt and 3.12 to
       3.48 MHz at ss, and the half-weight fault 2.22 MHz at ss
   * - ``model`` at ss with k = 1640 (commit d8699be), on a copy with the half-weight pump fault at
       ss and on a copy with the bit 4 gate fault at tt
     - bw_dual 2.90 to 3.06 MHz, bw_fallback 3.02 to 3.22 MHz at ss. Half-weight fault: bw_dual
       2.006 MHz, inside the row. Gate fault: bw_dual 6.47 and bw_fallback 7.33 MHz, caught
   * - ``loop`` at ss, both duties (commit e057756, settling at 50 ps, k = 1764), and at
       ff, both duties (commit d8699be)
     - ss: trim 28, wander 7.25 / 7.35 ps, spur -52.75 / -53.18 dBc, settle wander 9.75 / 7.66 ps,
       good high at every lock cycle, 1208 s of CPU time a duty. ff: trim 7, wander 6.52 / 7.69 ps,
       static phase error 15.2 / 141.1 ps, good high at every lock cycle, 1646 to 1770 s of CPU
