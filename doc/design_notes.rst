Design notes
============

These notes keep what was learnt while closing the loop: the order in which the blocks went in, the
failures met on the way with their cause and fix, and the runs whose results the README quotes.
Every figure names its run and comes from the schematic unless it says otherwise.

Closing order
-------------

The loop was first closed with every block as a behavioural stand-in (``benches/behavioural``), then
the transistor blocks were swapped in one group at a time. Each run below is ``benches/loop.py --full
--behavioural LIST`` at tt, reference duty 50.5%, 1.8 us of settling from preset, with the band 1%
off target at the mid tap. The stand-ins have the cells' ports, so a swap changes only the include
list.

.. list-table::
   :header-rows: 1

   * - Transistor blocks
     - Wander (ps)
     - Static phase error (ps)
     - 50 MHz spur (dBc)
     - Wall time
   * - none
     - 2.0
     - 45.9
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
     - stopped after 9 min at 0.46 us simulated

The run with the transistor PFDs was stopped because it had simulated only 0.46 us after 9 minutes.
It showed the cost problem described under run time, not a loop fault.

Run time of the transistor loop
-------------------------------

The finished blocks hold about 900 MOSFETs with the serializer load (pumps 126 each, PFDs 106 each,
divider about 200 after expansion, ring 58, bias 59). A 20 ns stretch of the loop with the
transistor PFDs, pumps, filter, bias, receiver and buffer took 58 s with ngspice's default solver
and 37 s with KLU (``runs/top/diag``: 9,248 Newton iterations, about 4 ms each, two thirds of it in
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
     - 1.8 us from preset release, 100 ps maximum step
     - static_phase_error_ps, settled va, vb, vi
   * - lock run
     - every block, with the serializer load
     - 10.5 reference cycles from the settled state, 20 ps steps, 5 ps over the spur window
     - wander_ps, spur_dbc, power_mw, ring count, sign of the correction

The fitted ring integrates the divided phase directly. Its frequency is the quadratic through three
probes of the transistor ring (band nearest 1.0 GHz, both controls at the mid tap and 0.15 V either
side), taken in the same run with the ring's real taps, divider, buffer, load and bias. The fitted
divider adds the fb against fb_b skew that the divider check measures in the same run. The lock run
sets va, vb and vi to the settled values, holds both PFDs disarmed until the first falling reference
edge, and places the reference 10 ps further ahead of fb than the settled phase error.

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
- The loop's band search first ran the whole loop with preset held for each trial band (200 ns each).
  That took several minutes a trial. The bench now probes the ring with its real taps alone, 14 ns
  a trial, and finds the band in two sweeps.
