Base library
============

Design
------

``zelign characterise``, and the characterise stage of ``zelign run``, write one NLDM library for
each corner, ``build/lib/CORNER/zelign_hd_CORNER.lib``, for the six drivers
``sky130_fd_sc_hd__inv_2``, ``__buf_8``, ``__nand3_2``, ``__a21oi_2``, ``__mux2i_1`` and
``__xor2_1``. Every number in it comes from our own ngspice runs of the netlists that
``signoff extract`` writes. Thresholds, units and nominal conditions are read from the header of the
kit's Liberty for the corner, and nothing else is taken from it. The estimator's step 2 reads this
library, and use case 3 ships it. The code is in ``zelign/library/characterise.py``, with the cell
logic in ``zelign/kit/cells.py``.

For each cell we write:

.. list-table::
   :header-rows: 1

   * - file
     - content
   * - ``build/lib/CORNER/zelign_hd_CORNER.lib``
     - the library, one timing group for each pin, or for each sense of a non-unate pin
   * - ``build/CORNER/arcs/CELL.json``
     - delay and slew tables of every arc and side state, pin capacitance, the second capacitance
       run, and the grid's rounds, transients and worst mid point
   * - ``build/CORNER/internal/CELL.json``
     - 50 % time and slew of every internal node that moves in an arc, over the same grid
   * - ``build/CORNER/waveforms/CELL.json``
     - time of each output waveform level of every arc and side state, over the same grid

The committed sample ``lib/zelign_hd_tt.lib`` is the tt library of the last ``zelign run``, and the
``[[rebuilt]]`` entry of ``signoff/zelign.toml`` holds it equal to the one that CI builds.

Arcs and timing groups
----------------------

An arc is a switching pin with one side state (the levels of the other inputs) in which the pin moves
the output. We find them from the cell's Liberty function in ``zelign/kit/cells.py``, and its sense
follows from the two output levels.

- A unate pin has one timing group without ``when``. Where it has several side states, each table
  entry is that of the state with the longest delay at that slew and load, and its slew is the slew
  of that same state. This is the state that the sign-off command takes for a group without
  ``when``.
- A non-unate pin (``A`` and ``B`` of ``xor2_1``, ``S`` of ``mux2i_1``) has one group for each sense,
  with the ``when`` and ``sdf_cond`` of the side states of that sense.
- The tables of every side state are kept in ``build/CORNER/arcs/``, so that the estimator can pick
  the slowest state at a structure's own load.

.. list-table::
   :header-rows: 1

   * - cell
     - arcs
     - timing groups
     - internal nodes that move
   * - ``inv_2``
     - 1
     - 1
     - none
   * - ``buf_8``
     - 1
     - 1
     - ``a_27_47`` in A
   * - ``nand3_2``
     - 3
     - 3
     - none
   * - ``a21oi_2``
     - 5
     - 3
     - none
   * - ``mux2i_1``
     - 6
     - 4
     - ``a_283_205`` in both senses of S
   * - ``xor2_1``
     - 4
     - 4
     - ``a_35_297`` in A with B at 0 and in B with A at 0

Sessions and grid
-----------------

One ngspice session for each cell and refinement round loads the models once and steps through every
arc, edge and point with ``alter``. The input is a straight ramp, which is also the sign-off
command's driver waveform. The cells run in a process pool, one worker a core, with the cells of most
arcs first.

- The first grid has 7 points in slew, geometric from 5 ps to 1.5 ns, and 7 in load, geometric from
  0.5 fF to 600 fF. Each round also runs the centre of every grid cell.
- A centre where linear interpolation of any table misses the measured value by more than 0.7 of
  the sign-off bound (5 % or 2 ps) splits its slew or load interval, or both, at the geometric mean,
  by which axis the curvature estimate blames. We hold the centres to 0.7 of the bound because the
  sign-off command's coarser time step moved grid values by up to 0.11 of the bound against ours.
- Rounds stop when no centre misses, or after 6 rounds. A group whose table still misses the bound
  itself is left out of the library and listed by name with its error.

The grid must hold the structures' range, and the stage fails where it does not. The largest load
that a structure puts on a driver is a 2000 um line with its coupling counted twice, as a victim
sees it with the aggressor moving against it, plus a receiver. We read the line data from the kit's
OpenRCX rules for the nominal corner. The capacitance per um comes from the tables ``OVER 0`` at
minimum width and spacing, and the resistance per um from the tables ``RESOVER 0`` of the same
rules. The structures' lines are built from these figures.

.. list-table::
   :header-rows: 1

   * - layer
     - resistance, Ohm/um
     - to ground, fF/um
     - coupling, fF/um
     - 2000 um with twice the coupling
   * - met1
     - 1.238
     - 0.0562
     - 0.1055
     - 534.3 fF
   * - met2
     - 1.238
     - 0.0521
     - 0.1045
     - 522.2 fF
   * - met3
     - 0.171
     - 0.0562
     - 0.1103
     - 553.4 fF

With the largest input capacitance of the six cells, 7.34 fF, the largest load is 560.7 fF, within
the grid's 600 fF. Ramps of 100 to 300 ps are Liberty slews of 60 to 180 ps with the kit's 20 % and
80 % thresholds.

Internal-node tables
--------------------

The estimator needs the waveform of every gate of a victim's output stage (design review R5). A
switch-level evaluation of the extracted netlist gives these.

- The output stage is every device whose channel connects to the output, directly or through other
  channels, but not through a rail. Its gates that are no port are the internal nodes. In
  ``mux2i_1`` the node ``a_283_205`` gates only two stacked devices that do not touch the output.
- ``node_levels`` finds the level of every net at given input levels from the channels that
  conduct, and fails where a net conducts to both rails, or where a gate or the output conducts to
  neither. A stack's inner net may float.
- An internal node goes into an arc's tables only where its level differs at the arc's two input
  levels. In ``xor2_1`` with B at 1, ``a_35_297`` stays at 0 V and A drives the output stage
  directly, so that arc has no internal-node table.

The same sessions measure each moving node's 50 % time after the input's 50 % time and its 20 to 80 %
slew, and check that it ends within 10 % of the rail that the logic evaluation gives.
``zelign/library/internal.py`` reads the tables and, given the netlist, fails where a node is not a
net of the cell or moves in other arcs than the tables say.

Output waveform tables
----------------------

Our estimator builds its driving-point waveforms from the shape of the output waveform that we
measure, in place of a straight ramp (design review C11). The same sessions measure, at every point, the last time at
which the output crosses each of 13 levels, given as shares of the swing from the starting rail.

.. list-table::
   :header-rows: 1

   * - levels
     - crossing of a rising output
     - crossing of a falling output
   * - 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98
     - share x VDD
     - (1 - share) x VDD

- Each time is kept relative to the output's crossing of the library's output threshold at that
  point, where the delay is measured. The threshold is 50 % at tt, so the 0.5 level is at 0 s there.
- A point whose times do not rise strictly with the level fails the session, as a missing level
  does.
- Every arc has its own tables, each side state apart, for both edges of the output. The file holds
  for each arc and edge a list over the slews of a list over the loads of the 13 times.
- The 98 % level lies past the stop time of the rising outputs of ``mux2i_1`` and ``xor2_1``,
  which is set for the 50 % time and the slew. Each transient therefore runs on past its stop time
  by 0.75 of its settling time (200 ps and the load through 40 kOhm). In the tt characterisation with
  the run-on, run alone outside CI on the code of commit ef13fbd, the latest 98 % crossing needed
  0.37 of it.
- The time step and the charge window stay those of the stop time. Against a tt characterisation of
  commit 78e47ea, run the same way, the run-on left the pin capacitance unchanged, and moved 6 of the 9,792 delay and slew entries of the arc tables and
  3 of the 1,992 of the internal-node tables, by 4e-5 of their value at most. The library stays
  well within the 1 % to which ``[[rebuilt]]`` holds the committed sample.

``zelign/library/waveforms.py`` reads the tables. ``WaveformTables.shape`` returns the 13 times at a
slew and load, each by bilinear interpolation, linear outside the grid, and reports a point outside
it. The reader fails where a field, an arc, an edge or a point is missing, where the levels differ
from ours, where a time is not a finite number, and where the times at a grid point or at the
interpolated point do not rise with the level.

Pin capacitance
---------------

Pin capacitance is the charge into the pin over its swing, for a rising and a falling input, at a
50 ps slew and 0.5 fF load, averaged over the pin's side states. The sign-off command compares it
only within a factor of 1.35, so a second session of ours measures it another way. It drives the pin
through a 2 kOhm resistor with a 150 ps slew into a 20 fF load, and integrates the voltage across the
resistor over its value. A pin whose two figures differ by more than 5 % leaves its cell out of the
library, listed by name with both figures.

Results
-------

CI run of commit cc6fbcf, ``.ci/run`` on a clean clone with two cores (``taskset -c 0,1``):

.. list-table::
   :header-rows: 1

   * - cell
     - rounds
     - grid, slew x load
     - transients
     - wall time, s
     - worst centre, of bound
     - pin capacitance, largest difference
     - kit median error
     - sign-off arcs, worst of bound
   * - ``inv_2``
     - 3
     - 12 x 13
     - 688
     - 16.6
     - 0.67
     - 0.02 %
     - 6.79 %
     - 0.06
   * - ``buf_8``
     - 2
     - 8 x 7
     - 212
     - 22.2
     - 0.67
     - 0.16 %
     - 6.71 %
     - 0.28
   * - ``nand3_2``
     - 2
     - 11 x 10
     - 1392
     - 83.9
     - 0.63
     - 0.41 %
     - 5.30 %
     - 0.28
   * - ``a21oi_2``
     - 3
     - 12 x 13
     - 3500
     - 186.8
     - 0.63
     - 0.33 %
     - 3.58 %
     - 0.47
   * - ``mux2i_1``
     - 3
     - 11 x 11
     - 3204
     - 169.8
     - 0.70
     - 0.74 %
     - 4.79 %
     - 0.26
   * - ``xor2_1``
     - 2
     - 10 x 10
     - 1680
     - 98.4
     - 0.66
     - 0.30 %
     - 9.34 %
     - 0.33

- The transients include the second capacitance session. The wall time is that of the cell's worker.
  The stage took 293.4 s on the two cores, within the five minutes of its budget.
- The worst centre is our own figure, the largest error of linear interpolation at a grid cell's
  centre over the sign-off bound of 5 % or 2 ps, from the field "grid" of ``build/tt/arcs/CELL.json``.
- The kit median error is the median of the relative difference between our tables and the kit's
  over the entries of ``models/reference.tt.csv`` that the sign-off command writes, for each cell.
  The sign-off command's own figure over all six cells is 5.54 %, against its bound of 10 %.
- The sign-off arcs column is the largest error of a delay against the slowest side state, or of a
  slew outside the range of the side states, over the bound of 5 % or 2 ps, from the arcs items of
  ``report.json``.
- The last two columns were computed from the sign-off command's output by a script outside the
  repository.

Sign-off
--------

In the same run, ``signoff run`` passed lock, rebuilt, liberty, logic, arcs (141 items) and reference
for all six cells, and ended with SIGNOFF OPEN. No cell or arc was left out of the library.

The kit's tables differ most from ours in the rising delay of ``inv_2``, whose median difference is
16.2 %, and in the rising slews of ``buf_8`` and ``xor2_1`` (12.0 % and 11.7 %). We characterise the
layout extracted with capacitance only, as the sign-off command simulates it, and we have not
measured how much of the difference the kit's own extraction explains.

Known weaknesses
----------------

- The second capacitance run keeps the definition of the first, charge over swing, and changes the
  drive, slew, load and measurement. It catches an error of scale, sign, edge or side state and a
  dependence on the conditions, but not a wrong definition.
- Internal nodes are measured with the library's rising thresholds. At tt the rising and falling
  thresholds are equal, and the deck is refused where they differ.
- The six cells take about 10,700 transients at tt, over three times the architecture's estimate
  of 3,000, because the multi-input cells have 3 to 6 arcs each and every round runs the centre of
  every grid cell. At about 0.05 s a transient the stage still fits the five minutes of its budget
  on two cores (Results).
- The run-on adds time steps at the largest step. In the same two runs, on six workers, the stage
  took 208 s with the run-on and 165 s without, and in the CI runs on two cores it took 267.4 s at
  commit e854a2a against 204.9 s at commit 78e47ea. The wall times in Results predate it.
