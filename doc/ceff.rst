Driver model and effective capacitance
======================================

A driver arc's tables give delay and slew into a lumped capacitor. A real net shields part of its
capacitance behind wire resistance, so the driver sees less than the total, and the far end sees a
slower edge than the table's. We model the driver of each arc and edge as a Thevenin source: a voltage
ramp that starts ``t0`` after the driver's input crossing and lasts ``dt``, behind a resistance ``Rd``.
The code is in ``src/ceff.rs``.

Fitting the ramp
----------------

Everything is written in progress from the starting rail (0) to the final one (1), so a falling edge
uses the same formulas as a rising one with its thresholds mirrored. For sky130 the delay threshold is
0.5 and the slew thresholds are 0.2 and 0.8 for both edges.

``Rd`` comes from the slope of the edge's own slew table over load, in the load interval that holds the
operating point and at the stage's input slew. A single pole's slew between the thresholds is its time
constant times ``ln((1 - lower) / (1 - upper))`` (``ln 4`` for 20 to 80 %), so

.. code-block:: text

   Rd = (d slew / d C) * derate / ln((1 - lower) / (1 - upper))

With ``Rd`` fixed, ``dt`` is found by bisection so that the ramp into the lumped load gives the table's
slew, and ``t0`` then places the output's delay crossing at the table's delay. The response of a ramp
into a capacitor is closed form, so the fit reproduces the table to rounding (the hand check asks for
0.1 % through our solver). Where the exponential alone is already slower than the table's slew, no ramp
fits: ``dt`` is set to 0, the stage is flagged and its figures are still printed. A ``t0`` may be
negative (a slow input into a light load has a negative delay). The solver's source is then moved to
start at 0 and every delay is counted from the moved input crossing.

The Ceff loop
-------------

The loop starts at the net's total capacitance ``y1`` (receiver pins included). Each iteration looks up
delay and slew at ``Ceff``, fits the ramp there, drives the pi model (``C_near``, ``R``, ``C_far``) with it
in closed form, and takes as the new ``Ceff`` the capacitance that holds, at the threshold, the charge
that the pi has taken by the moment its near node (the driver pin) crosses the delay threshold:

.. code-block:: text

   Ceff = (C_near * p_near(t_x) + C_far * p_far(t_x)) / p_delay

The pi's two node responses are sums of two decaying modes, each the projection of the starting state on
an eigenvector of the 2 by 2 system, and a ramp response is the step response integrated over ``dt``. A
pi with no resistance is one capacitance, and a pi with no near capacitance (a single RC) is one pole of
``(Rd + R) C_far`` with the driver pin as a divider. A lumped reduction gives ``Ceff`` equal to its
capacitance at once.

The loop stops when ``Ceff`` moves by less than 0.01 % of itself, and a stage that has not stopped after
50 iterations fails by name. A lookup outside the table's grid fails the stage, never an extrapolation.
The driver-pin delay of the stage is the table delay at the final ``Ceff``, which is the ``IOPATH`` that
SDF will carry. The far-end delays and slews come from our solver driving the full network (not the pi)
with the ramp fitted at the final ``Ceff``.

Hand checks
-----------

``ustrip hand-check --net`` runs these for both edges of clkinv_2 A to Y, at 100 ps input slew, off the
table's grid.

.. list-table::
   :header-rows: 1

   * - check
     - reference
     - bound
   * - Ceff of a pure capacitance (390 fF)
     - the capacitance
     - 0.5 %
   * - Ceff of a pi of 80 fF, no resistance, 390 fF
     - 470 fF
     - 0.5 %
   * - Ceff of a pi of 80 fF, 1.5 kohm, 390 fF
     - the charge that our solver delivers through ``Rd`` into the same pi, up to the driver pin's delay
       crossing, over the swing to the threshold
     - 0.5 %
   * - the fitted ramp into 47 fF
     - the table's delay and slew there
     - 0.1 %

A unit test fits a rising ramp from falling tables that differ by a fifth and sees the ramp check fail,
and another swaps ``C_near`` and ``C_far`` and sees the charge disagree by more than ten times the bound.
