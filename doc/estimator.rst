Crosstalk estimator
===================

The estimator follows Sections 4.1 to 4.6 of "An Efficient Algorithm for Calculating the Worst-case
Delay due to Crosstalk" for one victim and one aggressor driver, each driving a ten-segment line. It
reads the structure's SPEF, our Liberty, the device fits and the extracted netlists, and never runs a
transistor-level simulation. This note gives the decisions that the paper leaves open, the places
where we depart from the architecture, and the errors measured against the ngspice reference.

Normal operation
----------------

``zelign run configs/ci.toml`` runs the estimator on every structure after the reference stage and
writes ``build/tt/estimate/STRUCTURE.json`` and the table ``build/tt/summary.txt``. The bench
``python -m zelign bench xtalk_inv_2`` runs it again with the sign-off command's header and netlist,
reads the reference through the cache, and prints ``judged`` and ``worst_error_pct``.

1. Step 1 reduces the SPEF network to the one-stage circuit of Equations 2 and 3 from exact
   admittance moments (``zelign/reduction.py``).
2. Step 2 finds the two-piece driving-point waveform of each driver from our Liberty tables, with a
   pi load from three driving-point moments and two effective capacitances (``zelign/ceff.py``).
3. Step 3 evaluates the output resistance of each driver at its instantaneous bias along its
   noise-free waveform, and fits the quadratic R_D(T_X) over region B (``zelign/driver.py``).
4. Step 4 builds the node-specific victim and aggressor models (``doc/reduced_models.rst``).
5. Step 5 searches the delay-change curve with the widened bracket and the bisection on the sign of
   the slope (``zelign/alignment.py``).
6. Step 6 takes the driver resistances along the noisy driving points again until two delays agree
   within 0.1 ps or 0.1 %, or the waveform at X moves by less than 1 mV, ten passes at most.

A step that fails (no crossing, a bracket end, no settling, an unrealisable reduced model) leaves
the structure without a figure, with the reason in its result.

Departures from the architecture
--------------------------------

Each of these came from trial runs of the estimator against the CI references while this change was
made. The trial variants were not kept in the repository. Each departure is entered in
``doc/design_review.rst``.

- The effective-capacitance load of a driver is its line with the other line held to ground by the
  other driver's holding resistance, not the line with its coupling grounded. With the coupling
  grounded (switch factor 1) the quiet delays of the 400 um and 1200 um CI structures came out 11 to
  17 % slow, since the held line moves with the victim through its driver.
- Both drivers are sources behind their time-varying resistances, on both reduced models at once.
  The source of each driver is its noise-free driving-point waveform plus its resistance times the
  current that the line draws along that waveform, so a quiet aggressor leaves the victim on its
  noise-free waveform. One resistance per alignment (R_D at T_X) gave errors of 30 to 160 % on the
  same structures, because the victim driver is at a few kOhm before its transition and above
  10 kOhm during it, and a single value either drains the noise too early or holds it too long.
- The noise-free driving point keeps the two-piece waveform up to its 50 % point and while the input
  still moves. After that the driver is a resistance to its final rail at the large-signal value of
  its own output. On the 2000 um rising structures the worst delay comes from a late re-crossing of
  VDD/2 on the slow tail of the victim, and the straight second piece reached the rail long before
  the real tail, so those estimates came out 12 to 34 % short. The same tail on the aggressor keeps
  its late slope, and so its noise, from coming out too large.
- Step 6 runs at each alignment of the search, not once after it, and it updates the resistance of
  both drivers. Repeating the search with R_D taken from the previous worst alignment drifted from
  one alignment to the next and cycled on the 2000 um structures. The resistance of step 6 is the
  secant of the driver's current between its noise-free and its noisy output, which is the output
  resistance of Section 4.3 for small noise. Each pass moves the resistances towards the new ones
  on a log scale, by half as much again every time the delay turns back.

Measured errors
---------------

From ``zelign run configs/ci.toml`` at the change that added this note, summary stage, against the
reference sweep of each structure. Delays are from the victim input's 50 % crossing. The
``xtalk_inv_2`` row takes the largest slow-case error, 7.19 % here, over four judged structures.

.. list-table::
   :header-rows: 1

   * - structure
     - node
     - quiet ref ps
     - quiet est ps
     - worst ref ps
     - worst est ps
     - error %
   * - inv_2-A-fall_inv_2_slow_met2_400um_100ps_100ps
     - near
     - 108.0
     - 105.6
     - 145.2
     - 142.7
     - 1.68
   * - inv_2-A-fall_inv_2_slow_met2_400um_100ps_100ps
     - far
     - 125.1
     - 123.8
     - 160.8
     - 155.0
     - 3.59
   * - inv_2-A-fall_inv_2_slow_met2_1200um_200ps_200ps
     - near
     - 213.8
     - 202.1
     - 325.6
     - 333.4
     - 2.40
   * - inv_2-A-fall_inv_2_slow_met2_1200um_200ps_200ps
     - far
     - 343.1
     - 333.6
     - 451.0
     - 439.7
     - 2.50
   * - inv_2-A-rise_inv_2_slow_met2_2000um_100ps_100ps
     - near
     - 724.7
     - 682.1
     - 2443.8
     - 2368.5
     - 3.08
   * - inv_2-A-rise_inv_2_slow_met2_2000um_100ps_100ps
     - far
     - 1110.8
     - 1054.7
     - 3652.3
     - 3389.8
     - 7.19
   * - inv_2-A-rise_inv_2_slow_met2_2000um_300ps_300ps
     - near
     - 780.3
     - 737.6
     - 2499.7
     - 2428.1
     - 2.86
   * - inv_2-A-rise_inv_2_slow_met2_2000um_300ps_300ps
     - far
     - 1166.3
     - 1110.2
     - 3706.9
     - 3450.8
     - 6.91
   * - inv_2-A-fall_inv_2_fast_met2_1200um_200ps_200ps
     - near
     - 194.8
     - 206.0
     - 51.0
     - 60.6
     - 18.71
   * - inv_2-A-fall_inv_2_fast_met2_1200um_200ps_200ps
     - far
     - 298.9
     - 312.7
     - 86.6
     - 82.5
     - 4.74

The same run gives a median ratio of reference session time to estimator time of 1.55. The
estimator takes 10 to 15 s a structure, most of it in the passes of step 6 at each alignment, so it
is hardly faster than the reference session yet. Its speed is reported and never gated.

Known weaknesses
----------------

- The fast-case near end of the 1200 um structure is 18.7 % off. No row bounds the fast case yet,
  and ``signoff/pending`` lists it with the rule of the second review (case 1).
- The quiet delays of the slow structures come out 1 to 6 % fast, and those of the fast structure 5
  to 6 % slow. The error grows with the line, where a first half with one effective capacitance fits
  the shielded driving point least well.
