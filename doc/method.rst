Characterisation method
=======================

A cell is characterised from its truth table. ``cells/CELL.toml`` lists the pins, the function of each
output and, for each Liberty timing arc, rows of pin states. We extract the kit's layout of the cell with
Magic (capacitance only, flat, ports in the kit's SPICE order) into ``build/extracted/CELL.spice``, and
that netlist is both what we simulate and what the sign-off simulates again.

Cell files
----------

A state is ``0``, ``1``, ``R`` (rises once), ``F`` (falls once), a pulse sequence such as ``RF``, or
``x`` for a free side pin. A free side pin is simulated at both levels and the slower result kept, so a
delay is the worst over the states that its ``when`` allows. For example, the ring stage:

.. code-block:: toml

   [[arc]]
   kind = "combinational"
   related = "A"
   pin = "Y"
   sense = "negative_unate"
   rows = [ { A = "R", Y = "F" },
            { A = "F", Y = "R" } ]

An arc may carry ``init``, an initial phase that sets the stored state by clock or reset pulses before
the edge, never by ``.ic`` on internal nodes. It is one table for every row or a list with one table a
row. The CLK to Q arc of dfrtp_4, for example, clears Q with a RESET_B pulse before the rising row and
clocks a 1 in before the falling row:

.. code-block:: toml

   init = [ { RESET_B = "FR", D = "1", Q = "0" },
            { CLK = "RF", D = "1", RESET_B = "1", Q = "1" } ]
   rows = [ { CLK = "R", D = "1", RESET_B = "1", Q = "R" },
            { CLK = "R", D = "0", RESET_B = "1", Q = "F" } ]

The pulses of an initial phase are 1 ns apart with 50 ps edges. One step after the last of them every
pin moves to its level for the row, and the edge comes one step later. An output named in the initial
phase must then lie within 10 % of VDD of its level, and the supply must draw less than 1 uA, or the
point fails. Measures start at the edge, so the pulses before it are never taken for it. A test runs
this arc on the extracted dfrtp_4 (``tests/cases/dfrtp_4_clk_to_q.toml``). Leakage of a state that only
an initial phase can set is not built yet.

Every row must give a state for each input, the related pin must switch, and in a delay arc only the
related pin and the output may switch. A row that breaks a rule is an error that names the cell, the
arc and the row.

Decks and measurement
---------------------

The decks in ``decks/`` are SPICE templates whose ``{name}`` fields the program fills in. SPICE
expressions in them use quotes, so that a brace is always a field. Each deck prints ``point = LABEL``
before the results of a point and the results as ``name = value`` lines, which is all the program
reads. A line saying that a measure failed fails the point it stands under, by name.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figures
   * - ``delay.sp``
     - delay, slew and supply charge of every row, one instance and one supply a row, over a list of
       (slew, load) points
   * - ``capacitance.sp``
     - charge into an input pin on its rise and its fall, at the second index slew
   * - ``leakage.sp``
     - supply power of every static state from an operating point
   * - ``capacitance_check.sp``
     - hand check of pin capacitance: one pulse through an ammeter, integrated over 4 ns a half
   * - ``energy_check.sp``
     - hand check of internal energy: one edge of each row at the middle grid point, the supply charge
       integrated over at least 10 ns after the edge
   * - ``leakage_check.sp``
     - hand check of leakage: supply current of each static state at an operating point, times VDD

The hand checks run after characterisation (``ustrip hand-check``) and read the written Liberty back.
Their bounds are our own, because the sign-off compares these figures only within a factor of 1.35:
3 % on pin capacitance, 10 % on internal energy and 10 % on leakage.

Every deck runs at gmin 1e-15, and the sign-off is given the same option. At ngspice's default of
1e-12 the gmin conductances carry most of the leakage of a small cell: clkinv_2 with A low shows 6.59 pW
at 1e-12 and 0.116 pW at 1e-15, as the sign-off's own leakage runs of this release report.

Thresholds, the slew derate and the units are read from the header of the kit's Liberty for the corner
and written unchanged into ours. The input is a straight ramp whose 0 to 100 % time is the table slew
divided by the slew thresholds' span, times the derate.

The internal energy of an edge is the supply energy from the input edge to the end of the run, less the
leakage over that window, less ``C_load * VDD^2`` on a rising output. The leakage term uses the supply
current before the edge, which is a few pW against energies of fJ. A slow input into a light load gives
a negative delay (the output crosses before the input does), and such entries are kept.

Index grid
----------

The base grid has 9 slews, log spaced from 5 ps to 3 ns, and 9 loads, log spaced from 0.5 fF to the load
at which the slower output edge reaches 3 ns at the first slew. That load comes from a straight line
through runs at 200 and 600 fF. We then simulate the centre of every grid cell, and where the bilinear
delay or slew misses that run by more than 2.5 % or 1 ps, the row and column through the centre are
added. The centres are checked again until none misses or both axes hold 14 points. Each round is split
into 8 ngspice runs whatever the core count, so every machine simulates the same decks.

Constraints (not built yet)
---------------------------

These rules hold for the constraint decks of the sequential cells. The cases behind them are rows 10 to
13 of the design review.

* Offsets are signed. A search starts from -2 to +2 ns, simulates both ends, doubles the window up to 3
  times until the outcome differs, and then halves it 14 times. A point that is never bracketed fails.
* Setup and recovery of a flip-flop: the offset at which clock-to-output delay is 10 % above its value
  with the data edge 5 ns earlier.
* Latch setup (dlxtp_1): the offset at which D to Q delay is 10 % above its value with D 5 ns earlier,
  and Q must still settle to the new D.
* Clock-gating setup and hold (dlclkp_2): with the gate disabled, an offset passes only if GCLK stays
  below 10 % of VDD through the whole CLK high phase.
* Removal (dfrtp_4): RESET_B rises after CLK with D = 1, and the limit is the smallest offset at which Q
  stays below 10 % of VDD throughout.
* Every constraint kind and edge is checked at one point by a separately written deck: just inside the
  written value must pass and just outside must fail. Minimum pulse width is checked the same way.

Test wires (not built yet)
--------------------------

The signal net of a wire layout is split at the placed cells. Only the kit cell's own shapes are folded
into its pin node, because the cell netlist already holds their capacitance. Routing and vias that we
add over a cell keep their R and C. One short net checks this: its folded wire capacitance must equal
the full extraction less the extraction of the cells alone (row 14 of the design review).
