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

Stage and driver-pin benches
----------------------------

``ustrip stage-bench`` holds the whole stage to ngspice. The reference deck holds the driver's extracted
netlist with its side pins and initial phase from the cell file, the full RC network of the net, and the
extracted receiver cell at every sink with its other inputs held. Where a row has free side pins, every
variant is an instance and the one slowest at the driver pin is the reference, as the characterisation
takes the slowest. A deck holds every stage of one arc up to 600 transistors, because ngspice's
subcircuit expansion grows with the square of the transistor count. The input slew is the geometric
middle of a grid interval of the arc's table, so the fit never saw it. References are kept in
``build/refs/stage`` under a hash of the deck with the model header and netlists taken by content, and
the fitted ramp is never in them, so a fault copy reuses them.

The played-back model is the fitted ramp behind ``Rd`` driving the same network in ngspice with no device
model, and it agrees with our solver within 0.03 ps, so its error against the reference is the driver
model's alone. The lumped table (the table at C_total, at the pin and at every sink) is what a
lumped-load STA reports today.

Each figure is the error over the larger of 5 % and 2 ps. ``stage`` is the worst far-end delay or slew
figure and ``driver_pin`` the worst driver-pin delay figure, both over the stages that are not listed as
misses. A stage whose model misses stands in ``signoff/pending`` as ``miss:stage:CELL/RELATED/PIN/EDGE/NET/AIM``
with its figures, is printed and left out of both figures. A listed stage that meets the bound in a run
is counted in a third figure, ``listed_passing``, which the sign-off holds at 0, so its row must go.

On the CI sample (130 stages of 11 arcs on 8 nets, ``ustrip stage-bench`` at e2912f7, and the sign-off's
own run in CI at c8e5f22), 17 stages miss and are listed, and the other 113 give ``stage`` 0.942 and ``driver_pin`` 0.901. On the full set (2100 stages
of the 11 arcs on all 54 nets at two input slews, ``reports/stage.md``), 477 miss, every arc somewhere,
and the other 1623 give 0.999 and 0.961. The misses fall in two classes.

* On the 2000 um shielded nets the far-end slew is 10 to 16 % slow and the driver pin about 5 % fast
  (dfrtp_4 CLK to Q fall on ``m2_min_2000_shielded``: 909 ps against 782 ps). The played-back ramp gives
  the same far end, so one ``Rd`` for the whole edge is the limit: the transistors drive the wire's tail
  harder than the slope of slew over load suggests. The current-source driver of the next release is the
  fix.
* On short nets where receiver pins are a large share of the load, falling edges are 6 to 8 % slow, and
  the lumped table misses the same way. The receivers take less charge before their threshold than
  their pin capacitance.

Receiver loads
--------------

Every input pin carries two receiver capacitances for each edge (``receiver_capacitance1_rise`` and its
twins): C1 is the charge up to the input's delay threshold over the swing to it, and C2 the charge from
there until the cell settles over the rest. Our solver takes a sink load that changes from C1 to C2 at
the threshold. The stage report solves every stage on a tree again with each stage's fitted ramp and
four sink loads. No load wins on every tree: C1 alone brings ``clk_tree_4`` (clkbuf_4 sinks) inside the
bound and moves the slew of ``ring_fan_8`` (clkinv_2 sinks) out, and C1 then C2 does the reverse. The
model therefore keeps the Liberty ``capacitance`` as its receiver load, and the two figures stay in the
Liberty for tools that take them.
