Reduced models of the coupled pair
==================================

Design
------

The estimator never solves the full coupled pair in the time domain. It reduces the pair to small
RC circuits whose moments match those of the full network, and solves those circuits in closed
form. This note covers steps 1, 4 and the closed-form responses of step 5 of the estimator, as
described in "An Efficient Algorithm for Calculating the Worst-case Delay due to Crosstalk",
Sections 4.1 and 4.4. The code is in ``zelign/estimate/reduction.py`` and ``zelign/estimate/response.py``.

The input is a network in MNA form. G and C are n x n and symmetric, ground is the reference and is
not a node, ground capacitances sit on the diagonal of C and coupling capacitances appear as
negative off-diagonal entries. The victim and aggressor driver pins are the ports.

Moments
-------

We split the nodes into ports p and internal nodes i. With the ports voltage-driven, the internal
voltages are V_i(s) = X(s) V_p(s) with X(s) = sum X_k s^k, and Gaussian elimination gives the X_k
order by order:

* G_ii X_0 = -G_ip
* G_ii X_1 = -C_ii X_0 - C_ip
* G_ii X_k = -C_ii X_(k-1) for k of 2 and more

The port admittance Y(s) = sum Y_k s^k then follows as

* Y_0 = G_pp + G_pi X_0, which is zero when no port has a DC path to ground or to another port
* Y_1 = C_pp + G_pi X_1 + C_pi X_0
* Y_k = G_pi X_k + C_pi X_(k-1) for k of 2 and more

Row j of X_k, column d, is moment k of the voltage transfer from port d to internal node j with the
other ports shorted. We keep the usual sign convention, so m_1 is minus the Elmore delay at a node
that the driven port charges, and positive at a node that only couples to it.

.. list-table::
   :header-rows: 1

   * - function
     - returns
   * - ``admittance_moments(G, C, ports, order)``
     - [Y_1, ..., Y_order], each len(ports) x len(ports)
   * - ``driving_point_moments(G, C, port, order)``
     - [y_1, ..., y_order] of one port, for the pi load of step 2
   * - ``transfer_moments(G, C, ports, driven, node, order)``
     - [m_0, ..., m_order] of V_node / V_driven
   * - ``matched_moments(G, C, victim, aggressor, node)``
     - the seven moments that the node-specific models use, by name

Elimination needs G_ii to be nonsingular, so a network with an internal node that has no DC path to
a port raises an error.

One-stage network and pi load
-----------------------------

The one-stage network of Section 4.1 is port 1 -R1- n1 [C1] -Cc- n2 [C2] -R2- port 2, where [C] is a
capacitance to ground. Driving one port with the other shorted, the first-order currents are C1 + Cc
in R1 and Cc in R2, and the second moment of an admittance is minus the sum of R I^2 over the
resistors. That gives Equation 3 of the paper as printed:

* y11_1 = C1 + Cc, y12_1 = -Cc, y22_1 = C2 + Cc
* y11_2 = -(R1 (C1 + Cc)^2 + R2 Cc^2)
* y22_2 = -(R1 Cc^2 + R2 (C2 + Cc)^2)

The capacitances follow from the first moments. With A = y11_1, B = y22_1, p = -y11_2 and
q = -y22_2, the resistances are

* R1 = (p B^2 - q Cc^2) / (A^2 B^2 - Cc^4)
* R2 = (q A^2 - p Cc^2) / (A^2 B^2 - Cc^4)

``one_stage(Y1, Y2)`` returns R1, R2, C1, C2 and Cc and raises ``ReductionError`` when any of them is
not positive.

``pi_model(y1, y2, y3)`` gives the O'Brien and Savarino pi load C_near -R- C_far from three
driving-point moments, with C_far = y2^2 / y3, R = -y3^2 / y2^3 and C_near = y1 - C_far.

Node-specific models
--------------------

Both models of Section 4.4 use one topology, which keeps X on the victim side:

::

    driven port -R_driven- driven node [C_driven] -Cc- held node [C_held] -R_held- held port -R_term- ground

The driven port takes an ideal source (the two-piece driving-point waveform). The held port is
terminated by R_term, which the caller gives at solve time. R_term is R_D(T_X) of the victim driver
in the aggressor model, and the aggressor driver's resistance in the victim model.

Aggressor model
~~~~~~~~~~~~~~~

The aggressor port a is driven and the victim port v is held, so R_a, C_a, Cc, C_x, R_v are R_driven,
C_driven, Cc, C_held and R_held. A step at a with v shorted sends a first-order current Cc through
Cc and R_v, so m_1 of the held node is +R_v Cc.

.. list-table::
   :header-rows: 1

   * - X
     - matched equations
     - output
   * - far end
     - y_aa1 = C_a + Cc, y_av1 = -Cc, y_vv1 = C_x + Cc, y_aa2 = -(R_a (C_a + Cc)^2 + R_v Cc^2), m_1(V_X) = R_v Cc
     - held node
   * - near end
     - y_aa1, y_av1, y_vv1, y_aa2 and y_vv2 = -(R_v (C_x + Cc)^2 + R_a Cc^2), the one-stage network
     - held port, R_term / (R_v + R_term) of the held node

At the far end R_v = m_1(V_X) / Cc and R_a = (-y_aa2 - R_v Cc^2) / (C_a + Cc)^2.

Victim model
~~~~~~~~~~~~

The victim port v is driven and the aggressor port a is held, so R_1, C_x, Cc, C_n, R_2 are R_driven,
C_driven, Cc, C_held and R_held.

.. list-table::
   :header-rows: 1

   * - X
     - matched equations
     - output
   * - far end
     - y_vv1 = C_x + Cc, y_va1 = -Cc, y_aa1 = C_n + Cc, m_1(V_X) = -R_1 (C_x + Cc), y_aa2 = -(R_2 (C_n + Cc)^2 + R_1 Cc^2)
     - driven node
   * - near end
     - the one-stage network
     - driven port, which is the driving-point waveform itself

At the far end R_1 = -m_1(V_X) / (C_x + Cc) and R_2 = (-y_aa2 - R_1 Cc^2) / (C_n + Cc)^2.

We first tried y_vv2 = -(R_1 (C_x + Cc)^2 + R_2 Cc^2) as the fifth equation of the far-end victim
model. It needs a negative R_2 on every pair we build. R_1 (C_x + Cc)^2 is the far-end Elmore delay
times the total victim capacitance, about R C^2 / 2 for a distributed line, while -y_vv2 holds only
about R C^2 / 3 from the victim line and R Cc^2 / 3 from the aggressor line. On the ten-segment met2
pair (0.9 Ohm/um, 0.04 fF/um to ground, 0.08 fF/um coupling, 4.5 fF pins) R_2 comes out at -54, -86
and -118 Ohm at 400, 1200 and 2000 um. The victim port is driven by an ideal source, so y_vv2 does
not reach V_X at all. We match y_aa2 instead, which sets the held side that does shape V_X, and the
model is then realisable at all three lengths (R_2 of 103, 288 and 474 Ohm). In both far-end models
m_1(V_X) now fixes the resistance on the side of X, and y_aa2 fixes the other.

Where we differ from the paper
------------------------------

* Section 4.4 prints the aggressor model's equations with m_2(I_v), the cross moment y_av2, where we
  match y_vv1. Its printed y_av2 = R1A C1A C2A + R1A C2A^2 + R2A C2A (C2A + C3A) is the cross moment
  of our topology, with C2A the coupling, C3A the aggressor ground, C1A the victim ground, R2A on the
  aggressor side and R1A on the victim side (``test_paper_aggressor_equations_on_our_topology``). We
  take C_x from y_vv1 so that the held side keeps the whole victim line capacitance, which sets how
  fast R_term drains the noise.
* The printed m_1(V_X) = -R2A (C2A + C3A) is the first moment of the aggressor-side internal node.
  For X on the victim side, the moment is +R1A C2A, which is the equation we match.
* The paper gives no equations for the victim model. Ours are above, with y_aa2 in place of y_vv2.
* Equations 2 and 3 of Section 4.1 agree with our derivation.

Closed-form responses
---------------------

A reduced model, or any RC network, is the system C dv/dt + G v = B u(t) + D du/dt. D is non-zero
only where an ideal source drives a node with capacitance, which the full network can have and the
reduced models do not. C must be positive definite and G nonsingular, or ``ResponseError`` is
raised.

The generalised eigenproblem G phi = lambda C phi gives real rates lambda_j and shapes phi_j with
phi^T C phi = I, so each mode obeys z_j' = -lambda_j z_j + (phi_j^T B) u + (phi_j^T D) u'. Each PWL
source is linear between its breakpoints and flat before the first and after the last. The state
starts at the DC solution of the first values, z_j = (phi_j^T B) u(0) / lambda_j. Between one
breakpoint or sample time and the next, u is linear, so the mode moves exactly to

* z_j exp(-y) + d (1 - exp(-y)) / lambda_j + s (y - 1 + exp(-y)) / lambda_j^2

with y = lambda_j h over the interval h, d the mode's drive at its start and s the slope of the
drive. ``pwl_modes`` in ``zelign/estimate/varying.c`` steps through the breakpoints and the sorted
sample times this way, and keeps the three factors of the last interval, which the samples of an
even axis mostly repeat. The 2 x 2 systems of the reduced models use a closed-form eigensolution.

.. list-table::
   :header-rows: 1

   * - function
     - use
   * - ``response(system, sources, times)``
     - outputs of a ``LinearSystem``
   * - ``network_system(G, C, sources, terminations)``
     - a full MNA network with sources behind resistances (0 for an ideal source) and terminations,
       with all node voltages as outputs
   * - ``model_response(model, r_term, sources, times, r_source=0)``
     - V_X of a reduced model, R_term set per call
   * - ``crossing(times, values, level, which)``
     - first or last crossing of a level, linear between samples, an error when there is none

The tests hold these responses to a Radau integration with a relative tolerance of 1e-10 on the
full ten-segment pair (with resistive and with ideal sources) and on the reduced models, within
0.1 uV.

Cost of the 2-moment aggressor model
------------------------------------

We compare the peak noise at X from the aggressor model with that of the full network, both solved
by ``response``. The aggressor input is a 0 to 1.8 V ramp of 200 ps (the tt nominal voltage read
from the kit's Liberty) from an ideal source behind 1 kOhm, and the victim driver pin is held by
2 kOhm. Column "behind 1 kOhm" puts the same source and resistance in front of the reduced model,
and column "driving point" drives the reduced model with the full network's own waveform at the
aggressor pin. The pair is the met2 pair described above, and the table comes from
``pytest -s tests/test_response.py::test_peak_noise_table``.

.. list-table::
   :header-rows: 1

   * - length
     - X
     - full network
     - behind 1 kOhm
     - error
     - driving point
     - error
   * - 1200 um
     - far end
     - 610.69 mV
     - 600.65 mV
     - -1.64 %
     - 599.39 mV
     - -1.85 %
   * - 1200 um
     - near end
     - 473.35 mV
     - 483.12 mV
     - +2.06 %
     - 486.49 mV
     - +2.78 %
   * - 2000 um
     - far end
     - 639.96 mV
     - 625.29 mV
     - -2.29 %
     - 628.47 mV
     - -1.80 %
   * - 2000 um
     - near end
     - 427.49 mV
     - 445.30 mV
     - +4.17 %
     - 451.89 mV
     - +5.71 %

The models underestimate the far-end peak by about 2 % and overestimate the near-end peak by 2 to
6 %, and the error grows with length. The near-end model is the one-stage network of Section 4.1,
which matches y_av1 but not y_av2.
