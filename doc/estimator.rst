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
writes ``build/tt/estimate/STRUCTURE.json`` and the table ``build/tt/summary.txt``.

1. Step 1 reduces the SPEF network to the one-stage circuit of Equations 2 and 3 from exact
   admittance moments (``zelign/reduction.py``).
2. Step 2 finds the two-piece driving-point waveform of each driver from our Liberty tables, with a
   pi load from three driving-point moments and two effective capacitances (``zelign/ceff.py``).
3. Step 3 evaluates the output resistance of each driver at its instantaneous bias along its
   noise-free waveform, and fits the quadratic R_D(T_X) over region B (``zelign/driver.py``).
4. Step 4 builds the node-specific victim and aggressor models (``doc/reduced_models.rst``).
5. Step 5 searches the delay-change curve with the widened bracket and the bisection on the sign of
   the slope (``zelign/alignment.py``).
6. Step 6 takes R_D along the noisy driving point again until two delays agree within 0.1 ps or
   0.1 %, ten passes at most.

Departures from the architecture
--------------------------------

Each of these came from trial runs of the estimator against the CI references while this change was made. The trial variants were not kept in the repository. Each departure is entered in ``doc/design_review.rst``.

- The effective-capacitance load of a driver is its line with the other line held to ground by the
  other driver's holding resistance, not the line with its coupling grounded. With the coupling
  grounded (switch factor 1) the quiet delays of the 400 um and 1200 um CI structures came out 11 to
  17 % slow, since the held line moves with the victim through its driver.
- Both drivers are sources behind their time-varying resistances, on both reduced models at once.
  The source of each driver is its noise-free driving-point waveform plus its resistance times the
  current that the line draws along that waveform, so the quiet victim keeps the waveform of step 2.
  One resistance per alignment (R_D at T_X) gave errors of 30 to 160 % on the same structures,
  because the victim driver is at a few kOhm before its transition and above 10 kOhm during it, and
  a single value either drains the noise too early or holds it too long.
- Step 6 runs at each alignment of the search, not once after it. Repeating the search with R_D
  taken from the previous worst alignment drifted from one alignment to the next and cycled on the
  2000 um structures. The resistance of step 6 is the secant of the driver's current between the
  noise-free and the noisy output, which is the output resistance of Section 4.3 for small noise, and
  each pass moves halfway to it on a log scale.

Measured errors
---------------

From ``zelign run configs/ci.toml`` at the change that added this note, summary stage, against the
reference sweep of each structure. Delays are from the victim input's 50 % crossing.

.. list-table::
   :header-rows: 1

   * - structure
     - node
     - reference ps
     - estimate ps
     - error %
   * - inv_2-A-fall_inv_2_slow_met2_400um_100ps_100ps
     - near
     - 145.2
     - 153.8
     - 5.95
   * - inv_2-A-fall_inv_2_slow_met2_400um_100ps_100ps
     - far
     - 160.8
     - 168.5
     - 4.79
   * - inv_2-A-fall_inv_2_slow_met2_1200um_200ps_200ps
     - near
     - 325.6
     - 334.1
     - 2.60
   * - inv_2-A-fall_inv_2_slow_met2_1200um_200ps_200ps
     - far
     - 451.0
     - 442.6
     - 1.86
   * - inv_2-A-rise_inv_2_slow_met2_2000um_300ps_300ps
     - near
     - 2499.7
     - 1871.1
     - 25.15
   * - inv_2-A-rise_inv_2_slow_met2_2000um_300ps_300ps
     - far
     - 3706.9
     - 3257.4
     - 12.13

Two structures get no figure, because step 6 did not settle within ten passes at one alignment of
the search: ``inv_2-A-rise_inv_2_slow_met2_2000um_100ps_100ps`` and
``inv_2-A-fall_inv_2_fast_met2_1200um_200ps_200ps``.

Known weakness
--------------

On the 2000 um rising structures the worst delay comes from a late re-crossing. The victim has
passed VDD/2 and climbs its slow tail when the noise pulls it back under, so the delay is the time at
which the tail reaches VDD/2 plus the noise height. The straight second piece of the two-piece
waveform reaches the rail long before the real tail does, and the estimate comes out 12 to 34 %
short. In a trial variant, a tail from the driver's large-signal resistance to its rail brought the near
end to within 9 % on one such structure, but made the 400 um and 1200 um structures 12 to 21 % slow, so it is not
in. The bench ``xtalk_inv_2`` and its four faults wait for this, and ``signoff/pending`` says so.
