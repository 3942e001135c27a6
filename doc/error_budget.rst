Error budget
============

Where the quiet-victim glitch approaches VDD/2 the estimate leaves the reference by more than its
bound. The error budget finds which part of the estimator carries that error. It runs a chain of
ngspice decks with the reference's alignment sweep, each link differing from the one before in
exactly one part (architecture, Estimator, Fast case, and design review R27). The change of delay
from one link to the next is the share of the part that the step changes.

Design
------

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - link
     - drivers
     - driving-point waveforms
     - network
   * - reference
     - transistors
     -
     - ten-segment lines, receivers as transistors
   * - link 1
     - the estimator's sources, a waveform behind a time-varying resistance
     - the noise-free ones of the reference circuit
     - ten-segment lines, receivers as their Liberty pin capacitance
   * - link 2
     - the estimator's sources
     - the estimator's own ones with their tails, two-piece before C11 and shaped after it
     - ten-segment lines, receivers as their Liberty pin capacitance
   * - link 3
     - the estimator's sources
     - the estimator's own ones with their tails, two-piece before C11 and shaped after it
     - the reduced circuits of step 4, summed by Equation 6
   * - estimate
     - the estimator
     -
     -

We name the four steps of the chain by the part that each changes: drivers, waveforms, network, and
search and update.

- **Sources.** Each driver of a link is a voltage E(t) behind a resistance R(t), as in the
  estimator. E(t) = W(t) + R(t) I(t), where W is the noise-free driving-point waveform and I the
  current that W drives into the link's own network with the other line held by its driver's
  holding resistance. On its own network a quiet source therefore gives W at its driving point.
  The estimator forms its sources the same way on its port models.
- **Resistance.** R(t) is the R_D(T_X) of step 3 along the estimator's noise-free waveform, for the
  victim and for the aggressor, before any update of step 6. So links 1 to 3 are linear, link 3 is
  exact superposition, and the step from link 3 to the estimate holds the search of step 5 and the
  update of step 6.
- **Receivers.** Links 1 and 2 take the receivers as the pin capacitance that the estimator adds at
  each far end, so that they stay linear. The drivers step therefore holds the receivers too.
- **Noise-free waveforms of link 1.** ``decks/budget_waves.sp`` holds the reference circuit and runs
  two transients: the victim switching with the aggressor input at its starting rail, and the
  aggressor switching with the victim input at its starting rail, which is the state in which the
  estimator holds the victim line for the aggressor's waveform.
- **Decks.** ``decks/budget_drivers.sp`` writes each source and each resistance as a B-source whose
  pwl reads the time from its input's 50 % point, with a DC source that the sweep moves for the
  aggressor. The resistance nodes hold kOhm. A ``.nodeset`` starts the operating point at the
  drivers' first values, since ngspice's first Newton matrix is singular with a resistance node at
  0 V. Every pwl list stays within 0.2 mV, or 0.1 % of the resistance, of the samples it is made
  from, and ends in a flat segment, since ngspice carries the end segments of a pwl on.
- **Sweep.** ``decks/budget_link.sp`` runs the reference session's sweep over the reference's own
  window: the quiet victim, 30 coarse alignments and 9 bisection steps of two transients at each
  node, 67 transients in all. Each link finds its own extreme in that window. The delays are
  measured as in the reference, from the victim input's 50 % point to the node's 50 % crossing, the
  last one in the slow case and the first in the fast case.
- **Not measured.** A link whose deck fails, whose extreme lies at an edge of the window, or whose
  structure has a reference that is a noise failure or failed, prints "not measured". A node enters
  the shares of its class only where every link of its chain and our estimate are measured, so a
  link that is not measured never gives a zero share.
- **Shares.** For each victim class and case, the share of a step is the sum over the counted
  nodes of the size of that step, the difference of delay between its two links, over the sum of
  the sizes of all four steps. The class line also names the structure whose estimate is furthest
  past its bound, 10 % in the slow case and 10 % or 2 ps in the fast case.

Use
---

After ``zelign run``, ``zelign budget --tuning`` runs the chain on every structure of
``configs/ci.toml`` marked ``tuning``, and ``zelign budget STRUCTURE...`` on the structures named.
The reference and both estimates come from the cache of ``zelign run``, and every deck of the chain
goes through the same cache under a key of its text. The command prints each structure's chain at
both nodes beside the ``paper`` figure, and the class lines, and writes ``results.json``,
``summary.txt`` and ``table.rst`` to ``build/tt/budget/``. A link log that is empty, lacks a value or
holds a count of sweep points other than the sweep's stops the command with an error.

Budget set
----------

The budget runs on a fixed half of each class's fast CI structures, marked ``tuning = true`` before
its first link ran (design review R28). These are the first four fast structures of each stacked
class in ``configs/ci.toml``, the three ``buf_8`` fast structures already marked for C9 and the first
other one, and every ``inv_2`` fast structure on the pending list. The four ``inv_2`` victims under
a ``buf_8`` aggressor that the sample gained with this budget are marked too. ``--tuning`` also takes
the slow and fast structures that were marked for earlier changes, six slow and two fast ``inv_2``
structures and two slow ``buf_8`` ones, which gives the slow case of those two classes a budget. The
stacked classes have no slow structure in it. Each class keeps at least three fast structures that
are not marked, with the complete geometries of design review R25 among them. The second ``xor2_1``
geometry joined the sample after the half was chosen, so ``xor2_1`` has four of its ten fast
structures marked.

Results before C11
------------------

These are the figures that chose change C11 of the design review (section After C11 below). They
are those of ``zelign budget --tuning -j 8`` at commit b9c102c on this machine, on the
build of ``zelign run configs/ci.toml -j 7`` at commit 60c8bc6. The budget run made the estimates
again under its own source digest, and earlier runs of the same decks at commits 60c8bc6 and
ed8bee8 printed the same figures. Every link of the 39 structures was measured. Our estimate gave a
figure on 37 of them and the ``paper`` method on 4.

.. list-table:: Share of each step of the chain, by victim class and case
   :header-rows: 1
   :widths: 10 7 9 7 10 10 10 10 12 25

   * - class
     - case
     - structures
     - nodes
     - drivers
     - waveforms
     - network
     - search and update
     - largest
     - worst estimate over its bound
   * - ``inv_2``
     - slow
     - 8
     - 14
     - 41.2 %
     - 3.5 %
     - 1.6 %
     - 53.7 %
     - search and update
     - ``inv_2-A-rise_buf_8_slow_met2_800um_160ps_240ps``, 7.34
   * - ``inv_2``
     - fast
     - 9
     - 16
     - 31.0 %
     - 25.3 %
     - 15.7 %
     - 28.0 %
     - drivers
     - ``inv_2-A-rise_buf_8_fast_met3_1000um_250ps_150ps``, 5.31
   * - ``buf_8``
     - slow
     - 2
     - 4
     - 9.8 %
     - 47.8 %
     - 35.2 %
     - 7.2 %
     - waveforms
     - ``buf_8-A-fall_inv_2_slow_met1_1600um_150ps_250ps``, 0.41
   * - ``buf_8``
     - fast
     - 4
     - 8
     - 13.4 %
     - 28.7 %
     - 53.5 %
     - 4.4 %
     - network
     - ``buf_8-A-rise_buf_8_fast_met2_1200um_200ps_200ps``, 1.39
   * - ``nand3_2``
     - fast
     - 4
     - 8
     - 16.6 %
     - 24.9 %
     - 48.1 %
     - 10.4 %
     - network
     - ``nand3_2-A-B1-C1-fall_buf_8_fast_met1_2000um_150ps_300ps``, 7.11
   * - ``a21oi_2``
     - fast
     - 4
     - 8
     - 29.7 %
     - 22.9 %
     - 22.0 %
     - 25.4 %
     - drivers
     - ``a21oi_2-A1-A21-B10-fall_inv_2_fast_met3_800um_100ps_150ps``, 8.14
   * - ``mux2i_1``
     - fast
     - 4
     - 8
     - 38.8 %
     - 26.1 %
     - 12.5 %
     - 22.6 %
     - drivers
     - ``mux2i_1-A0-A11-S0-rise_buf_8_fast_met2_1200um_200ps_200ps``, 17.33
   * - ``xor2_1``
     - fast
     - 4
     - 8
     - 38.7 %
     - 20.4 %
     - 11.4 %
     - 29.6 %
     - drivers
     - ``xor2_1-A-B0-rise_buf_8_fast_met2_1200um_200ps_200ps``, 5.85

- **Fast case.** The drivers step holds the largest share in ``inv_2``, ``a21oi_2``, ``mux2i_1`` and
  ``xor2_1``, and the network step in ``buf_8`` and ``nand3_2``. In the fast case no step holds less
  than a tenth of any class but the search and update of ``buf_8``, so no single change closes the
  fast case alone.
- **Drivers.** Link 1 gives the reference's quiet victim within 2.0 ps at the near end and 11.6 ps
  at the far end. Its worst fast delay is earlier than the reference's at both nodes in every rising
  fast structure, by up to 190.9 ps (``xor2_1-A-B0-rise_buf_8_fast_met2_1200um_200ps_200ps``, far
  end), and later at one node or both in 9 of the 11 falling ones, by up to 24.2 ps. A linear source
  with the noise-free resistance lets the held victim follow the noise further than the transistor
  stage does where it holds a high output.
- **Waveforms.** The two-piece waveforms move link 2 earlier than link 1 at both nodes in 13 of the
  16 stacked fast structures, by up to 108.2 ps, and by 15.7 ps on
  ``nand3_2-B-A1-C1-fall_inv_2_fast_met3_800um_100ps_150ps`` (58.7 ps to 43.0 ps near), which
  repeats the trial with the ngspice victim waveform in the note "Driver classes".
- **Network.** The reduced circuits move the far end of the long lines most. On
  ``nand3_2-A-B1-C1-fall_buf_8_fast_met1_2000um_150ps_300ps`` link 2 gives 94.9 ps and link 3
  14.2 ps at the far end, and the quiet far-end delay of link 3 is 95.5 ps shorter than that of link
  2 there.
- **Slow case.** In ``inv_2`` the drivers and the search and update steps are large and of opposite
  sign. On the five rising structures link 1 is 14.9 to 29.8 % short of the reference, and the update
  of step 6 brings the estimate back to within 2.5 to 5.2 % below it, or past it on
  ``inv_2-A-rise_buf_8_slow_met2_800um_160ps_240ps`` (2200.0 ps, link 3 1637.7 ps, ours 3814.8 ps
  at the far end). In ``buf_8`` the waveforms step is largest. The stacked classes have no slow
  structure in the budget set, so their slow shares are not measured.

.. list-table:: Worst delay of every structure at both nodes in ps, ``zelign budget --tuning -j 8`` at commit b9c102c
   :header-rows: 1

   * - structure
     - node
     - reference
     - link 1
     - link 2
     - link 3
     - ours
     - paper
   * - ``inv_2-A-fall_inv_2_slow_met2_400um_100ps_100ps``
     - near
     - 145.2
     - 145.1
     - 143.7
     - 144.0
     - 140.6
     - 210.8
   * -
     - far
     - 160.8
     - 162.4
     - 160.7
     - 157.4
     - 152.5
     - 235.3
   * - ``inv_2-A-fall_inv_2_slow_met2_1200um_200ps_200ps``
     - near
     - 325.6
     - 317.1
     - 323.4
     - 325.2
     - 328.1
     - 484.3
   * -
     - far
     - 451.0
     - 451.1
     - 457.6
     - 439.2
     - 431.6
     - 1174.2
   * - ``inv_2-A-rise_inv_2_slow_met2_2000um_100ps_100ps``
     - near
     - 2443.8
     - 1716.5
     - 1683.1
     - 1709.8
     - 2377.9
     - not measured
   * -
     - far
     - 3652.3
     - 3085.1
     - 2991.8
     - 2985.9
     - 3463.5
     - not measured
   * - ``inv_2-A-rise_inv_2_slow_met2_2000um_300ps_300ps``
     - near
     - 2499.7
     - 1772.7
     - 1740.7
     - 1766.5
     - 2437.7
     - not measured
   * -
     - far
     - 3706.9
     - 3155.5
     - 3070.0
     - 3064.1
     - 3526.9
     - not measured
   * - ``inv_2-A-fall_inv_2_fast_met2_1200um_200ps_200ps``
     - near
     - 51.0
     - 58.8
     - 72.2
     - 66.4
     - 58.7
     - not measured
   * -
     - far
     - 86.6
     - 95.5
     - 110.3
     - 89.5
     - 77.9
     - not measured
   * - ``inv_2-A-rise_inv_2_slow_met1_500um_120ps_260ps``
     - near
     - 764.0
     - 607.7
     - 596.3
     - 597.9
     - 741.6
     - not measured
   * -
     - far
     - 824.5
     - 667.1
     - 654.6
     - 650.5
     - 801.2
     - not measured
   * - ``inv_2-A-rise_inv_2_slow_met1_650um_150ps_300ps``
     - near
     - 973.8
     - 761.8
     - 747.4
     - 750.1
     - 944.3
     - not measured
   * -
     - far
     - 1081.3
     - 868.9
     - 852.1
     - 845.0
     - 1047.9
     - not measured
   * - ``inv_2-A-fall_inv_2_fast_met1_400um_300ps_100ps``
     - near
     - 22.1
     - 32.5
     - 55.7
     - 55.2
     - 32.0
     - not measured
   * -
     - far
     - 27.4
     - 37.8
     - 59.7
     - 57.6
     - 25.5
     - not measured
   * - ``inv_2-A-rise_inv_2_fast_met3_1500um_200ps_150ps``
     - near
     - 324.8
     - 296.1
     - 291.4
     - 291.7
     - 314.5
     - not measured
   * -
     - far
     - 338.3
     - 308.7
     - 303.5
     - 297.5
     - 321.4
     - not measured
   * - ``inv_2-A-rise_inv_2_fast_met3_1600um_150ps_200ps``
     - near
     - 335.8
     - 317.0
     - 315.2
     - 315.4
     - 326.2
     - not measured
   * -
     - far
     - 351.0
     - 331.3
     - 328.8
     - 323.1
     - 334.3
     - not measured
   * - ``inv_2-A-rise_inv_2_fast_met1_1800um_300ps_100ps``
     - near
     - 315.5
     - 297.9
     - 317.5
     - 316.9
     - 329.1
     - not measured
   * -
     - far
     - 450.8
     - 426.9
     - 432.8
     - 384.4
     - 397.7
     - not measured
   * - ``inv_2-A-fall_inv_2_fast_met3_2000um_250ps_200ps``
     - near
     - 80.6
     - 94.0
     - 95.0
     - 94.3
     - 75.4
     - not measured
   * -
     - far
     - 102.0
     - 114.5
     - 117.0
     - 107.4
     - 88.9
     - not measured
   * - ``inv_2-A-fall_inv_2_fast_met1_1000um_100ps_150ps``
     - near
     - 41.1
     - 45.2
     - 55.8
     - 52.0
     - 46.9
     - not measured
   * -
     - far
     - 74.4
     - 79.0
     - 90.0
     - 73.7
     - 67.4
     - not measured
   * - ``buf_8-A-fall_inv_2_slow_met1_1600um_150ps_250ps``
     - near
     - 167.6
     - 167.5
     - 175.8
     - 174.6
     - 174.5
     - not measured
   * -
     - far
     - 336.8
     - 340.4
     - 350.8
     - 341.4
     - 339.1
     - not measured
   * - ``buf_8-A-fall_inv_2_slow_met2_1400um_300ps_200ps``
     - near
     - 208.7
     - 208.7
     - 210.9
     - 210.2
     - 210.8
     - not measured
   * -
     - far
     - 331.0
     - 332.7
     - 338.5
     - 330.2
     - 329.1
     - not measured
   * - ``buf_8-A-rise_buf_8_fast_met2_1200um_200ps_200ps``
     - near
     - 118.6
     - 114.1
     - 120.0
     - 117.1
     - 118.4
     - 119.4
   * -
     - far
     - 167.1
     - 159.6
     - 161.2
     - 142.7
     - 143.9
     - 157.0
   * - ``buf_8-A-rise_inv_2_fast_met1_1600um_300ps_100ps``
     - near
     - 159.9
     - 156.3
     - 173.8
     - 178.1
     - 178.7
     - not measured
   * -
     - far
     - 283.3
     - 274.6
     - 280.2
     - 255.4
     - 260.1
     - not measured
   * - ``buf_8-A-fall_buf_8_fast_met1_2000um_150ps_300ps``
     - near
     - 136.8
     - 133.6
     - 147.9
     - 146.6
     - 147.0
     - not measured
   * -
     - far
     - 217.3
     - 218.9
     - 229.3
     - 185.9
     - 188.1
     - not measured
   * - ``buf_8-A-fall_buf_8_fast_met2_1800um_100ps_250ps``
     - near
     - 120.2
     - 118.4
     - 124.6
     - 127.6
     - 127.6
     - not measured
   * -
     - far
     - 179.2
     - 181.5
     - 190.7
     - 156.7
     - 156.2
     - not measured
   * - ``nand3_2-A-B1-C1-rise_buf_8_fast_met2_1200um_200ps_200ps``
     - near
     - 79.9
     - 76.2
     - 48.6
     - 32.5
     - 24.3
     - not measured
   * -
     - far
     - 104.4
     - 96.3
     - 69.1
     - 40.5
     - 32.9
     - not measured
   * - ``nand3_2-B-A1-C1-fall_inv_2_fast_met3_800um_100ps_150ps``
     - near
     - 66.7
     - 58.7
     - 43.0
     - 43.0
     - 41.4
     - not measured
   * -
     - far
     - 70.6
     - 62.1
     - 45.9
     - 44.1
     - 42.7
     - not measured
   * - ``nand3_2-C-A1-B1-rise_inv_2_fast_met1_1600um_300ps_100ps``
     - near
     - 269.4
     - 256.6
     - 270.9
     - 271.8
     - 272.3
     - 287.9
   * -
     - far
     - 381.0
     - 361.2
     - 364.2
     - 326.6
     - 328.3
     - 398.6
   * - ``nand3_2-A-B1-C1-fall_buf_8_fast_met1_2000um_150ps_300ps``
     - near
     - 82.2
     - 75.6
     - 83.5
     - 17.4
     - 27.5
     - not measured
   * -
     - far
     - 115.8
     - 103.0
     - 94.9
     - 14.2
     - 33.4
     - not measured
   * - ``a21oi_2-B1-A11-A20-rise_buf_8_fast_met2_1200um_200ps_200ps``
     - near
     - 137.7
     - 82.5
     - 46.1
     - 21.9
     - 70.4
     - not measured
   * -
     - far
     - 157.0
     - 88.2
     - 50.2
     - 17.2
     - 70.9
     - not measured
   * - ``a21oi_2-A1-A21-B10-fall_inv_2_fast_met3_800um_100ps_150ps``
     - near
     - 30.4
     - 32.0
     - 21.5
     - 21.5
     - 5.6
     - not measured
   * -
     - far
     - 34.1
     - 35.4
     - 25.3
     - 23.5
     - 7.4
     - not measured
   * - ``a21oi_2-A2-A11-B10-rise_inv_2_fast_met1_1600um_300ps_100ps``
     - near
     - 442.1
     - 406.8
     - 395.1
     - 387.4
     - 401.3
     - not measured
   * -
     - far
     - 532.8
     - 490.4
     - 466.6
     - 423.1
     - 435.2
     - not measured
   * - ``a21oi_2-B1-A11-A20-fall_inv_2_fast_met1_2000um_150ps_300ps``
     - near
     - 44.8
     - 55.5
     - 78.1
     - 63.1
     - 48.4
     - not measured
   * -
     - far
     - 116.1
     - 136.2
     - 164.2
     - 115.5
     - 89.8
     - not measured
   * - ``mux2i_1-A0-A11-S0-rise_buf_8_fast_met2_1200um_200ps_200ps``
     - near
     - 84.4
     - -13.5
     - -79.4
     - -105.4
     - -38.1
     - not measured
   * -
     - far
     - 87.2
     - -43.9
     - -84.4
     - -114.3
     - -63.9
     - not measured
   * - ``mux2i_1-A1-A01-S1-rise_inv_2_fast_met3_800um_100ps_150ps``
     - near
     - 287.1
     - 213.2
     - 150.5
     - 150.4
     - 189.0
     - not measured
   * -
     - far
     - 290.3
     - 215.7
     - 152.7
     - 151.1
     - 189.7
     - not measured
   * - ``mux2i_1-S-A00-A11-rise_inv_2_fast_met1_1600um_300ps_100ps``
     - near
     - 504.9
     - 363.4
     - 269.7
     - 255.8
     - 369.1
     - not measured
   * -
     - far
     - 579.2
     - 427.1
     - 319.9
     - 273.0
     - 388.5
     - not measured
   * - ``mux2i_1-S-A01-A10-rise_buf_8_fast_met1_2000um_150ps_300ps``
     - near
     - 276.1
     - 174.8
     - 99.1
     - 13.0
     - 54.9
     - not measured
   * -
     - far
     - 294.0
     - 173.6
     - 81.3
     - -2.6
     - 51.9
     - not measured
   * - ``xor2_1-A-B0-rise_buf_8_fast_met2_1200um_200ps_200ps``
     - near
     - 189.0
     - 32.8
     - -30.0
     - -58.3
     - 85.3
     - not measured
   * -
     - far
     - 199.1
     - 8.3
     - -31.2
     - -66.3
     - 82.7
     - not measured
   * - ``xor2_1-B-A1-rise_inv_2_fast_met3_800um_100ps_150ps``
     - near
     - 287.9
     - 226.8
     - 160.3
     - 160.3
     - 191.2
     - not measured
   * -
     - far
     - 291.1
     - 229.2
     - 162.5
     - 161.0
     - 191.9
     - not measured
   * - ``xor2_1-A-B1-rise_inv_2_fast_met1_1600um_300ps_100ps``
     - near
     - 506.3
     - 366.7
     - 272.0
     - 258.1
     - 370.3
     - not measured
   * -
     - far
     - 580.7
     - 430.4
     - 322.2
     - 275.4
     - 389.5
     - not measured
   * - ``xor2_1-B-A0-rise_buf_8_fast_met1_2000um_150ps_300ps``
     - near
     - 351.5
     - 194.7
     - 135.0
     - 41.2
     - 162.5
     - not measured
   * -
     - far
     - 366.3
     - 199.3
     - 125.9
     - 25.8
     - 152.7
     - not measured
   * - ``inv_2-A-rise_buf_8_slow_met2_800um_160ps_240ps``
     - near
     - 1434.5
     - 1058.5
     - 1027.3
     - 1083.9
     - 1494.4
     - not measured
   * -
     - far
     - 2200.0
     - 1612.1
     - 1627.0
     - 1637.7
     - 3814.8
     - not measured
   * - ``inv_2-A-fall_buf_8_fast_met2_600um_150ps_120ps``
     - near
     - -8.3
     - 7.4
     - 4.3
     - -6.8
     - not measured
     - not measured
   * -
     - far
     - -24.9
     - -0.7
     - -15.1
     - -23.0
     - not measured
     - not measured
   * - ``inv_2-A-fall_buf_8_slow_met1_1200um_200ps_100ps``
     - near
     - 578.7
     - 438.1
     - 440.2
     - 438.4
     - not measured
     - not measured
   * -
     - far
     - 763.0
     - 659.6
     - 668.1
     - 652.4
     - not measured
     - not measured
   * - ``inv_2-A-rise_buf_8_fast_met3_1000um_250ps_150ps``
     - near
     - 87.1
     - 71.4
     - 40.7
     - 40.5
     - 41.4
     - not measured
   * -
     - far
     - 90.6
     - 73.5
     - 43.9
     - 41.4
     - 42.5
     - not measured

After C11
---------

Counted together, the drivers step and the search and update step moved the fast estimates of
``inv_2``, ``a21oi_2``, ``mux2i_1`` and ``xor2_1`` less than the waveforms step did, since the update
of step 6 takes the device law at the noisy output and buys back most of what the linear source
gives away. The waveforms step was also the largest in the slow ``buf_8`` case. So we built C11 of
the design review, driving points shaped by the output waveforms of our characterisation, for the
slow and the fast case alike. The ``paper`` method keeps the two-piece waveform.

The figures below are those of ``zelign budget --tuning -j 8`` at commit ef13fbd on this machine, on
the build of ``zelign run configs/ci.toml -j 8`` at the same commit. Every link of the 39 structures
was measured. Our estimate gave a figure on 38 of them and the ``paper`` method on 4.

.. list-table:: Share of each step of the chain after C11, by victim class and case
   :header-rows: 1
   :widths: 10 7 9 7 10 10 10 10 12 25

   * - class
     - case
     - structures
     - nodes
     - drivers
     - waveforms
     - network
     - search and update
     - largest
     - worst estimate over its bound
   * - ``inv_2``
     - slow
     - 8
     - 16
     - 43.7 %
     - 3.5 %
     - 2.6 %
     - 50.2 %
     - search and update
     - ``inv_2-A-rise_buf_8_slow_met2_800um_160ps_240ps``, 4.33
   * - ``inv_2``
     - fast
     - 9
     - 16
     - 24.8 %
     - 36.3 %
     - 15.5 %
     - 23.5 %
     - waveforms
     - ``inv_2-A-fall_inv_2_fast_met1_1000um_100ps_150ps``, 3.38
   * - ``buf_8``
     - slow
     - 2
     - 4
     - 9.4 %
     - 53.3 %
     - 35.3 %
     - 2.0 %
     - waveforms
     - ``buf_8-A-fall_inv_2_slow_met1_1600um_150ps_250ps``, 0.42
   * - ``buf_8``
     - fast
     - 4
     - 8
     - 14.5 %
     - 29.1 %
     - 50.8 %
     - 5.6 %
     - network
     - ``buf_8-A-fall_buf_8_fast_met1_2000um_150ps_300ps``, 1.37
   * - ``nand3_2``
     - fast
     - 4
     - 8
     - 14.3 %
     - 36.1 %
     - 37.4 %
     - 12.2 %
     - network
     - ``nand3_2-A-B1-C1-fall_buf_8_fast_met1_2000um_150ps_300ps``, 4.80
   * - ``a21oi_2``
     - fast
     - 4
     - 8
     - 32.5 %
     - 17.8 %
     - 17.3 %
     - 32.4 %
     - drivers
     - ``a21oi_2-B1-A11-A20-fall_inv_2_fast_met1_2000um_150ps_300ps``, 5.83
   * - ``mux2i_1``
     - fast
     - 4
     - 8
     - 44.5 %
     - 4.1 %
     - 10.1 %
     - 41.3 %
     - drivers
     - ``mux2i_1-A0-A11-S0-rise_buf_8_fast_met2_1200um_200ps_200ps``, 7.66
   * - ``xor2_1``
     - fast
     - 4
     - 8
     - 44.5 %
     - 3.7 %
     - 8.9 %
     - 42.8 %
     - drivers
     - ``xor2_1-B-A0-rise_buf_8_fast_met1_2000um_150ps_300ps``, 2.43

The shares are of a new sum, so the table below gives the sizes themselves: the sum over the
counted nodes of the size of each step in ps, and of the estimate's distance from the reference,
before (commit b9c102c) and after C11 (commit ef13fbd). The drivers and the search and update steps
are taken together, with their signs.

.. list-table:: Sum of the size of each step over the counted nodes in ps, before and after C11
   :header-rows: 1
   :widths: 10 7 11 17 14 14 17

   * - class
     - case
     - nodes
     - drivers with search and update
     - waveforms
     - network
     - estimate from reference
   * - ``inv_2``
     - slow
     - 14, 16
     - 1983, 1414
     - 361, 302
     - 171, 226
     - 2315, 1637
   * - ``inv_2``
     - fast
     - 16, 16
     - 126, 106
     - 198, 271
     - 124, 115
     - 273, 195
   * - ``buf_8``
     - slow
     - 4, 4
     - 3, 7
     - 27, 36
     - 20, 24
     - 13, 19
   * - ``buf_8``
     - fast
     - 8, 8
     - 27, 27
     - 71, 73
     - 132, 128
     - 135, 138
   * - ``nand3_2``
     - fast
     - 8, 8
     - 87, 83
     - 120, 211
     - 232, 219
     - 373, 155
   * - ``a21oi_2``
     - fast
     - 8, 8
     - 112, 85
     - 181, 184
     - 174, 179
     - 373, 180
   * - ``mux2i_1``
     - fast
     - 8, 8
     - 373, 105
     - 601, 133
     - 288, 331
     - 1262, 345
   * - ``xor2_1``
     - fast
     - 8, 8
     - 255, 99
     - 571, 140
     - 320, 336
     - 1146, 304

- **Fast case.** The estimate moved towards the reference in every stacked class, by a factor of 2.1
  to 3.8 in the sum, and in ``inv_2`` by a factor of 1.4. ``buf_8`` stayed where it was. The
  waveforms step fell from 601 to 133 ps in ``mux2i_1`` and from 571 to 140 ps in ``xor2_1``, and grew
  in ``inv_2`` and ``nand3_2``, where the shape at a lumped load moves the driving point of a long line later than
  the two-piece waveform did (``inv_2-A-fall_inv_2_fast_met1_1000um_100ps_150ps``, 41.1 ps in the
  reference, 46.9 ps before and 55.0 ps after at the near end).
- **Link left.** Taken with the search and update, the drivers step is now the smallest in every
  stacked class. The network step, the reduced circuits in place of the ten-segment lines, is the
  largest that is left in ``buf_8``, ``nand3_2``, ``mux2i_1`` and ``xor2_1``, and the waveforms step
  in ``inv_2`` and, by 184 ps against 179 ps, in ``a21oi_2``. The three-moment reduced circuits of the paper's Appendix are the
  change that the architecture names for the network step.
- **Drivers.** Link 1 takes the resistance of step 3 along our own noise-free waveform, so C11 moved
  link 1 too. On ``mux2i_1-A0-A11-S0-rise_buf_8_fast_met2_1200um_200ps_200ps`` link 1 went from
  -13.5 ps to -125.1 ps at the near end, and our estimate from -38.1 ps to 44.9 ps, against 84.4 ps
  in the reference. The drivers share therefore measures the linear source against its own
  noise-free resistance, and the search and update step holds what the device law at the noisy
  output buys back.
- **Slow case.** ``inv_2-A-fall_buf_8_slow_met1_1200um_200ps_100ps`` has an estimate now, so the
  ``inv_2`` slow sum counts 16 nodes against 14. The slow ``buf_8`` sum grew from 13 to 19 ps, and the
  largest ``buf_8`` slow error went from 0.41 to 0.42 of its bound.

.. list-table:: Worst delay of every structure at both nodes in ps, ``zelign budget --tuning -j 8`` at commit ef13fbd
   :header-rows: 1

   * - structure
     - node
     - reference
     - link 1
     - link 2
     - link 3
     - ours
     - paper
   * - ``inv_2-A-fall_inv_2_slow_met2_400um_100ps_100ps``
     - near
     - 145.2
     - 144.6
     - 145.0
     - 145.6
     - 143.1
     - 210.8
   * -
     - far
     - 160.8
     - 161.3
     - 161.5
     - 158.5
     - 155.1
     - 235.3
   * - ``inv_2-A-fall_inv_2_slow_met2_1200um_200ps_200ps``
     - near
     - 325.6
     - 319.5
     - 330.2
     - 334.6
     - 335.0
     - 484.3
   * -
     - far
     - 451.0
     - 454.1
     - 467.9
     - 449.3
     - 438.7
     - 1174.2
   * - ``inv_2-A-rise_inv_2_slow_met2_2000um_100ps_100ps``
     - near
     - 2443.8
     - 1943.9
     - 1911.7
     - 1951.8
     - 2394.6
     - not measured
   * -
     - far
     - 3652.3
     - 3052.6
     - 2998.0
     - 2982.6
     - 3481.8
     - not measured
   * - ``inv_2-A-rise_inv_2_slow_met2_2000um_300ps_300ps``
     - near
     - 2499.7
     - 2001.3
     - 1968.7
     - 2010.2
     - 2452.6
     - not measured
   * -
     - far
     - 3706.9
     - 3112.5
     - 3060.3
     - 3045.5
     - 3541.3
     - not measured
   * - ``inv_2-A-fall_inv_2_fast_met2_1200um_200ps_200ps``
     - near
     - 51.0
     - 55.8
     - 74.1
     - 69.1
     - 61.9
     - not measured
   * -
     - far
     - 86.6
     - 90.2
     - 106.4
     - 88.2
     - 79.2
     - not measured
   * - ``inv_2-A-rise_inv_2_slow_met1_500um_120ps_260ps``
     - near
     - 764.0
     - 649.2
     - 637.1
     - 639.1
     - 740.2
     - not measured
   * -
     - far
     - 824.5
     - 709.0
     - 698.8
     - 694.7
     - 798.4
     - not measured
   * - ``inv_2-A-rise_inv_2_slow_met1_650um_150ps_300ps``
     - near
     - 973.8
     - 816.8
     - 802.8
     - 805.9
     - 942.7
     - not measured
   * -
     - far
     - 1081.3
     - 920.6
     - 908.1
     - 901.5
     - 1044.0
     - not measured
   * - ``inv_2-A-fall_inv_2_fast_met1_400um_300ps_100ps``
     - near
     - 22.1
     - 28.5
     - 30.0
     - 29.6
     - 17.9
     - not measured
   * -
     - far
     - 27.4
     - 33.5
     - 34.8
     - 31.8
     - 19.0
     - not measured
   * - ``inv_2-A-rise_inv_2_fast_met3_1500um_200ps_150ps``
     - near
     - 324.8
     - 306.8
     - 330.5
     - 330.6
     - 340.9
     - not measured
   * -
     - far
     - 338.3
     - 319.4
     - 342.6
     - 336.9
     - 347.3
     - not measured
   * - ``inv_2-A-rise_inv_2_fast_met3_1600um_150ps_200ps``
     - near
     - 335.8
     - 303.4
     - 328.6
     - 328.9
     - 353.6
     - not measured
   * -
     - far
     - 351.0
     - 317.6
     - 342.3
     - 335.6
     - 360.9
     - not measured
   * - ``inv_2-A-rise_inv_2_fast_met1_1800um_300ps_100ps``
     - near
     - 315.5
     - 302.6
     - 345.3
     - 343.6
     - 349.2
     - not measured
   * -
     - far
     - 450.8
     - 431.8
     - 461.7
     - 416.8
     - 423.0
     - not measured
   * - ``inv_2-A-fall_inv_2_fast_met3_2000um_250ps_200ps``
     - near
     - 80.6
     - 91.7
     - 106.6
     - 106.1
     - 90.6
     - not measured
   * -
     - far
     - 102.0
     - 111.3
     - 126.2
     - 117.5
     - 101.7
     - not measured
   * - ``inv_2-A-fall_inv_2_fast_met1_1000um_100ps_150ps``
     - near
     - 41.1
     - 43.6
     - 61.0
     - 57.5
     - 55.0
     - not measured
   * -
     - far
     - 74.4
     - 75.7
     - 91.3
     - 76.8
     - 74.0
     - not measured
   * - ``buf_8-A-fall_inv_2_slow_met1_1600um_150ps_250ps``
     - near
     - 167.6
     - 167.6
     - 176.3
     - 174.9
     - 174.7
     - not measured
   * -
     - far
     - 336.8
     - 340.4
     - 356.2
     - 344.2
     - 343.9
     - not measured
   * - ``buf_8-A-fall_inv_2_slow_met2_1400um_300ps_200ps``
     - near
     - 208.7
     - 208.8
     - 211.3
     - 210.5
     - 211.0
     - not measured
   * -
     - far
     - 331.0
     - 333.6
     - 342.9
     - 333.0
     - 333.3
     - not measured
   * - ``buf_8-A-rise_buf_8_fast_met2_1200um_200ps_200ps``
     - near
     - 118.6
     - 113.7
     - 123.6
     - 121.5
     - 122.2
     - 119.4
   * -
     - far
     - 167.1
     - 158.7
     - 163.5
     - 146.0
     - 147.4
     - 157.0
   * - ``buf_8-A-rise_inv_2_fast_met1_1600um_300ps_100ps``
     - near
     - 159.9
     - 155.7
     - 172.8
     - 175.0
     - 176.5
     - not measured
   * -
     - far
     - 283.3
     - 273.1
     - 275.1
     - 249.6
     - 256.5
     - not measured
   * - ``buf_8-A-fall_buf_8_fast_met1_2000um_150ps_300ps``
     - near
     - 136.8
     - 133.3
     - 148.4
     - 147.1
     - 147.6
     - not measured
   * -
     - far
     - 217.3
     - 218.6
     - 228.2
     - 185.3
     - 187.6
     - not measured
   * - ``buf_8-A-fall_buf_8_fast_met2_1800um_100ps_250ps``
     - near
     - 120.2
     - 118.2
     - 124.7
     - 127.3
     - 127.4
     - not measured
   * -
     - far
     - 179.2
     - 181.4
     - 189.9
     - 156.0
     - 155.3
     - not measured
   * - ``nand3_2-A-B1-C1-rise_buf_8_fast_met2_1200um_200ps_200ps``
     - near
     - 79.9
     - 89.5
     - 113.4
     - 99.3
     - 80.4
     - not measured
   * -
     - far
     - 104.4
     - 110.8
     - 124.2
     - 100.3
     - 68.2
     - not measured
   * - ``nand3_2-B-A1-C1-fall_inv_2_fast_met3_800um_100ps_150ps``
     - near
     - 66.7
     - 58.1
     - 63.1
     - 62.9
     - 64.4
     - not measured
   * -
     - far
     - 70.6
     - 61.4
     - 66.0
     - 64.2
     - 65.9
     - not measured
   * - ``nand3_2-C-A1-B1-rise_inv_2_fast_met1_1600um_300ps_100ps``
     - near
     - 269.4
     - 253.9
     - 301.1
     - 302.1
     - 305.2
     - 287.9
   * -
     - far
     - 381.0
     - 358.6
     - 394.6
     - 359.3
     - 364.2
     - 398.6
   * - ``nand3_2-A-B1-C1-fall_buf_8_fast_met1_2000um_150ps_300ps``
     - near
     - 82.2
     - 86.8
     - 140.8
     - 81.3
     - 79.5
     - not measured
   * -
     - far
     - 115.8
     - 123.2
     - 150.0
     - 67.2
     - 60.2
     - not measured
   * - ``a21oi_2-B1-A11-A20-rise_buf_8_fast_met2_1200um_200ps_200ps``
     - near
     - 137.7
     - 85.9
     - 99.7
     - 75.1
     - 121.5
     - not measured
   * -
     - far
     - 157.0
     - 94.9
     - 95.2
     - 57.9
     - 114.4
     - not measured
   * - ``a21oi_2-A1-A21-B10-fall_inv_2_fast_met3_800um_100ps_150ps``
     - near
     - 30.4
     - 31.9
     - 35.9
     - 35.7
     - 18.4
     - not measured
   * -
     - far
     - 34.1
     - 35.1
     - 39.3
     - 37.5
     - 15.7
     - not measured
   * - ``a21oi_2-A2-A11-B10-rise_inv_2_fast_met1_1600um_300ps_100ps``
     - near
     - 442.1
     - 349.8
     - 399.1
     - 389.0
     - 467.7
     - not measured
   * -
     - far
     - 532.8
     - 433.9
     - 468.9
     - 422.3
     - 504.6
     - not measured
   * - ``a21oi_2-B1-A11-A20-fall_inv_2_fast_met1_2000um_150ps_300ps``
     - near
     - 44.8
     - 55.3
     - 92.2
     - 79.6
     - 71.0
     - not measured
   * -
     - far
     - 116.1
     - 133.6
     - 173.9
     - 128.0
     - 105.3
     - not measured
   * - ``mux2i_1-A0-A11-S0-rise_buf_8_fast_met2_1200um_200ps_200ps``
     - near
     - 84.4
     - -125.1
     - -126.2
     - -161.6
     - 44.9
     - not measured
   * -
     - far
     - 87.2
     - -151.3
     - -154.3
     - -187.7
     - 20.4
     - not measured
   * - ``mux2i_1-A1-A01-S1-rise_inv_2_fast_met3_800um_100ps_150ps``
     - near
     - 287.1
     - 185.5
     - 184.9
     - 184.7
     - 260.8
     - not measured
   * -
     - far
     - 290.3
     - 187.9
     - 187.2
     - 185.4
     - 261.5
     - not measured
   * - ``mux2i_1-S-A00-A11-rise_inv_2_fast_met1_1600um_300ps_100ps``
     - near
     - 504.9
     - 253.6
     - 292.1
     - 275.9
     - 521.3
     - not measured
   * -
     - far
     - 579.2
     - 315.0
     - 330.1
     - 284.7
     - 539.2
     - not measured
   * - ``mux2i_1-S-A01-A10-rise_buf_8_fast_met1_2000um_150ps_300ps``
     - near
     - 276.1
     - 145.2
     - 203.1
     - 110.4
     - 237.8
     - not measured
   * -
     - far
     - 294.0
     - 134.5
     - 150.4
     - 44.4
     - 204.9
     - not measured
   * - ``xor2_1-A-B0-rise_buf_8_fast_met2_1200um_200ps_200ps``
     - near
     - 189.0
     - -95.1
     - -96.1
     - -133.0
     - 167.3
     - not measured
   * -
     - far
     - 199.1
     - -117.6
     - -119.9
     - -156.0
     - 155.0
     - not measured
   * - ``xor2_1-B-A1-rise_inv_2_fast_met3_800um_100ps_150ps``
     - near
     - 287.9
     - 193.0
     - 192.6
     - 192.5
     - 267.9
     - not measured
   * -
     - far
     - 291.1
     - 195.4
     - 194.9
     - 193.2
     - 268.6
     - not measured
   * - ``xor2_1-A-B1-rise_inv_2_fast_met1_1600um_300ps_100ps``
     - near
     - 506.3
     - 255.7
     - 293.8
     - 277.5
     - 523.1
     - not measured
   * -
     - far
     - 580.7
     - 316.9
     - 331.5
     - 286.1
     - 540.9
     - not measured
   * - ``xor2_1-B-A0-rise_buf_8_fast_met1_2000um_150ps_300ps``
     - near
     - 351.5
     - 176.3
     - 234.8
     - 139.5
     - 301.4
     - not measured
   * -
     - far
     - 366.3
     - 173.6
     - 198.3
     - 94.3
     - 277.2
     - not measured
   * - ``inv_2-A-rise_buf_8_slow_met2_800um_160ps_240ps``
     - near
     - 1434.5
     - 1133.2
     - 1107.9
     - 1154.0
     - 1489.7
     - not measured
   * -
     - far
     - 2200.0
     - 1629.6
     - 1641.2
     - 1643.3
     - 3153.5
     - not measured
   * - ``inv_2-A-fall_buf_8_fast_met2_600um_150ps_120ps``
     - near
     - -8.3
     - 7.0
     - 4.4
     - -6.7
     - not measured
     - not measured
   * -
     - far
     - -24.9
     - -1.5
     - -14.8
     - -22.3
     - not measured
     - not measured
   * - ``inv_2-A-fall_buf_8_slow_met1_1200um_200ps_100ps``
     - near
     - 578.7
     - 472.6
     - 480.5
     - 480.2
     - 554.8
     - not measured
   * -
     - far
     - 763.0
     - 688.5
     - 699.8
     - 676.6
     - 738.2
     - not measured
   * - ``inv_2-A-rise_buf_8_fast_met3_1000um_250ps_150ps``
     - near
     - 87.1
     - 84.9
     - 84.2
     - 84.0
     - 76.1
     - not measured
   * -
     - far
     - 90.6
     - 87.5
     - 86.6
     - 84.6
     - 76.1
     - not measured

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - part
     - test in ``tests/test_budget.py``
   * - the estimator's source in ngspice
     - ``test_a_source_behind_its_resistance_in_ngspice_gives_its_resistance``: the voltage across
       the driver over its current is the given R(t) within 0.5 % at three times
   * - the current of a source
     - ``test_the_current_into_a_capacitor_is_its_capacitance_times_the_slope``, against C dV/dt
   * - link 3's network
     - ``test_the_reduced_circuits_of_the_deck_hold_the_moments_of_the_lines``: the circuits read
       back from the deck hold the moments that they match to the MNA moments of the ten-segment
       lines within 0.1 %, both roles at both nodes
   * - link 3 as a whole
     - ``test_link_three_agrees_with_the_estimators_own_response``: at the extreme that link 3
       finds at each node, the estimator's own response of the same circuits, sources and
       resistances gives the same delay within 0.5 ps
   * - the sweep
     - ``test_each_link_sweeps_as_the_reference_session_does``: the loop of the link deck is the
       reference deck's apart from the lines that move the aggressor
   * - link logs
     - ``test_a_garbled_or_missing_link_log_fails``,
       ``test_a_link_whose_extreme_is_at_a_window_edge_is_not_measured``
   * - shares and class lines
     - ``test_each_step_takes_its_share_of_a_chain`` against a hand sum,
       ``test_a_link_not_measured_takes_no_share``,
       ``test_the_class_line_picks_the_worst_structure_in_either_order``,
       ``test_a_budget_without_a_link_fails``
