Crosstalk estimator
===================

The estimator follows Sections 4.1 to 4.6 of "An Efficient Algorithm for Calculating the Worst-case
Delay due to Crosstalk" for one victim and one aggressor driver, each driving a ten-segment line. It
reads the structure's SPEF, our Liberty, the device fits and the extracted netlists, and never runs a
transistor-level simulation. This note gives the decisions that the paper leaves open, the places
where we depart from the architecture, and the errors measured against the ngspice reference.

Normal operation
----------------

``zelign run configs/ci.toml`` runs the estimator on every structure after the reference stage, twice
with each method, and writes ``build/tt/estimate/METHOD/STRUCTURE.json`` and the table
``build/tt/summary.txt``. The first run is on the method's base time axis and the second on that axis
with every interval halved. The second run's delays are the ones judged and written, and the first
only gives the refinement figure (section Time axis). Steps 1 to 4, which both methods share, are in
``zelign/estimate/steps.py``, and ``zelign/estimate/methods.py`` runs either method. The method ``zelign`` is ours, with the departures below. The method
``paper`` (``zelign/estimate/paper.py``) is the method as Section 4 states it, with two-piece waveforms on a
load of switch factor 1, one R_D(T_X) per alignment, the victim's noise-free waveform plus the noise
of the aggressor model, and the update of Section 4.6. Each driver class has two
benches. ``python -m zelign bench xtalk_CELL`` runs our method again on the slow structures of that
victim with the sign-off command's header and netlist, reads the reference through the cache,
leaves out the structures listed on ``signoff/pending``, and prints ``judged``,
``worst_error_pct``, ``left_out``, ``refinement_pct``, ``speed_ratio`` and ``iterations_p95``.
``python -m zelign bench xtalk_CELL_fast`` does the same for the fast structures and prints
``error_ratio``, ``judged`` and ``left_out``. Where a structure that is not listed has no figure,
the bench names it and prints no ``judged``, so that its judged row fails while the worst figure of
the other structures still stands. A bench that judged none prints no worst figure.

1. Step 1 reduces the SPEF network to the one-stage circuit of Equations 2 and 3 from exact
   admittance moments (``zelign/estimate/reduction.py``).
2. Step 2 finds the driving-point waveform of each driver from our Liberty delay tables and our
   output waveform tables, with a pi load from three driving-point moments and two effective
   capacitances (``zelign/estimate/ceff.py``, C11).
3. Step 3 evaluates the output resistance of each driver at its instantaneous bias along its
   noise-free waveform, and fits the quadratic R_D(T_X) over region B (``zelign/estimate/driver.py``).
   The devices that can conduct and the gates that move come from a logic evaluation of the cell's
   netlist at the structure's arc and side state, and series stacks are solved for their inner
   nodes. The note "Driver classes" gives this for every driver.
4. Step 4 builds the node-specific victim and aggressor models (``doc/reduced_models.rst``).
5. Step 5 searches the delay-change curve with the widened bracket and a binary search that
   compares delays around the best sample (``zelign/estimate/alignment.py``). The bracket widens by
   the longer of the victim transition at X and the noise pulse's fall (C9).
6. Step 6 takes the driver resistances along the noisy driving points again until two delays agree
   within 0.1 ps or 0.1 %, or the waveform at X moves by less than 1 mV, ten passes at most.

A step that fails (no crossing, a bracket end, no settling, an unrealisable reduced model) leaves
the structure without a figure, with the reason in its result.

Departures from the architecture
--------------------------------

Each departure is entered in ``doc/design_review.rst``. C1 to C4 came from trial runs of the first
landing on its four slow structures, and those trial variants were not kept. C5 and C6 came from
runs on the tuning structures of the CI sample, C9 from the first runs of the five new driver
classes, and C11 from the error budget.

- C1. The effective-capacitance load of a driver is its line with the other line held to ground by
  the other driver's holding resistance, not the line with its coupling grounded.
- C2. Both drivers are sources behind their time-varying resistances, on both reduced models at once.
  The source of each driver is its noise-free driving-point waveform plus its resistance times the
  current that the line draws along that waveform.
- C3. The noise-free driving point keeps the waveform of step 2 up to its 50 % point and while the
  input still moves. After that the driver is a resistance to its final rail at the large-signal
  value of its own output.
- C4. Step 6 runs at each alignment of the search, not once after it, and it updates the resistance
  of both drivers with the secant between the noise-free and the noisy output. Each pass moves the
  resistances towards the new ones on a log scale, by half as much again every time the delay turns
  back.
- C5. The search of step 5 compares delays and never takes a slope (see the first cause below). It
  is a binary search as Section 4.5 has it, and both methods use it.
- C6. Below 1 mV of noise the resistance of step 6 is the device's own tangent and not the fitted
  R_D(T_X) (see the second cause below).
- C9. The bracket of step 5 widens by the longer of the victim transition at X and the noise pulse's
  fall from its peak to its end, where the architecture widens by the transition alone. It came from
  five ``buf_8`` structures that got no figure, and the note "Driver classes" gives the case.
- C11. Step 2 shapes each driving point by the output waveform of our characterisation in place of
  the straight two-piece ramp. The times of 13 levels of the output, read from the output waveform
  tables at the input slew, give the waveform up to its 50 % point at Ceff1 and after it at Ceff2.
  Each effective capacitance matches the charge that its own shape delivers into the pi load. The
  shape at Ceff1 stands at the Liberty delay at Ceff1, and the shape at Ceff2 meets it at 50 %. The
  error budget chose it, and the note "Error budget" gives the run and the figures before and after.

Only the whole set of departures and the ``paper`` method can be run today, so the table below
compares the two and not each departure alone. That is row ``plan:estimator:departure_variants``.
On the structures that are not tuning ones the ``paper`` method gives a figure for 3 of 6 slow
structures, with a worst error of 144.5 %, and for none of the 3 fast ones. Ours gives a figure for
all 9, with a worst slow-case error of 5.7 % and a worst fast-case ratio of 1.40 (the listed 1000 um
met1 structure), in the ``zelign run`` of commit 4237499. Every departure therefore stays.

Causes of the misses of the first landing
------------------------------------------

The first landing missed on four ``inv_2`` structures outside its tuning set and left a fast met3
structure without a figure. We looked for the cause of each on the tuning structures of the CI
sample. The runs named here were made with scripts outside the repository that call the estimator
on the CI structures and read ``build/``.

**Late crossing at the near end.** On ``inv_2-A-rise_inv_2_slow_met1_500um_120ps_260ps`` we
evaluated our delay at the 30 coarse alignments of the reference session. The near-end curve follows
the reference within 3 % up to its peak of about 730 ps at 348 ps alignment, and then falls in a
cliff to the quiet delay of 292 ps. Past the cliff the last crossing is the first one again, because
the noise no longer pulls the line back through VDD/2. The bisection on the sign of the slope took
its slope over 1 ps on the flat part past the cliff, where it is zero up to rounding, and walked to
444.8 ps, which gave the quiet delay. The far end has its cliff later and its bracket held it. The
repair (C5) halves the interval around the best sample by comparing delays, keeping ties at the
best. The near-end errors of the two met1 structures went from 61.8 % and 63.0 % to 4.1 % and 4.2 %.
The case is ``tests/test_alignment.py::test_extreme_just_before_a_cliff_onto_a_flat_curve``.

**Step 6 that did not settle.** On ``inv_2-A-rise_inv_2_fast_met1_1800um_300ps_100ps`` at -1475 ps
alignment we printed the delay of each pass. The delay crept by 0.6 to 1.1 ps a pass after the
damping had halved twice, and at pass 10 the waveform at X jumped by 11 mV. Below the 1 mV noise
floor the secant resistance fell back to the fitted R_D(T_X), which differs from the device's tangent
by the fit's residual, so the resistance of a sample jumped whenever its noise crossed the floor. The
repair (C6) takes the device's own tangent there, a central difference over the floor, which joins
the secant without a step. Both structures that had no figure for this reason now settle in 4 to 5
passes. The case is ``tests/test_driver.py::test_secant_has_no_step_at_the_noise_floor``.

**Fast-case error.** Not repaired. On ``inv_2-A-fall_inv_2_fast_met1_400um_300ps_100ps`` at -213.5 ps
alignment we compared our near-end waveform with an ngspice transient of the structure at the same
alignment. Ours holds a shelf at 0.94 V from 20 ps to 50 ps while ngspice falls through 0.9 V at
27 ps. At 20 ps the victim input is at 57 % of its swing. The fitted device law then sinks 97 uA at
0.95 V, while our linearised driver sources 24 uA. The driver is linearised around the two-piece
waveform, which stays at its rail until 52 ps and so draws no current there, while the device at
that input already sinks 121 uA at the rail. With the ngspice noise-free driving point put in place
of the two-piece waveform, the near-end figure went from 40.8 ps to 18.0 ps against 22.1 ps of the
reference, so the flat start of the two-piece waveform is the main cause. With the ngspice
noise-free driving points of both drivers in place of their two-piece waveforms the figure was
17.4 ps (21 %), so a better noise-free waveform alone would not bring this structure within its
bound. The rest comes from the linearised drivers, the device fit and the reduced models together,
and we have not separated it. Three repairs were tried on the fast tuning structures and not kept.

- A driver that follows the device law, with its input delayed so that its noise-free driving point
  crosses 50 % at the two-piece time. The 1500 um met3 rising structure went to 0.0 % and 6.0 %, but
  the falling met3 structures of 1600 um went from 1 to 7 % to 22 to 47 %, and the 400 um structure
  did not settle.
- The device law before the 20 % point of the two-piece waveform, moved in time to meet it there.
  The 400 um structure went to 16.3 ps against 22.1 ps (26 %), and the 1200 um met2 structure stayed
  at 22 %.
- The same, joined at the 50 % point. Worse on both.

A second part of the fast-case error on the falling structures is the quiet delay itself. The
reference puts the near-end quiet delay of the 1200 um met2 falling structures at 213.8 ps in the
slow case and 194.8 ps in the fast case, because the fast case holds the aggressor line high through
the hvt PMOS of its driver, which lets that line follow the victim further. Ours gives 202.1 ps and
206.0 ps. So the fast structure starts 11.2 ps slow before any noise, and its fast-case figure is
9.5 ps slow. The same holds for the 1000 um met1 falling structure, 5.0 % slow when quiet. We tried,
outside the repository, holding the other line by the secant resistance of its driver at the dip
that the victim edge gives it, found by passes over the pi load. The dip came out at 0.69 V and the
resistance at 3.3 kOhm against 2.1 kOhm at the rail, but the 50 % time of the two-piece waveform
moved later, from 206.0 ps to 210.6 ps, not earlier, so the pi load of step 2 does not carry this
effect. It was not kept.

The five fast structures that still miss are listed on ``signoff/pending`` with their errors.

Measured errors
---------------

From ``zelign run configs/ci.toml`` at commit 4237499, summary stage, against the reference sweep of
each structure. Delays are in ps from the victim input's 50 % crossing, from the refined run. Errors
are in percent, and for a fast structure the error in ps and its ratio to the bound of 10 % or 2 ps
follow. The refinement column is the change of our worst delay from the base run to the refined
one. A ``paper`` entry of none means that the method gave no figure, with the reasons in the summary
(for the slow structures, step 6 did not settle in 10 passes, and for the fast ones, R_D(T_X)
became negative).

.. list-table::
   :header-rows: 1

   * - structure
     - tuning
     - node
     - reference
     - ours
     - error
     - refinement
     - paper
     - error
   * - inv_2-A-fall_inv_2_slow_met2_400um_100ps_100ps
     - yes
     - near
     - 145.2
     - 140.6
     - 3.2
     - 0.00 ps
     - 210.8
     - 45.2
   * - inv_2-A-fall_inv_2_slow_met2_400um_100ps_100ps
     - yes
     - far
     - 160.8
     - 152.5
     - 5.1
     - 0.00 ps
     - 235.3
     - 46.3
   * - inv_2-A-fall_inv_2_slow_met2_1200um_200ps_200ps
     - yes
     - near
     - 325.6
     - 328.1
     - 0.8
     - 0.02 ps
     - 484.3
     - 48.7
   * - inv_2-A-fall_inv_2_slow_met2_1200um_200ps_200ps
     - yes
     - far
     - 451.0
     - 431.6
     - 4.3
     - 0.02 ps
     - 1174.2
     - 160.4
   * - inv_2-A-rise_inv_2_slow_met2_2000um_100ps_100ps
     - yes
     - near
     - 2443.8
     - 2377.9
     - 2.7
     - 0.48 ps
     - none
     -
   * - inv_2-A-rise_inv_2_slow_met2_2000um_100ps_100ps
     - yes
     - far
     - 3652.3
     - 3463.5
     - 5.2
     - 0.51 ps
     - none
     -
   * - inv_2-A-rise_inv_2_slow_met2_2000um_300ps_300ps
     - yes
     - near
     - 2499.7
     - 2437.7
     - 2.5
     - 0.11 ps
     - none
     -
   * - inv_2-A-rise_inv_2_slow_met2_2000um_300ps_300ps
     - yes
     - far
     - 3706.9
     - 3526.9
     - 4.9
     - 0.18 ps
     - none
     -
   * - inv_2-A-fall_inv_2_fast_met2_1200um_200ps_200ps
     - yes
     - near
     - 51.0
     - 58.7
     - 15.2 (7.7 ps, ratio 1.52)
     - 0.01 ps
     - none
     -
   * - inv_2-A-fall_inv_2_fast_met2_1200um_200ps_200ps
     - yes
     - far
     - 86.6
     - 77.9
     - 10.1 (8.7 ps, ratio 1.01)
     - 0.02 ps
     - none
     -
   * - inv_2-A-rise_inv_2_slow_met1_500um_120ps_260ps
     - yes
     - near
     - 764.0
     - 741.6
     - 2.9
     - 0.00 ps
     - none
     -
   * - inv_2-A-rise_inv_2_slow_met1_500um_120ps_260ps
     - yes
     - far
     - 824.5
     - 801.2
     - 2.8
     - 0.02 ps
     - none
     -
   * - inv_2-A-rise_inv_2_slow_met1_650um_150ps_300ps
     - yes
     - near
     - 973.8
     - 944.3
     - 3.0
     - 0.02 ps
     - none
     -
   * - inv_2-A-rise_inv_2_slow_met1_650um_150ps_300ps
     - yes
     - far
     - 1081.3
     - 1047.9
     - 3.1
     - 0.03 ps
     - none
     -
   * - inv_2-A-fall_inv_2_fast_met1_400um_300ps_100ps
     - yes
     - near
     - 22.1
     - 32.0
     - 45.1 (9.9 ps, ratio 4.51)
     - 0.02 ps
     - none
     -
   * - inv_2-A-fall_inv_2_fast_met1_400um_300ps_100ps
     - yes
     - far
     - 27.4
     - 25.5
     - 6.8 (1.9 ps, ratio 0.68)
     - 0.03 ps
     - none
     -
   * - inv_2-A-rise_inv_2_fast_met3_1500um_200ps_150ps
     - yes
     - near
     - 324.8
     - 314.5
     - 3.2 (10.3 ps, ratio 0.32)
     - 0.61 ps
     - none
     -
   * - inv_2-A-rise_inv_2_fast_met3_1500um_200ps_150ps
     - yes
     - far
     - 338.3
     - 321.4
     - 5.0 (16.9 ps, ratio 0.50)
     - 0.64 ps
     - none
     -
   * - inv_2-A-rise_inv_2_fast_met3_1600um_150ps_200ps
     - yes
     - near
     - 335.8
     - 326.2
     - 2.9 (9.6 ps, ratio 0.29)
     - 0.48 ps
     - none
     -
   * - inv_2-A-rise_inv_2_fast_met3_1600um_150ps_200ps
     - yes
     - far
     - 351.0
     - 334.3
     - 4.8 (16.7 ps, ratio 0.48)
     - 0.50 ps
     - none
     -
   * - inv_2-A-rise_inv_2_fast_met1_1800um_300ps_100ps
     - yes
     - near
     - 315.5
     - 329.1
     - 4.3 (13.6 ps, ratio 0.43)
     - 0.26 ps
     - none
     -
   * - inv_2-A-rise_inv_2_fast_met1_1800um_300ps_100ps
     - yes
     - far
     - 450.8
     - 397.7
     - 11.8 (53.1 ps, ratio 1.18)
     - 0.30 ps
     - none
     -
   * - inv_2-A-fall_inv_2_slow_met1_800um_150ps_200ps
     - no
     - near
     - 250.5
     - 244.9
     - 2.2
     - 0.00 ps
     - 371.1
     - 48.2
   * - inv_2-A-fall_inv_2_slow_met1_800um_150ps_200ps
     - no
     - far
     - 310.3
     - 292.5
     - 5.7
     - 0.01 ps
     - 466.6
     - 50.4
   * - inv_2-A-rise_inv_2_slow_met3_1600um_250ps_100ps
     - no
     - near
     - 2625.8
     - 2492.7
     - 5.1
     - 0.03 ps
     - none
     -
   * - inv_2-A-rise_inv_2_slow_met3_1600um_250ps_100ps
     - no
     - far
     - 2735.0
     - 2593.8
     - 5.2
     - 0.10 ps
     - none
     -
   * - inv_2-A-fall_inv_2_slow_met3_2000um_100ps_300ps
     - no
     - near
     - 570.4
     - 548.7
     - 3.8
     - 0.01 ps
     - 975.0
     - 70.9
   * - inv_2-A-fall_inv_2_slow_met3_2000um_100ps_300ps
     - no
     - far
     - 619.6
     - 587.0
     - 5.3
     - 0.01 ps
     - 1056.4
     - 70.5
   * - inv_2-A-rise_inv_2_slow_met2_800um_200ps_150ps
     - no
     - near
     - 1173.9
     - 1134.7
     - 3.3
     - 0.01 ps
     - none
     -
   * - inv_2-A-rise_inv_2_slow_met2_800um_200ps_150ps
     - no
     - far
     - 1352.6
     - 1301.7
     - 3.8
     - 0.06 ps
     - none
     -
   * - inv_2-A-fall_inv_2_slow_met1_1400um_300ps_250ps
     - no
     - near
     - 397.4
     - 405.4
     - 2.0
     - 0.00 ps
     - 557.3
     - 40.3
   * - inv_2-A-fall_inv_2_slow_met1_1400um_300ps_250ps
     - no
     - far
     - 575.3
     - 554.5
     - 3.6
     - 0.02 ps
     - 1406.8
     - 144.5
   * - inv_2-A-rise_inv_2_slow_met1_400um_100ps_200ps
     - no
     - near
     - 620.5
     - 601.9
     - 3.0
     - 0.00 ps
     - none
     -
   * - inv_2-A-rise_inv_2_slow_met1_400um_100ps_200ps
     - no
     - far
     - 657.6
     - 638.5
     - 2.9
     - 0.02 ps
     - none
     -
   * - inv_2-A-rise_inv_2_fast_met2_800um_150ps_250ps
     - no
     - near
     - 168.3
     - 165.0
     - 2.0 (3.4 ps, ratio 0.20)
     - 0.15 ps
     - none
     -
   * - inv_2-A-rise_inv_2_fast_met2_800um_150ps_250ps
     - no
     - far
     - 196.7
     - 178.1
     - 9.4 (18.5 ps, ratio 0.94)
     - 0.17 ps
     - none
     -
   * - inv_2-A-fall_inv_2_fast_met3_2000um_250ps_200ps
     - no
     - near
     - 80.6
     - 75.4
     - 6.5 (5.2 ps, ratio 0.65)
     - 0.02 ps
     - none
     -
   * - inv_2-A-fall_inv_2_fast_met3_2000um_250ps_200ps
     - no
     - far
     - 102.0
     - 88.9
     - 12.8 (13.0 ps, ratio 1.28)
     - 0.03 ps
     - none
     -
   * - inv_2-A-fall_inv_2_fast_met1_1000um_100ps_150ps
     - no
     - near
     - 41.1
     - 46.9
     - 14.0 (5.7 ps, ratio 1.40)
     - 0.01 ps
     - none
     -
   * - inv_2-A-fall_inv_2_fast_met1_1000um_100ps_150ps
     - no
     - far
     - 74.4
     - 67.4
     - 9.5 (7.0 ps, ratio 0.95)
     - 0.01 ps
     - none
     -

.. list-table:: Worst figures by group, same run
   :header-rows: 1

   * - group
     - method
     - slow judged
     - worst slow %
     - fast judged
     - worst fast ratio
   * - tuning
     - zelign
     - 6
     - 5.2
     - 5
     - 4.51
   * - tuning
     - paper
     - 2
     - 160.4
     - 0
     - none
   * - other
     - zelign
     - 6
     - 5.7
     - 3
     - 1.40
   * - other
     - paper
     - 3
     - 144.5
     - 0
     - none

With the five listed fast structures left out, ``signoff run signoff/zelign.toml`` on the build of
that ``zelign run``, with the pending list of commit b822a3b, read ``xtalk_inv_2`` 5.7158 %,
``xtalk_inv_2_judged`` 12, ``xtalk_inv_2_fast`` 0.9419 and ``xtalk_inv_2_fast_judged`` 3, and caught
all five faults. On the other structures our method gives a figure for all 9, with a worst slow-case
error of 5.7 % against the ``paper`` method's 144.5 % on the 3 of 6 slow structures that it gives a
figure for. Speed is in the section of its own below.

Time axis
---------

Steps 5 and 6 and the noise-free tails solve the reduced models interval by interval, with the
driver resistances known only at the samples. Three uniform axes carry that solve, and their counts
follow from ``SAMPLES`` in ``zelign/estimate/estimator.py``.

.. list-table::
   :header-rows: 1

   * - axis
     - samples at the base
     - spans
   * - quiet victim
     - ``SAMPLES``, 1200
     - the victim transition at X with a span either side
   * - alignment windows
     - 6 x ``SAMPLES``
     - from the earliest noise to the end of the latest alignment that the search can reach
   * - aggressor
     - 8 x ``SAMPLES``
     - the aggressor's driving point at every shift that the windows need

Two more axes of 4 x ``SAMPLES`` only place the windows, at the settling of the quiet victim and at
the end of the noise pulse. They keep the base count in both runs, so that both runs solve over the
same windows. The ``paper`` method solves in closed form and samples its axes only to find the
crossings, 200 steps to an edge (``STEPS_PER_EDGE`` in ``zelign/estimate/paper.py``).

**Second order.** An interval holds each port conductance at the mean of its values at its two
samples and its source linear between them (``step`` in ``zelign/estimate/varying.c``), which makes
the solve second order in the sample spacing. It used to hold the value of the first sample, which
is first order, and the slow figures then moved by 0.4 to 4 % from 300 to 2400 samples, each time
away from the reference. The test ``tests/test_varying.py::test_interval_solve_is_second_order``
ramps the source resistance of a reduced model from 300 Ohm to 3 kOhm over the source edge and
compares the solve at 120 and 240 intervals with ``solve_ivp`` (Radau, relative tolerance 1e-10).
The error fell from 2.467e-4 V to 6.157e-5 V, by 4.006. The fault ``first_order_interval`` puts the
first-order hold back in a copy, where the error fell by 2.04 and the test failed.

**The switch to the tail.** Where a driver leaves its two-piece waveform for its tail, its source and
its resistance jump. Inside an interval that jump kept the solve first order, since its place in the
interval moved with the sampling. The alignment and aggressor axes therefore start up to one
interval earlier, so that a sample falls on each driver's switch time (``_axis``), and that sample
is solved on both sides, as the end of the early part with the two-piece source and as the start of
the tail (``_with_tails``).

**Convergence series.** The estimator of commit d1a167f with ``SAMPLES`` set by a script outside the
repository, on the build of the ``zelign run`` of commit 76ee017, whose device fits, Liberty and
references are those of every later run. Worst delays in ps.

.. list-table::
   :header-rows: 1

   * - structure
     - node
     - 150
     - 300
     - 600
     - 1200
     - 2400
     - reference
   * - inv_2-A-rise_inv_2_fast_met3_1600um_150ps_200ps
     - near
     - 154.18
     - 274.82
     - 323.60
     - 325.72
     - 326.21
     - 335.8
   * - inv_2-A-rise_inv_2_fast_met3_1500um_200ps_150ps
     - far
     - 130.16
     - 307.28
     - 317.52
     - 320.80
     - 321.44
     - 338.3
   * - inv_2-A-rise_inv_2_slow_met3_1600um_250ps_100ps
     - far
     - 2562.84
     - 2588.72
     - 2594.76
     - 2593.94
     - 2593.85
     - 2735.0
   * - inv_2-A-rise_inv_2_slow_met2_2000um_100ps_100ps
     - far
     - 3448.48
     - 3455.78
     - 3461.84
     - 3462.97
     - 3463.45
     - 3652.3
   * - inv_2-A-fall_inv_2_fast_met1_400um_300ps_100ps
     - near
     - 30.33
     - 31.59
     - 31.89
     - 31.98
     - 32.00
     - 22.1
   * - inv_2-A-fall_inv_2_fast_met2_1200um_200ps_200ps
     - near
     - 58.36
     - 58.63
     - 58.72
     - 58.74
     - 58.74
     - 51.0

From 600 samples on, the slow structures and the fast met1 and met2 ones change by less than 0.1 %
or 0.1 ps with each doubling, and the changes shrink with each doubling. The rising met3 fast structures settle
later. From 600 to 1200 samples they change by 2.1 and 3.3 ps, and from 1200 to 2400 by 0.5 and
0.6 ps. The same script ran every CI structure at a base axis and at that axis refined. The largest
refinement figure over its bound was 30.2 at 300 samples and 2.03 at 600 samples, both on rising
met3 fast structures, and 0.40 at 1200 samples, so the base axis has 1200 samples. The last two rows
stay 8 to 10 ps off the reference at every count. That is the flat start of the two-piece waveform
(section Causes of the misses of the first landing), not the axis.

**Refinement figure.** Each estimate runs on its base axis and on that axis with every interval
halved, every other setting equal (``methods.estimate`` with ``refine`` 1 and 2). The refined run's
delays are the ones judged and written. The change of the worst delay at each node is held to
0.5 % of the refined delay or 0.5 ps, whichever is larger, and the node whose change is largest
against its bound gives the structure's refinement figure (``methods.refinement``). The result keeps
the base run under ``base`` and the figure under ``refinement``, and its time is that of both runs.
A structure whose figure exceeds its bound, or whose base or refined run gives no figure while the
other does, is a listed miss. Its row carries the delay errors at both nodes and the refinement
figure or the failed run's reason, and ``zelign pending`` refuses it only when every one of them
meets its bound. The estimate cache key holds the axis settings (``methods.axis``), so the two runs
are two entries.

In the ``zelign run`` of commit 4237499 the largest refinement figure of our method was 0.64 ps
(0.20 %) at the far end of ``inv_2-A-rise_inv_2_fast_met3_1500um_200ps_150ps``, and the bench
``xtalk_inv_2`` of the ``signoff run`` on the same build printed ``refinement_pct = 0.1987`` over its
15 judged structures.

**Listed misses before and after.** Fast-case errors at the near and far end. Before is the list of
commit 865c7c0 on the first-order axis of 1800 alignment samples, after is the ``zelign run`` of
commit 4237499.

.. list-table::
   :header-rows: 1

   * - structure
     - before
     - after
   * - inv_2-A-fall_inv_2_fast_met2_1200um_200ps_200ps
     - 18.7 %, 5.7 %
     - 15.2 %, 10.1 %
   * - inv_2-A-fall_inv_2_fast_met1_400um_300ps_100ps
     - 84.4 %, 23.7 %
     - 45.1 %, 6.8 %
   * - inv_2-A-rise_inv_2_fast_met3_1500um_200ps_150ps
     - 19.5 %, 26.8 %
     - 3.2 %, 5.0 %, within its bound
   * - inv_2-A-rise_inv_2_fast_met3_1600um_150ps_200ps
     - 44.7 %, 31.3 %
     - 2.9 %, 4.8 %, within its bound
   * - inv_2-A-fall_inv_2_fast_met1_1000um_100ps_150ps
     - 18.6 %, 5.3 %
     - 14.0 %, 9.5 %
   * - inv_2-A-rise_inv_2_fast_met1_1800um_300ps_100ps
     - 6.7 %, 9.6 %, within its bound
     - 4.3 %, 11.8 %
   * - inv_2-A-fall_inv_2_fast_met3_2000um_250ps_200ps
     - 1.2 %, 5.9 %, within its bound
     - 6.5 %, 12.8 %

The two rising met3 fast structures were misses of the axis and leave the list. The far ends of the
1800 um met1 and the 2000 um met3 fast structures now miss with ratios of 1.18 and 1.28, so they
are listed. Their first-order figures were carrying an axis error towards the reference, which is
the case of design review R23. The fast class keeps 3 judged structures, its minimum.

**Estimate times and counts.** In the ``zelign run`` of commit 4237499, in eight processes, our
method took 0.12 to 0.29 s a structure on the base axis and 0.14 to 0.60 s on the refined one. The
``paper`` method took 0.10 to 1.20 s and 0.13 to 2.21 s. The estimate stage took 6.2 s. A CI run
makes 80 estimates in ``zelign run`` (20 structures, two methods, two runs), none in the bench,
which reads the cache, and 30 in each of the four fault copies of ``xtalk_inv_2`` (15 judged
structures, two runs), 200 in all. The fault ``first_order_interval`` runs only the order test.

Speed
-----

The method exists to avoid simulating the nonlinear drivers, so an estimate has to cost far less
than the reference session of the same structure. ``zelign profile STRUCTURE`` runs one estimate
under Python's profiler on the build of a ``zelign run`` and prints the time of each part, of one
alignment of the search and of one pass of step 6. The benches ``xtalk_CELL`` print
``speed_ratio``, the median over the judged structures of the reference session's time over the
time of both runs of the estimate, all measured in the same ``zelign run``, and ``iterations_p95``,
the 95th percentile of the step 6 passes of every alignment that the refined run's search
evaluated. The summary of ``zelign run``
prints both for all structures, the slow ones and the fast ones. No test compares a time.

Estimates are cached like references, under a key of the package's Python and C source, the
method's axis settings and every input of the estimate (the structure, the SPEF and Liberty content,
the parsed devices of both cells, the device fits, vdd, the thresholds and the cells' senses). The benches therefore read the
estimates of ``zelign run``, and a fault copy of the repository, whose source differs, computes its
own.

**Where the time went.** ``zelign profile inv_2-A-fall_inv_2_slow_met2_400um_100ps_100ps`` at commit
810f94f, on the build of the ``zelign run`` of commit a7ba320. The estimate took 3239 ms without the
profiler. Parts hold the parts they call, so the shares do not add up.

.. list-table::
   :header-rows: 1

   * - part
     - calls
     - ms
     - share %
   * - whole estimate
     - 1
     - 4437
     - 100
   * - step 3, R_D(T_X) fits
     - 2
     - 67
     - 1.5
   * - noise-free tails
     - 4
     - 2017
     - 45.5
   * - steps 5 and 6, alignment search
     - 2
     - 2316
     - 52.2
   * - reduced models under varying resistances
     - 1074
     - 1523
     - 34.3
   * - device currents of step 6
     - 440
     - 716
     - 16.1
   * - device currents of the tails
     - 14
     - 1947
     - 43.9
   * - one alignment of the search
     - 86
     - 26.9
     -
   * - one pass of step 6
     - 306
     - 7.6
     -

Nearly all of it went into per-sample Python loops, the interval by interval solve of the reduced
models and the device law evaluated one sample at a time for the tails and the secants.

**What we changed.** The method, its time axes and its limits are those of the sections above.

- Both nodes search side by side. The alignments that their searches ask for in one round form one
  batch, whose samples are joined end to end, and whose step 6 passes run together. An alignment
  that has settled leaves the batch.
- A pass of a batch is one call into ``zelign/estimate/varying.c``, loaded through ``ctypes`` and compiled
  by ``make setup``. It solves both reduced models of X interval by interval in closed form, finds
  the crossing, and at the far end solves the driving-point models for the noise there. The damped
  update of the resistances is a second call. The device law stays in numpy, whose vector
  exponential and logarithm are three times as fast here as the C library's.
- A pass stops solving an alignment once its crossing is decided. For the first crossing that is
  four samples after it. For the last crossing it is once the waveform at X is past the noise peak
  of the alignment, 10 % of the swing beyond VDD/2 and moving away from it. After the noise peak
  the victim recovers and the noise decays, so the waveform cannot come back.
- The lead-in of an alignment before any source moves is skipped. Its state is the DC state
  whatever the resistances.
- After the first bracket, an alignment starts from the settled resistances of its nearest settled
  neighbours on each side, weighted by nearness on a log scale. The first bracket starts cold,
  because warm starts there took the two 2000 um rising structures to another settled delay beyond
  their cliff, and their bracket ran out of widenings.
- A secant keeps each sample's noise-free current and its tangent below the noise floor, so a pass
  evaluates the devices only at the noisy outputs. Both drivers' currents go through one evaluation
  where their output stage is the same. The law of each device is sized once, fingers of one device
  are counted twice, and each power of a sample is taken through the vector exponential.
- A widening adds bracket samples at the bracket's spacing and keeps the others, and the halving
  stops once both new samples agree with the best one within the agreement of step 6 (0.1 ps or
  0.1 %). The ``paper`` method keeps the fresh bracket of each widening and the halving down to
  1 ps.
- The tails resume from their first late sample after their first pass, and the far node's start
  from the near node's. The moments of a structure's network and the output stages are kept.

**Where the time goes now.** The same command on the build of the ``zelign run`` of commit 2ec12f1.
The estimate took 56.6 ms without the profiler.

.. list-table::
   :header-rows: 1

   * - part
     - calls
     - ms
     - share %
   * - whole estimate
     - 1
     - 52.4
     - 100
   * - step 3, R_D(T_X) fits
     - 2
     - 1.7
     - 3.3
   * - noise-free tails
     - 2
     - 12.7
     - 24.3
   * - steps 5 and 6, alignment search
     - 1
     - 28.9
     - 55.0
   * - reduced models under varying resistances
     - 9
     - 5.7
     - 10.8
   * - device currents of step 6
     - 18
     - 8.6
     - 16.5
   * - device currents of the tails
     - 11
     - 4.5
     - 8.6
   * - one alignment of the search
     - 46
     - 0.63
     -
   * - one pass of step 6
     - 137
     - 0.21
     -

The reduced-model row counts only the tails now, since the passes solve the models in
``zelign/estimate/varying.c``. Besides the compiled solve and the device law, the search spends its time in
setting up each batch and in the bookkeeping of each pass, numpy calls on small arrays.

**Figures on the first-order axis.** From ``.ci/run`` on a clean clone of commit 21b5bea, whose
estimator is that of commit 2ec12f1, with one run of 300 samples (1800 alignment samples) an
estimate. The bench ``xtalk_inv_2`` printed ``speed_ratio = 226.8`` over its 15 judged structures and
``iterations_p95 = 5``. A second ``.ci/run``, on a clean clone of commit c78323b with the same
estimator, printed 188.1 and 5, so the ratio moves by a fifth from run to run with the machine's
load. The summary of the first run's ``zelign run`` gave the following.

.. list-table::
   :header-rows: 1

   * - structures
     - speed_ratio
     - iterations_p95
   * - all 20
     - 201.0
     - 5
   * - slow
     - 173.6
     - 5
   * - fast
     - 236.4
     - 5

The estimator took 32 to 66 ms a structure in that run, against reference sessions of 4.1 to
16.3 s, so the ratio runs from 71 on the 400 um slow structure to 379 on the 1800 um fast one. Before,
an estimate took 4.5 to 7.5 s. The ratio is short of the 300 that we set for it, and the row
``plan:estimator:speed`` stands on ``signoff/pending``.

**Same answers.** Between the ``zelign run`` of commit a7ba320 and that of commit 2ec12f1, on the
same device fits and Liberty, no CI estimate moved by more than 0.39 % or 0.16 ps. The largest moves
are the near and far end of ``inv_2-A-fall_inv_2_fast_met1_400um_300ps_100ps``, 40.83 to 40.67 ps
and 33.80 to 33.89 ps, a listed miss. Neither class's worst error rose. The rows of the listed
misses carry their new figures.

**Tried and not kept.** Each on the CI sample with a script outside the repository that runs the
estimator, as it stood at the time of the trial, on the build of the ``zelign run`` of commit
a7ba320, in eight processes.

- A bracket of 5 samples. Its samples are every other one of the 9, so the estimates agreed within
  0.006 % with 20 % fewer passes, but 4 and 7 samples moved the listed met3 fast structures by up to
  15 %, so the agreement came from the subset and not from the curves.
- Four samples a halving round. It took 12 % more passes and moved a listed met3 fast structure by
  18 %.
- One aggressor time axis for both nodes, so that one tail serves both. It moved the near end of the
  1600 um met3 fast structure by 28 %.
- The far node's tails taken from the near node's without passes of their own. It moved the far end
  of the 1500 um met3 fast structure by 6.7 %.
- A stop margin of 2 % of the swing in place of 10 %. The two 2000 um rising structures did not
  settle.
- A weight of the update that grows while the delay keeps its direction. No fewer passes, and at a
  growth of 2 the 2000 um rising structures did not settle.
- The device law in C. Three times slower per evaluation than numpy's vector law.
- Settling an alignment once the remainder of a geometric run of delay changes falls within the
  agreement. It saved 6 % of the passes and moved no estimate by more than 0.4 %, too little for
  another rule.

**On the converged axis.** The axis of 1200 samples costs four times the samples of the old one, and
every estimate runs twice. ``zelign profile inv_2-A-fall_inv_2_slow_met2_400um_100ps_100ps`` on the
build of the ``zelign run`` of commit 4237499, at commit b822a3b, took 211.4 ms on the base axis and
381.2 ms with ``--refine 2``, without the profiler.

.. list-table::
   :header-rows: 1

   * - part
     - base ms
     - base share %
     - refined ms
     - refined share %
   * - whole estimate
     - 250.6
     - 100
     - 453.2
     - 100
   * - noise-free tails
     - 45.0
     - 17.9
     - 72.1
     - 15.9
   * - steps 5 and 6, alignment search
     - 173.4
     - 69.2
     - 340.2
     - 75.1
   * - reduced models under varying resistances
     - 30.2
     - 12.0
     - 54.0
     - 11.9
   * - device currents of step 6
     - 43.9
     - 17.5
     - 106.0
     - 23.4
   * - device currents of the tails
     - 12.1
     - 4.8
     - 17.1
     - 3.8
   * - one alignment of the search (46)
     - 3.77
     -
     - 7.40
     -
   * - one pass of step 6 (138)
     - 1.26
     -
     - 2.47
     -

The summary of the ``zelign run`` of commit 4237499 gave the following, and the bench
``xtalk_inv_2`` of the ``signoff run`` on that build printed ``speed_ratio = 31.0737`` and
``iterations_p95 = 6`` over its 15 judged structures.

.. list-table::
   :header-rows: 1

   * - structures
     - speed_ratio
     - iterations_p95
   * - all 20
     - 30.95
     - 6
   * - slow
     - 27.71
     - 6
   * - fast
     - 44.30
     - 5

So the estimate that we can trust to its axis is about 30 times faster than the reference session,
a tenth of the 300 that we set for it. The row ``plan:estimator:speed`` stands on
``signoff/pending``. The time goes where it went on the old axis, in the passes of the search and
the secants of step 6, now over four times the samples. An axis that places its samples where the
sources, the noise and the resistances move, and few on the flat tails, is the next step, and it is
not built.

**Stacks and sources in the kernel.** The stage law with the Newton steps of a stack's inner nodes
(``stage_currents``) and the response of a reduced model to a PWL source (``pwl_modes``) now run in
the compiled kernel beside the interval solve, and numpy only prepares their arrays. The Newton
steps keep the rules of the numpy solve, which the tests hold them to (note "Driver classes",
section Design). ``pwl_modes`` solves each mode exactly from each source point or
sample time to the next, where the closed form that it replaces summed a ramp response over every
breakpoint at every time.

``zelign compare`` of the ``zelign run`` of commit f7a1b44 against the ``zelign run`` of commit
dbc8e39, both on the references of the latter, gives the following. No run changed its status.

.. list-table::
   :header-rows: 1

   * - method
     - run
     - delays compared
     - largest difference
     - structure
   * - ``zelign``
     - base
     - 396
     - 0.0144 ps
     - ``a21oi_2-A2-A11-B10-rise_inv_2_slow_met2_2000um_250ps_150ps``, worst near
   * - ``zelign``
     - refined
     - 396
     - 0.0054 ps
     - the same, worst far
   * - ``paper``
     - base
     - 40
     - 0.0063 ps
     - ``nand3_2-C-A1-B1-rise_inv_2_fast_met1_1600um_300ps_100ps``, worst far
   * - ``paper``
     - refined
     - 40
     - 0.0063 ps
     - the same

``zelign profile STRUCTURE --refine 2`` on one core, at commit dbc8e39 on the build of its own
``zelign run`` and at commit f7a1b44 on the build of the run named above, one after the other. The
machine is shared, and the same profile repeated varied by up to a third.

.. list-table::
   :header-rows: 1

   * - part, ms
     - ``a21oi_2``, dbc8e39
     - ``a21oi_2``, f7a1b44
     - ``mux2i_1``, dbc8e39
     - ``mux2i_1``, f7a1b44
   * - wall time without the profiler
     - 3125.1
     - 957.1
     - 4418.3
     - 1076.3
   * - whole estimate
     - 3615.1
     - 1007.0
     - 5459.2
     - 1192.7
   * - step 3, holding resistances
     - 30.3
     - 1.3
     - 40.4
     - 0.9
   * - step 3, R_D(T_X) fits
     - 39.1
     - 3.3
     - 51.8
     - 3.2
   * - noise-free tails
     - 461.4
     - 142.8
     - 610.6
     - 107.2
   * - steps 5 and 6, alignment search
     - 3066.3
     - 837.4
     - 4734.6
     - 1061.2
   * - device currents of step 6
     - 2962.0
     - 711.0
     - 4561.3
     - 900.2
   * - device currents of the tails
     - 435.9
     - 107.2
     - 580.7
     - 81.2
   * - one pass of step 6
     - 18.47
     - 5.04
     - 21.72
     - 4.87

The structures are ``a21oi_2-A1-A21-B10-rise_inv_2_slow_met2_1000um_200ps_300ps`` and
``mux2i_1-S-A00-A11-fall_inv_2_slow_met3_1200um_300ps_300ps``. The device currents still take three
quarters of the estimate. A call solves each sample from midway between the output and the rail,
in 8.3 Newton steps a sample over both networks of the ``a21oi_2`` structure, counted in the trial
below.

We tried starting each sample from the volts at which the sample before it settled, in a run
outside the repository on the build above. The steps fell by a factor of 4.4 on the ``a21oi_2``
structure, and in a ``zelign run`` of the CI sample on eight cores the median speed ratios of the
stacked classes were 43.6 to 75.2, against 22.1 to 33.3 in a run on the same build with the start
midway. But the base runs moved by up to 0.086 ps, and the base run of
``mux2i_1-A1-A00-S1-fall_inv_2_slow_met3_2000um_100ps_100ps`` found its extreme at a bracket end
(248.4 ps), where the numpy solve had found it inside the bracket at the same alignment. The numpy
solve stops each node within about 0.1 uV of its root, and that start moved the stop. We kept the
start midway, so that the kernel gives the answers of the numpy solve.

The CI run of commit f7a1b44 on a clean clone on two cores (``taskset -c 0,1``) gave the following
medians, the ratio over the judged structures of each class as the summary prints it and the times
over all structures of the class. The estimate stage, both methods and both runs of each, took
106.9 s there, against 525.9 s in the two-core CI run of commit d99d053.

.. list-table::
   :header-rows: 1

   * - victim
     - reference session
     - both estimate runs
     - speed ratio
     - speed ratio, d99d053
   * - ``inv_2``
     - 9.9 s
     - 0.33 s
     - 31.3
     - 28.9
   * - ``buf_8``
     - 14.6 s
     - 0.45 s
     - 34.2
     - 41.2
   * - ``nand3_2``
     - 17.9 s
     - 1.02 s
     - 20.0
     - 3.3
   * - ``a21oi_2``
     - 25.8 s
     - 1.32 s
     - 15.9
     - 2.9
   * - ``mux2i_1``
     - 29.1 s
     - 1.15 s
     - 22.7
     - 8.1
   * - ``xor2_1``
     - 20.8 s
     - 0.95 s
     - 22.7
     - 7.3

Every class stays short of the 100 of the architecture (section Estimator, Speed), and the row
``plan:estimator:speed`` holds the figures. The reference sessions of that run were shorter than
those of d99d053, which ran on a busier machine, so the ratios of ``inv_2`` and ``buf_8``, whose
estimates hardly changed, moved with them.

Known weaknesses
----------------

- The fast case of the ``nand3_2``, ``a21oi_2``, ``mux2i_1`` and ``xor2_1`` victims misses its bound
  on every CI structure, and that of ``buf_8`` on four of six, in the ``zelign run`` of commit
  d99d053. The note "Driver classes" gives the figures and what we tried.

- The fast case where the noise arrives while the victim input is still below its switching point,
  for the cause above. Three of the five listed structures are of this kind.
- The far ends of the rising 1800 um met1 and the falling 2000 um met3 fast structures miss by ratios
  of 1.18 and 1.28 on the converged axis. We have not looked for the cause.
- The worst judged fast figure is a ratio of 0.94 at the far end of the rising 800 um met2 structure.
- The estimate is 15.9 to 22.7 times faster than the reference session for the stacked classes, and 31.3
  and 34.2 times for ``inv_2`` and ``buf_8``, in the two-core CI run of commit f7a1b44, short of the
  100 of the architecture.
- In the run of commit ee1f1c4 the quiet delays of the slow structures come out 1 to 6 % fast, and those of the
  falling fast structures up to 6 % slow, since the fast case holds the aggressor at the other rail.
  Those of the rising fast structures come out up to 7 % fast.
  The error grows with the line, where a first half with one effective capacitance fits the
  shielded driving point least well.
