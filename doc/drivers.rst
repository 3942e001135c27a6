Driver classes
==============

The estimator takes a victim or aggressor of any of the six drivers. A structure names the
switching pin of its victim and the level of every other input (``side``), and step 3 finds from the
extracted netlist which output-stage devices can conduct at that arc and which of their gates move.
This note gives that design, the changes it needed in the reference and in step 5, the CI sample of
the five new classes, and the errors measured on it. The fast case of these classes misses its
bound, so their benches are not in the sign-off configuration yet (section Sign-off).

Design
------

**Arc and timing group.** ``cells.arc_of`` turns a pin and a side state into the cell's arc, and
fails for a pin the cell lacks, a side state that misses or adds an input, and a state at which the
pin does not move the output. ``structures.structure`` runs it on every victim and aggressor, so such
a structure does not load. The arc's sense gives the edge at the pin, in the reference deck and in
the estimator alike. Step 2 reads the Liberty group of the arc's pin and sense, and checks that its
``when`` is the one that holds the side state, so that the table it reads is the one the sign-off
command holds to that state. A structure that names no side state of a multi-input victim does not
load yet, where the architecture asks for the slowest state at the structure's own load (row
``plan:structures:slowest_side``).

**The drive.** ``driver.drive`` evaluates the netlist at switch level with the pin at 0 and at 1
(``cells.stage_gates``) and returns a ``Drive``.

- The devices of the output stage, those channel-connected to the output.
- The gates that move, the pin first where it is one of them, each with its level once the pin has
  risen.
- The level of every other gate of the stage, side inputs and internal nodes alike.

``driver.conducting`` drops the devices held off and then, again and again, any device left with a
net that no other device touches, so a branch cut off by an off device does not leave a floating
node in the networks. The table gives the drives of six arcs of the sample.

.. list-table::
   :header-rows: 1
   :widths: 16 18 26 40

   * - cell
     - arc
     - moving gates
     - output stage that can conduct
   * - ``buf_8``
     - ``A``
     - ``a_27_47``
     - the eight NMOS and eight PMOS fingers on the internal node
   * - ``nand3_2``
     - ``A-B1-C1``
     - ``A``
     - the three-high NMOS stack and the two A PMOS
   * - ``a21oi_2``
     - ``B1-A11-A20``
     - ``B1``
     - the two B1 NMOS, and the B1 PMOS in series with the A2 PMOS
   * - ``mux2i_1``
     - ``S-A01-A10``
     - ``S``, ``a_283_205``
     - one NMOS and one PMOS stack, each with a device on ``a_283_205``, so S gates no device that
       is kept
   * - ``xor2_1``
     - ``A-B0``
     - ``A``, ``a_35_297``
     - the NMOS on ``a_35_297``, and the PMOS on ``a_35_297`` in series with the B and A PMOS in
       parallel
   * - ``xor2_1``
     - ``A-B1``
     - ``A``
     - two series NMOS and two series PMOS, with ``a_35_297`` held at 0

**Gate waves.** ``steps.gate_waves`` gives each moving gate its volts against time. The pin gets the
structure's ramp. An internal node gets a saturated ramp whose 50 % time and slew come from the
internal-node tables of the arc at the input slew and the driver's first effective capacitance, and
the result notes a table read outside its grid. Every function of step 3 and of the tails takes the
moving gates as a row each.

**Stacks.** The compiled kernel (``stage_currents`` in ``zelign/estimate/varying.c``) evaluates
every device of a stage with the fitted law and solves the inner nodes of each pull network by
Newton steps with an analytic Jacobian, over all the samples of a call. ``Stage.into`` only prepares
the arrays. Each inner node stays between the output and the rail. The first sample of a call starts
midway, and each later one starts from the volts at which the sample before it settled, since the
samples of a call mostly follow each other in time. A node that steps back and forth across its root
has its step halved at each turn. This was needed where the device next to the output trades drain
and source, as in ``nand3_2`` with C low, whose inner nodes float up to the output. A sample that
has not settled to 0.1 uV within 100 steps, or whose step is not a number, is NaN. The fit of
R_D(T_X) leaves such a sample out, and the secants and tails fail on it with the sample named.

The numpy solve (``PullNetwork._solve``, with a forward-difference Jacobian and every sample
starting midway) stays for models without a sized law, and the tests hold the compiled solve to it
within 1 uV at every inner node of a ``nand3_2`` and a ``mux2i_1`` stage. The fault
``clm_dropped`` drops the channel-length modulation term from the compiled law, and that test
catches it.

**Noise failures.** Both methods compute the quiet-victim glitch at both nodes before any search.
Where it reaches VDD/2 the result is a noise failure with both heights and no delay
(``steps.noise_failure``). A structure whose reference is a noise failure is listed with the
reference's heights and the estimator's own glitch at the same rail beside them (design review R4).

**Step 5 bracket (C9).** The bracket widens by the longer of the victim transition at X and the
noise pulse's fall from its peak to its end, where the architecture widens by the transition alone.
On ``buf_8-A-fall_inv_2_slow_met1_1600um_150ps_250ps`` a script outside the repository, on the build
of the run of section Results, gave the near end a transition of 116 ps and a pulse fall of 2042 ps. T_lower is at -2712 ps and the reference puts the peak at -610 ps, about one
pulse fall above it. Four widenings of the transition stopped short of it there and on four other
``buf_8`` structures, which carry ``tuning = true``. The ``paper`` method keeps the architecture's
widening.

Reference changes
-----------------

**Transition edges (C10).** The reference window ran from the noise ending before the victim's
10 % point to the noise starting after its 90 % point. A glitch of height H re-crosses VDD/2 until the
victim at X has passed VDD/2 + H, so with H above 0.4 VDD the slow-case delay still grew at the upper
window edge. In the first reference stage run of the sample, before this change, 15 of the 81 new
structures failed that way. The
deck now runs the glitch first and moves each node's end out to VDD/2 + H in the slow case, and its
start to VDD/2 - H in the fast case, where that lies beyond the 10 % or 90 % point. The shares are
printed and kept in the result. No ``inv_2`` window moved, and their figures are unchanged.

**Timestep failures.** Two sessions stop with ngspice's "Timestep too small" at the last time
point of some transients, ``a21oi_2-A2-A11-B10-rise_inv_2_slow_met2_2000um_250ps_150ps`` and
``mux2i_1-S-A01-A10-rise_inv_2_fast_met2_1800um_100ps_250ps``. They are listed as reference
failures. In runs outside the repository the first one completed with ``.option method=gear``, but
not with its stop time rounded up to 10 ps or with 100 ps more tail, and the second one completed
with its stop time rounded up to 10 ps. We have changed neither, since either would move every
reference.

CI sample
---------

Each new class has 10 slow and 6 fast structures, and ``mux2i_1`` also has the structure of design
review R4. The list was fixed before the estimator ran on it. Every pin is switched at least once,
both senses of ``xor2_1`` A and B and of ``mux2i_1`` S, over met1 to met3, 400 to 2000 um, ramps of
100 to 300 ps, both victim edges and both aggressors. Where a pin has several side states the state
named is the slowest in the base library's tables for the structure's output edge, ``A1=1 A2=0`` for
``a21oi_2`` B1, and for ``mux2i_1`` A0 and A1 the other data input high when the output rises and
low when it falls.

The size-1 victims hold a high output through two series hvt PMOS. Before the list was fixed we ran,
with a script outside the repository, the quiet-victim glitch alone on 56 slow rising structures of ``mux2i_1`` A0 and ``xor2_1`` A against
both aggressors over met1 to met3, 400 to 2000 um and aggressor ramps of 100 to 300 ps. At the higher
end each came out between 0.87 V and 1.10 V, at or near VDD/2, so the slow structures of those
classes fall and their fast ones rise, apart from the R4 structure.

The error budget added three groups, each fixed before the estimator ran on it. The figures below
are from ``zelign run configs/ci.toml -j 7`` at commit 60c8bc6.

- Four ``inv_2`` victims under a ``buf_8`` aggressor, which the sample did not hold. All four
  missed in a clean clone of dbc8e39, and all four miss again.
- One complete geometry for each class, slow and fast at both victim edges, which is the class's
  models and write_path_spice geometry (design review R25). The first ``xor2_1`` geometry, 400 um
  of met3, is a functional noise failure at its slow rising and fast falling structures, with a
  reference glitch of 0.898 V near and 0.900 V far, so a second one on met1 at three times the
  minimum spacing follows it. On the ``mux2i_1`` geometry the reference glitch is 0.848 V far, and
  our estimate takes 0.908 V there and calls its slow rising and fast falling structures noise
  failures.
- The tuning marks of the budget's half of each class's fast structures (note "Error budget").

With a script outside the repository we timed one session of the largest victim, ``buf_8`` rising
against ``buf_8`` on 2000 um of met2 with 100 ps ramps, before the list was fixed. It took 30.0 s for
its 68 transients, with two other sessions beside it on eight cores.

Results
-------

From ``zelign run configs/ci.toml`` on commit d99d053, refined runs. A structure is within bound at
10 % in the slow case and at a ratio of 1 in the fast case. The worst figures leave out the listed
structures, as the benches do.

.. list-table::
   :header-rows: 1
   :widths: 10 9 9 10 30 9 9 14

   * - victim
     - slow
     - judged
     - worst %
     - at
     - fast
     - judged
     - worst ratio
   * - ``inv_2``
     - 12
     - 12
     - 5.72
     - ``inv_2-A-fall_inv_2_slow_met1_800um_150ps_200ps``
     - 8
     - 3
     - 0.94
   * - ``buf_8``
     - 10
     - 8
     - 5.90
     - ``buf_8-A-fall_buf_8_slow_met3_2000um_100ps_100ps``
     - 6
     - 2
     - 1.00
   * - ``nand3_2``
     - 10
     - 10
     - 6.55
     - ``nand3_2-A-B1-C1-rise_buf_8_slow_met1_1000um_200ps_300ps``
     - 6
     - 0
     - none
   * - ``a21oi_2``
     - 10
     - 8
     - 5.98
     - ``a21oi_2-B1-A11-A20-fall_buf_8_slow_met3_2000um_100ps_100ps``
     - 6
     - 0
     - none
   * - ``mux2i_1``
     - 11
     - 10
     - 4.35
     - ``mux2i_1-A1-A00-S1-fall_buf_8_slow_met2_800um_200ps_100ps``
     - 6
     - 0
     - none
   * - ``xor2_1``
     - 10
     - 10
     - 5.29
     - ``xor2_1-B-A0-fall_inv_2_slow_met3_2000um_100ps_100ps``
     - 6
     - 0
     - none

- The slow case meets its rows in every class. The slow structures listed are ``buf_8`` rising
  against ``inv_2`` on 2000 um of met2 (15.9 % near end, where the quiet delay is 24 % slow), a
  ``buf_8`` structure whose step 6 did not settle, an ``a21oi_2`` structure within its delay bound
  whose refinement figure is 0.6 %, a reference timestep failure and the R4 noise failure.
- The fast case misses on every structure of the four multi-input classes, with ratios of 1.38 to
  28.6 where there is a figure, and at the node that misses the estimate is early in every one.
  ``buf_8`` has 2 fast structures within bound, one at 0.996, and four at ratios of 1.2 to 1.4.
- The ``paper`` method gives a figure for 4 of 16 ``buf_8`` structures, 1 of 16 ``nand3_2``, and
  none of the other three classes. Its worst ``buf_8`` slow error is 75.6 %.
- The R4 structure is a noise failure in the reference at 0.929 V near and 1.023 V far, and in our
  estimate at 0.890 V and 1.012 V.

Speed and CI time
-----------------

Median of the reference session time over the time of both runs of our estimate, over the judged
structures of each class, from the CI run of commit d99d053 on a clean clone on two cores
(``taskset -c 0,1``). The session and estimate medians are over all structures of a class.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - victim
     - reference session, median
     - both estimate runs, median
     - ratio, median
   * - ``inv_2``
     - 15.1 s
     - 0.51 s
     - 28.9
   * - ``buf_8``
     - 30.1 s
     - 0.61 s
     - 41.2
   * - ``nand3_2``
     - 30.7 s
     - 9.13 s
     - 3.3
   * - ``a21oi_2``
     - 29.1 s
     - 7.86 s
     - 2.9
   * - ``mux2i_1``
     - 35.5 s
     - 6.00 s
     - 8.1
   * - ``xor2_1``
     - 35.3 s
     - 4.22 s
     - 7.3

Stages with inner nodes took most of the estimate time in that run, since their devices went through
the numpy law once for each Newton step and each inner node of the Jacobian. The note on the
estimator, section Speed, gives the times after the stacks moved into the compiled kernel.

The same run took 49 min 1 s in all, against 37 to 40 min in the architecture's budget table of
that time. The CI run of commit f7a1b44 on two cores took 28 min 43 s, within the 48 min of the
budget table that replaced it, with 1064 s of reference sessions and 107 s of estimates.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - stage
     - two cores
     - budget line
   * - installs and pytest
     - 2 min 54 s
     - 5 min
   * - devices
     - 28 s
     - 1 min with extraction
   * - characterise
     - 314 s
     - 5 min
   * - reference, 101 sessions
     - 1629 s
     - 12 min
   * - estimate, both methods and both runs
     - 526 s
     - 2 to 5 min with the models
   * - superposition and regions
     - 164 s
     - 2 min
   * - ``signoff run``
     - 93 s
     - 4 min

The fast case of the new classes
--------------------------------

The estimate crosses VDD/2 early. On ``nand3_2-B-A1-C1-fall_inv_2_fast_met3_800um_100ps_150ps`` our
delay curve follows the reference within 10 % over most alignments, but its valley is at 43 ps
against 70 ps. With 4800 samples in place of 1200 it was 41.5 ps, so the axis is not the cause. We
tried the following in runs outside the repository, on the build of the run above.

- The ngspice noise-free driving point of the victim in place of its two-piece waveform. On the
  ``nand3_2`` structure the two-piece waveform is 44 mV below it at the input's 50 % point and
  78 mV below it 50 ps later, since its straight first piece starts to move before the input
  switches. The table below gives the fast figures with it, and with the ngspice driving points of
  both drivers.
- A first piece shaped by the charge that the device law delivers at the rail, with the Liberty
  50 % time kept, for both drivers. Over the base runs of the whole sample it brought 1 of 6
  ``a21oi_2``, 1 of 5 ``mux2i_1`` and 2 of 5 ``xor2_1`` fast structures within bound, and none of
  ``nand3_2``. It was not kept.
- The driver's own output capacitance at each driving point of the reduced models, and not in the
  pi load of step 2, whose Liberty tables hold it already. An ngspice AC run of each held cell gave
  2.5 fF for ``inv_2``, 15.9 fF for ``buf_8``, 7.4 fF for ``nand3_2``, 3.0 fF for ``a21oi_2``,
  4.8 fF for ``mux2i_1`` and 3.0 fF for ``xor2_1``. It moves every structure of the table below
  later, and none within bound. It was not kept.

.. list-table::
   :header-rows: 1
   :widths: 36 13 13 13 13 12

   * - structure, near and far end in ps
     - ours
     - victim from ngspice
     - both from ngspice
     - output capacitance
     - reference
   * - ``nand3_2-B-A1-C1-fall_inv_2_fast_met3_800um_100ps_150ps``
     - 40.8, 42.2
     - 59.6, 61.4
     - 59.0, 60.8
     - 54.8, 56.2
     - 66.7, 70.6
   * - ``xor2_1-B-A1-rise_inv_2_fast_met3_800um_100ps_150ps``
     - 178.2, 179.8
     - 269.5, 270.1
     - 255.0, 255.8
     - 194.5, 196.8
     - 287.9, 291.1
   * - ``mux2i_1-A0-A11-S0-rise_buf_8_fast_met2_1200um_200ps_200ps``
     - -41.5, -65.8
     - -9.3, -46.4
     - -1.7, -50.7
     - -24.8, -31.3
     - 84.4, 87.2
   * - ``a21oi_2-A1-A21-B10-fall_inv_2_fast_met3_800um_100ps_150ps``
     - 5.6, 7.3
     - 14.8, 15.6
     - 13.9, 14.7
     - 11.7, 13.9
     - 30.4, 34.1

All are base runs. Only the ``xor2_1`` structure comes within bound, and only with a better
noise-free waveform. On the ``mux2i_1`` structure we compared our near-end waveform with an
ngspice transient at the reference's worst alignment. Ours is 108 mV higher at -100 ps, where the
victim input has not yet moved, and 190 mV higher at -33 ps, so the noise on the held victim rises
earlier in our reduced models than in the transistor-level structure, although both give a held
glitch of about 0.68 V. In these structures the crossing comes while the victim input is still
switching and the glitch, 0.4 to 0.85 V, does most of the work, so a few tens of millivolts at X
move the crossing by tens of picoseconds against a bound of 10 % of a delay of 30 to 500 ps. We have
not found which part of the aggressor's waveform, the linearised drivers, the missing cell
capacitances or the reduced models gives the rest.

The note "Error budget" measures that split with a chain of linear decks. In the fast case the
drivers step, the estimator's linear source with its noise-free resistance in place of the
transistors, holds the largest share in ``inv_2``, ``a21oi_2``, ``mux2i_1`` and ``xor2_1``, and the
network step, the reduced circuits in place of the ten-segment lines, in ``buf_8`` and ``nand3_2``.
In the slow case the search and update hold the largest share in ``inv_2`` and the waveforms in
``buf_8``.

Shaped driving points
---------------------

Counted together with the search and update, which buys back most of what the drivers step gives
away, the waveforms step was the largest in four classes, so we built change C11 of the design
review. Step 2 of our method now shapes each driving point by the output waveform of our
characterisation, and the ``paper`` method keeps the two-piece waveform. The table gives each
class before the change, in the ``zelign run configs/ci.toml`` of commit 78e47ea, and after it, in
the run of commit ef13fbd, both on this machine. The slow figures and the fast judged count and
ratio are the benches' own, with the listed structures left out. The ``paper`` figures are those of
the summary, with listed structures included, and they are the same in both runs.

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 14 12 19 19

   * - victim
     - slow worst %, before
     - after
     - fast judged and ratio, before
     - after
     - ``paper``, slow worst % (judged)
     - ``paper``, fast worst ratio (judged)
   * - ``inv_2``
     - 5.72
     - 4.67
     - 4, 0.94
     - 5, 0.68
     - 160.4 (6)
     - none (0)
   * - ``buf_8``
     - 9.31
     - 9.66
     - 2, 1.00
     - 2, 0.77
     - 75.6 (3)
     - 0.78 (2)
   * - ``nand3_2``
     - 6.55
     - 6.02
     - 0, none
     - 2, 0.86
     - none (0)
     - 0.69 (1)
   * - ``a21oi_2``
     - 5.98
     - 5.88
     - 0, none
     - 2, 0.58
     - none (0)
     - none (0)
   * - ``mux2i_1``
     - 4.35
     - 5.29
     - 0, none
     - 0, none
     - none (0)
     - none (0)
   * - ``xor2_1``
     - 5.29
     - 5.09
     - 1, 0.41
     - 1, 0.27
     - 14.6 (1)
     - none (0)

- Every slow row still passes. ``buf_8`` comes closest to its bound, at 9.66 % on
  ``buf_8-A-rise_buf_8_slow_met2_2000um_100ps_100ps``, whose estimate did not settle before the
  change and which left the list.
- Eight structures left the list: three slow ones whose estimate or refined run now settles, two
  ``buf_8`` and one ``inv_2`` under ``buf_8``, and five fast ones, of which three are not marked
  tuning. No structure joined it.
- On the fast structures not marked tuning, our method has 3 of 3 ``inv_2`` structures within bound,
  2 of 4 ``buf_8``, 1 of 4 in each of ``nand3_2``, ``a21oi_2`` and ``mux2i_1``, and 2 of 6 ``xor2_1``
  (summary stage of the run of commit ef13fbd, table of the fast case on the structures not marked
  tuning). The ``paper`` method
  has one, a ``buf_8`` structure. So the change stays in every class.
- No class has three fast structures judged and within bound, so no fast bench enters the sign-off
  configuration. ``nand3_2`` and ``a21oi_2`` have two.
- The rising fast structures of the stacked classes now come within 10 % of the reference on many
  nodes, but miss on their refinement figure. On
  ``xor2_1-A-B1-rise_inv_2_fast_met1_1600um_300ps_100ps`` the far-end delay is 534.7, 540.7, 542.6
  and 543.1 ps on the base axis and on that axis refined by 2, 4 and 8 (the near end 517.3, 522.8,
  524.7 and 525.1 ps). The change falls by a factor of 3 and then 4, so the axis of 1200 samples is
  not yet converged there.
- Cost. In the CI runs on two cores (``taskset -c 0,1``) the median speed ratio went from 34.80 to
  35.39 for ``inv_2``, 52.21 to 56.28 for ``buf_8``, 24.41 to 24.85 for ``nand3_2``, 15.58 to 16.36 for
  ``a21oi_2``, 29.53 to 35.37 for ``mux2i_1`` and 23.60 to 20.57 for ``xor2_1``, from commit 78e47ea to
  commit 05c1eab. The load of the machine moves these figures by up to a third between runs. The
  characterise stage took 280.4 s against 204.9 s, since every transient now runs on to the 98 %
  level, and the whole run 33 min 19 s against 34 min 3 s.
- The budget after the change (note "Error budget", section After C11) leaves the network step,
  the reduced circuits in place of the ten-segment lines, as the largest share in ``buf_8``,
  ``nand3_2``, ``mux2i_1`` and ``xor2_1``, and the waveforms step in ``inv_2`` and ``a21oi_2``.

Sign-off
--------

The slow case of each class is a bench of ``signoff/zelign.toml``, ``xtalk_CELL``, and so is the
fast case of ``inv_2``, ``xtalk_inv_2_fast``. The fast bench of each other class stays out while its
rows miss, and the class stands on the pending list as ``plan:benches:xtalk_CELL_fast`` with its
measured fast figures (design review R24). Every structure of the sample that misses is listed as
``plan:xtalk:STRUCTURE``, and ``zelign pending`` recomputes each row. A bench takes the victim's
netlist from the sign-off command and the other cells of a structure from ``build/extracted``,
since the sign-off command's netlist holds the bench's cell alone.

Tests
-----

- ``tests/test_cells.py``: arcs from levels or pairs, and requests that name no arc.
- ``tests/test_driver.py``: the kept devices of each class give the cell function at both pin
  levels, the moving and held gates of ``mux2i_1`` S and ``xor2_1`` A, failing requests, the output
  resistance of a ``nand3_2`` stack point (ratio 0.990) and a ``mux2i_1`` point (ratio 1.014)
  against an ngspice perturbation, the Newton solve against a hand solution, a sample that does not
  settle, and the ``nand3_2`` stack held off at its rail end.
- ``tests/test_steps.py``: internal-node ramps against a hand interpolation, the timing group of
  each sense, holding levels, and noise failures just below and at VDD/2 at either node.
- ``tests/test_reference.py``: input edges of every sense, side pins tied to their rails, the
  transition edges past a large glitch at either node, a real ``a21oi_2`` session whose extreme now
  lies inside its window, and the R4 structure as a noise failure.
- ``tests/test_alignment.py`` and ``tests/test_estimator.py``: the wider widening and its choice.
- ``tests/test_structures.py``: the sample's coverage of each class and structures without an arc.

Known weaknesses
----------------

- The fast case of every new class, above, and of ``inv_2`` and ``buf_8`` victims under a
  ``buf_8`` aggressor of the same size. The four ``inv_2`` structures of that kind miss in the slow
  and fast cases alike.
- On the ``mux2i_1`` geometry the rising slow and the falling fast structures have a reference
  figure and none of ours. Before C11 our quiet-victim glitch ran 0.06 V above the reference's and
  made both estimate noise failures. After it their extremes lie at a bracket end.
- Our fast figures on the complete geometries miss at one edge or both in every class but
  ``inv_2``, whose geometry has the four figures that an SDF entry needs since C11.
- The shape of the output waveform at a lumped load moves the near end of some ``inv_2`` falling
  fast structures later than the two-piece waveform did. On
  ``inv_2-A-fall_inv_2_fast_met1_1000um_100ps_150ps`` the near-end delay is 41.1 ps in the
  reference, 46.9 ps before C11 and 55.0 ps after it.
- The axis of 1200 samples is not converged on the rising fast structures of the stacked classes
  (section Shaped driving points), which therefore stay listed on their refinement figure.
- ``buf_8`` against a weak aggressor on 2000 um of met2 has a quiet near-end delay 24 % slow in the
  run of section Results. The
  first piece of one effective capacitance fits a strongly shielded driving point poorly.
- Both runs of an estimate of a multi-input class took a median of 4.2 s to 9.1 s, a speed ratio of
  2.9 to 8.1, in the two-core CI run of section Speed and CI time. With the stacks in the compiled
  kernel they took 0.95 s to 1.32 s, a speed ratio of 15.9 to 22.7, in the two-core CI run of commit
  f7a1b44 (note on the estimator, section Speed), still short of the 100 of the architecture.
- A structure must name its side state. The sample names the slowest one in the base library's
  tables, read once when the sample was written, and no code picks it at the structure's own load.
- The internal-node ramps are read at the first effective capacitance of the output. We have not
  measured how far the node moves with the load.
