Superposition basis
===================

Design
------

The estimator adds the victim's noise-free waveform at a node X and the noise that the aggressor
puts there, and it takes the worst alignment from Theorem 1 and its corollary of "An Efficient
Algorithm for Calculating the Worst-case Delay due to Crosstalk" (Section 3.2). Section 3.1 of the
same paper argues that this is sound once the victim driver is a resistance taken from its
transition region. We check both in ngspice.

* Theorem 1, the corollary and the inverse form run on linear networks, where superposition holds
  exactly, so any error is in our reading of the theorem, our measurement or our sweep. The code is
  in ``zelign/superposition.py`` with the decks ``decks/superposition_probe.sp`` and
  ``decks/superposition_sweep.sp``.
* The region experiment of Section 3.1 replaces the ``inv_2`` victim driver by a constant
  resistance and compares the worst delay by superposition with the transistor-level reference.
  The code is in ``zelign/regions.py`` with the deck ``decks/regions.sp``.

``zelign run`` runs both as its stages ``superposition`` and ``regions``, after the reference, and
``zelign superposition`` runs them alone. The bench ``superposition`` of ``signoff/zelign.toml``
reads the three checks through the same cache and prints the figures of the rows ``theorem1``,
``corollary`` and ``inverse_form``. It says ``no_corners``, since no device model enters these
networks.

Linear networks
---------------

All lines are ten-segment met2 pairs from the kit's nominal line data, built by the same line
builder as the structures. The victim rises in every case. Falling aggressors push it down and give
the slow case (last 50 % crossing, greatest delay), rising ones push it up and give the fast case
(first crossing, least delay).

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - check
     - network
     - cases
   * - ``theorem1``
     - Victim line held to ground by 2.1 kOhm at its near end, aggressor driven by a ramp source
       behind 700 Ohm. A behavioural source adds the noise at X to an ideal saturated victim ramp.
     - 400 and 2000 um, victim and aggressor ramps of 100 and 300 ps, both noise signs, near and
       far end: 16 cases, 32 nodes.
   * - ``corollary``
     - The victim line between two aggressor lines, each coupled to it alone. Aggressor a has a
       100 ps ramp behind 700 Ohm, aggressor b a 300 ps ramp behind 2.1 kOhm, so their noise
       differs in height and shape. Their starts are offset so that their noise peaks at X coincide.
     - 400 and 2000 um, victim ramps of 100 and 300 ps, both signs, one node a case: 16 cases.
   * - ``inverse_form``
     - Both lines driven by ramp sources behind resistors, 2.1 kOhm on the victim and 700 Ohm on
       the aggressor, with no behavioural source. The victim at X is an RC response, not a ramp.
     - 400, 1200 and 2000 um, ramps of 100 and 300 ps either way round, both signs, near and far
       end: 12 cases, 24 nodes.

The resistances are of the order of the ``inv_2`` holding resistances of our runs, 691 Ohm and
2130 Ohm. The victim ground capacitance in the corollary's network is that of a wire beside one
neighbour. Superposition does not depend on it.

Measurement and sweep
---------------------

Each case runs as one probe session and then sweep sessions, all through the reference cache
under a key of the deck and the source of ``zelign/superposition.py``.

* The probe runs each source alone and writes the waveforms to its run folder. H_MAX is the signed
  extreme of the noise at X, refined by the parabola through the largest sample and its
  neighbours. A noise record that does not start and end within 1 % of its height of zero fails.
  S_V and the start of the ramp come from its 10 % and 90 % points, and a ramp whose 50 % point is
  off the straight line by more than 1 % of its 10 to 90 % time fails.
* The prediction of ``theorem1`` and ``corollary`` is (VDD/2 - H_MAX)/S_V from the start of the
  ramp, with H_MAX signed and, for the corollary, the sum of both measured heights. That of
  ``inverse_form`` is the time at which the noise-free victim waveform crosses VDD/2 - H_MAX,
  counted from the 50 % point of the victim source.
* The sweep moves the aggressors together. The first round spans every alignment at which the
  noise, down to 10 % of its height, overlaps the victim's edge, and each of the two later rounds
  spans two steps of the round before around its extreme, 21 alignments a round. An extreme at the
  edge of the first round fails the case as undecided.
* A node is judged when VDD/2 - H_MAX lies on the victim's swing. For the theorem and the
  corollary that is between 0 and VDD, the hypothesis of Theorem 1. For the inverse form it is
  below 99 % of VDD, where the sweep window ends. Other nodes are reported as outside and never
  count as a pass.
* The error is the prediction less the swept extreme, over its bound of 1 % or 1 ps, whichever is
  larger. A check with a case that could not run prints no ratio, so its row fails.

``tests/test_superposition.py`` covers the measurements on waveforms with known answers in both
signs, missing and garbled waveform files, the bound just past 1 % and just past 1 ps, the largest
ratio taken in both orders, a damaged sweep log, and one lumped case worked by hand. The sweep picks
its extreme with the reference's own pick, which ``tests/test_reference.py`` holds. In the lumped
case the victim node obeys C dv/dt = Cc k - v/R_V during the aggressor ramp, so H_MAX =
-R_V Cc k (1 - exp(-t_A/tau)) = -716.0 mV and the worst delay is 269.34 ps. ngspice and our
measurement agree with both within 0.5 %.

Results
-------

From ``zelign run configs/ci.toml -j 8`` at commit 8a727c6, stage ``superposition``. The sign-off
run of the same build printed the same three ratios.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 12 16 18 18

   * - check
     - cases
     - judged
     - outside
     - largest ratio
     - largest error ps
     - transients
   * - ``theorem1``
     - 16
     - 32
     - 0
     - 0.0034
     - 0.003
     - 1680
   * - ``corollary``
     - 16
     - 12
     - 4
     - 0.0022
     - 0.002
     - 756
   * - ``inverse_form``
     - 12
     - 24
     - 0
     - 0.0061
     - 0.044
     - 1260

Noise heights ran from 420 to 954 mV. The four nodes outside are the far ends of the 2000 um
corollary cases, where the two aggressors together give 954 mV, so VDD/2 - H_MAX is 1.854 V in the
slow case and -0.054 V in the fast case, both beyond the ramp. Delays ran from 2.8 to 291.5 ps
for the theorem and the corollary, and from -42.6 to 2572.7 ps for the inverse form. The negative
one is a fast case whose noise pushes the far end through VDD/2 before the victim source reaches
its own 50 % point.

Region experiment
-----------------

For each slow ``inv_2`` structure of the CI sample, circuit 1 is the transistor-level victim with
the aggressor driver replaced by its holding resistance R_A, and circuit 2 is the transistor-level
aggressor with the victim driver replaced by a resistance R_V to the victim's final rail. The
receivers stay as in the reference. R_V is read from our R_D, the conductance sum of the output
stage at one bias of its input and output, as in Figure 4.

* Region A is the holding resistance before the edge and region C after it.
* Regions B20, B50 and B80 take the bias of circuit 1 at the moments its driving point passes 20 %,
  50 % and 80 % of its swing.

In the run of the table below, circuit 1's quiet delays agree with the reference's within 1 % on
every structure, -0.97 to 0.27 %. The noise of region C, whose resistance is the victim driver's
holding resistance at the rail where the reference holds it, is 3.1 to 17.1 % below the
reference's glitch, which the real driver lets grow.
``tests/test_regions.py::test_region_runs_agree_with_the_reference_session`` holds both on the
400 um falling structure.

The worst delay is the greatest last VDD/2 crossing of the sum of both waveforms over every shift
of the noise on a 0.5 ps grid, from the victim input's 50 % point, against the reference's worst
delay at the same node. A region whose noise takes the settled victim to VDD/2 has no figure,
since its last crossing has no bound.

Errors in % against the reference, from ``zelign run configs/ci.toml -j 8`` at commit 8a727c6,
stage ``regions``. "none" marks a region without a figure.

.. list-table::
   :header-rows: 1
   :widths: 40 6 6 6 6 6 6 6 6 6 6

   * - structure
     - A near
     - A far
     - B20 near
     - B20 far
     - B50 near
     - B50 far
     - B80 near
     - B80 far
     - C near
     - C far
   * - inv_2-A-fall_inv_2_slow_met2_400um_100ps_100ps
     - -1.1
     - 4.0
     - 82.2
     - 85.9
     - 38.2
     - 43.2
     - -6.9
     - -1.5
     - -16.7
     - -10.6
   * - inv_2-A-fall_inv_2_slow_met2_1200um_200ps_200ps
     - -6.2
     - 15.0
     - 156.7
     - 188.0
     - 46.2
     - 74.5
     - -13.2
     - 7.5
     - -24.4
     - -4.0
   * - inv_2-A-rise_inv_2_slow_met2_2000um_100ps_100ps
     - -60.4
     - -40.3
     - none
     - none
     - 73.0
     - none
     - -28.3
     - -1.8
     - -42.5
     - -19.9
   * - inv_2-A-rise_inv_2_slow_met2_2000um_300ps_300ps
     - -59.1
     - -39.8
     - none
     - none
     - 71.1
     - none
     - -27.8
     - -1.9
     - -41.6
     - -19.7
   * - inv_2-A-rise_inv_2_slow_met1_500um_120ps_260ps
     - -50.4
     - -45.3
     - none
     - none
     - 85.7
     - none
     - -17.7
     - -11.9
     - -31.6
     - -26.4
   * - inv_2-A-rise_inv_2_slow_met1_650um_150ps_300ps
     - -51.7
     - -45.2
     - none
     - none
     - 93.2
     - none
     - -18.7
     - -10.8
     - -32.9
     - -26.0
   * - inv_2-A-fall_inv_2_slow_met1_800um_150ps_200ps
     - -3.5
     - 8.4
     - 106.0
     - 118.9
     - 42.2
     - 55.0
     - -10.0
     - 2.1
     - -20.7
     - -7.8
   * - inv_2-A-rise_inv_2_slow_met3_1600um_250ps_100ps
     - -55.7
     - -53.6
     - none
     - none
     - none
     - none
     - -16.0
     - -12.7
     - -34.0
     - -31.6
   * - inv_2-A-fall_inv_2_slow_met3_2000um_100ps_300ps
     - 10.4
     - 14.7
     - 142.9
     - 146.7
     - 65.8
     - 69.1
     - 2.0
     - 6.8
     - -11.6
     - -6.0
   * - inv_2-A-rise_inv_2_slow_met2_800um_200ps_150ps
     - -53.3
     - -45.6
     - none
     - none
     - 240.2
     - none
     - -18.9
     - -8.3
     - -33.9
     - -25.2
   * - inv_2-A-fall_inv_2_slow_met1_1400um_300ps_250ps
     - -9.1
     - 14.0
     - 160.1
     - 195.5
     - 37.8
     - 69.8
     - -15.5
     - 7.1
     - -25.8
     - -3.9
   * - inv_2-A-rise_inv_2_slow_met1_400um_100ps_200ps
     - -49.0
     - -44.8
     - none
     - none
     - 75.6
     - 114.4
     - -16.7
     - -12.1
     - -30.3
     - -26.1

R_V was 2130, 13790 to 17850, 6969, 1544 and 691 Ohm for regions A, B20, B50, B80 and C of the
falling structures, and 691, 22902, 11571, 3455 and 2130 Ohm for the rising ones. R_A was
691 Ohm on the falling structures and 2130 Ohm on the rising ones. B50 and B80 repeat across structures of one edge because the input ramp has
ended before the driving point passes 50 %, so their bias is the final input rail and 50 % or 80 %
of the swing on every structure.

We find the trend of Figure 5 but not its size.

* Regions A and C miss by up to 60 % and 43 %. The paper reports up to 63 % for them.
* B80 is the closest of the five, from -28.3 % to 7.5 %, with a median size of 16.4 % at the near
  end and 7.3 % at the far end. No single point of region B reaches the paper's 3 % on these
  structures.
* At B20 and B50 the device that pulls the output is in saturation, so R_D is its small-signal
  output resistance, 7 to 23 kOhm. That over-estimates the worst delay by 38 to 240 % or lets the
  noise alone take the settled victim to VDD/2.

This agrees with the paper's own conclusion that the resistance must be the one at the time the
noise arrives, which is what step 3 and step 6 of the estimator do, and it shows that a fixed
region B point is no substitute.

What was not run
----------------

* Falling victims. In a linear network the falling case is the rising one with every source
  negated, so the three checks hold the victim rising.
* The region experiment on fast structures and on other drivers. It refuses a fast structure and
  a victim other than ``inv_2``.
