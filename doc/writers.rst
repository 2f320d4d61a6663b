SPEF, SDF and the peer timing
=============================

Our figures reach the user's tools as three files of one design: a Verilog netlist of the instances,
a SPEF of the wires and an SDF of the stage delays. The stage bench's stages of one input-slew target
make one design. Each driver arc on each net gets an input port, the driver and a receiver cell at
every sink of the net, named after the arc and the net:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - name
     - what it is
   * - ``clkinv_2_A_Y_m2_2x_100_open``
     - the wire, from the driver pin to every sink pin
   * - ``clkinv_2_A_Y_m2_2x_100_open_in``
     - the input port on the related pin
   * - ``clkinv_2_A_Y_m2_2x_100_open_driver``
     - the driver
   * - ``clkinv_2_A_Y_m2_2x_100_open_r0``
     - the receiver at sink ``r0`` of the network

The driver's other inputs are tied to the level of the first truth-table row that holds one, and low
where every row leaves the pin free. A receiver's other inputs are tied as the stage bench holds them.
A tie on a flop's or latch's data pin blocks none of its clock arcs in OpenSTA, which carries no
constant through storage. An open clock pin would do harm: OpenSTA starts an unclocked clock-to-Q path
there, which outruns the clear arc of dfrtp_4 (read back on ``dfrtp_4_RESET_B_Q_m2_2x_100_open``).
The code is in ``src/spef.rs``, ``src/sdf.rs`` and ``src/studies/peer.rs``.

Names
-----

A name is kept in one canonical form, with any backslash escape dropped, so ``clk[0]`` and
``clk\[0\]`` are the same name. SPEF and SDF write every character outside letters, digits and ``_``
with a backslash (``a.b`` becomes ``a\.b``), and Verilog takes such a name as an escaped identifier
(``\a.b``). OpenSTA reads all three back to one network name. Two names of a design that share a
canonical form fail with both names, and so do whitespace, control and non-ASCII characters.

SPEF
----

The SPEF follows IEEE 1481 with ``*T_UNIT 1 PS``, ``*C_UNIT 1 FF``, ``*R_UNIT 1 OHM`` and
``*L_UNIT 1 HENRY``, a name map of every port, wire and instance, and one ``*D_NET`` a wire. Its total
is the wire's capacitance without pins. ``*CONN`` gives the driver pin as ``O`` and each sink pin as
``I`` with ``*L``, the pin capacitance of our Liberty. ``*CAP`` and ``*RES`` hold the distributed
network of ``ustrip wires`` node by node. The driver node and each sink node are written as their pins
and every other node as ``*net:k``. Values are decimals of nine significant digits.

SDF
---

The SDF follows OVI 3.0 with ``TIMESCALE 1ps`` and values to 1 fs, each written as a min:typ:max
triple of one value. The ``IOPATH`` of each driver holds the table delay at Ceff of each output edge,
with ``(posedge CLK)`` on an edge-triggered arc and ``()`` for an edge the arc lacks (the clear arc of
dfrtp_4 has only a falling Q). Each ``INTERCONNECT`` from the driver pin to a sink holds the far-end
delay less the ``IOPATH``, so OpenSTA's arrival at the sink is the far-end delay that the stage bench
judges. A negative or non-finite value fails with the wire's name.

A worked net
------------

clkinv_2 drives ``m2_2x_100_open`` (100 um of double-width met2 to one clkinv_2) from an input slew of
104.3 ps, in the design of the CI sample (``ustrip read-back`` at 231578a, in
``build/read-back/tt/100ps``). In the SPEF, the wire is ``*115``, the driver ``*504`` and the
receiver ``*505``:

.. code-block:: text

   *D_NET *115 8.2334264
   *CONN
   *I *504:Y O *D sky130_fd_sc_hd__clkinv_2
   *I *505:A I *L 5.5160222 *D sky130_fd_sc_hd__clkinv_2
   *CAP
   1 *504:Y 0.0561911018
   3 *115:2 0.256407652
   4 *115:3 0.4004331
   ...
   *RES
   2 *504:Y *115:2 13.7923291
   3 *115:2 *115:3 2.23090209
   ...

The total is the 8.233 fF of wire that Magic extracts, and 5.516 fF is the pin capacitance of clkinv_2
A in our Liberty. In the SDF:

.. code-block:: text

   (IOPATH A Y (93.320:93.320:93.320) (87.327:87.327:87.327))
   (INTERCONNECT clkinv_2_A_Y_m2_2x_100_open_driver/Y clkinv_2_A_Y_m2_2x_100_open_r0/A (0.816:0.816:0.816) (0.817:0.817:0.817))

93.320 ps is the table delay of the rising Y at the stage's Ceff, and 93.320 + 0.816 = 94.136 ps is our
far-end delay of that edge at ``r0``. The SDF session reads 94.136 ps as the arrival at
``clkinv_2_A_Y_m2_2x_100_open_r0/A``.

Read-back
---------

``ustrip read-back`` writes the three files of every slew target of the stage set and reads them in two
OpenSTA sessions (``tcl/stages.tcl``), because an SDF annotation overrides what OpenSTA computes from
the SPEF. Both read our Liberty and the Verilog, and a warning or error line from either fails.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - session
     - what is compared
     - bound
   * - SDF
     - arrival at every driver pin and sink against our driver-pin and far-end delays
     - 0.1 ps (``sdf_arrival`` is the worst difference over it)
   * - SPEF
     - OpenSTA's wire delay (sink arrival less driver-pin arrival, dmp_ceff_elmore) against our
       solver's (far-end crossing less its driver-pin crossing), sink by sink
     - 25 % or 1 ps, whichever is larger (``spef_wire``)

The SPEF bound is one of our own and has a measured reason. Over the full stage set
(``ustrip read-back --full`` at 1fae311), dmp_ceff_elmore's wire delays lay from -18.5 % to +2.0 % of
ours on the 1840 sinks whose wire delay is over 5 ps. A run of the same command with the session set
to arnoldi, made on the working tree before 5dbbf0b and not kept, gave -1.0 % to +28.1 %, so the
session uses OpenSTA's default calculator, which is also the one users run. A wire written in
kilo-ohms under the ohm unit comes out a thousand times too fast and lands at four times the bound.
The planted fault ``spef_kohm`` fails 498 of 593 wire delays of the CI sample, on the 500 um and
2000 um wires and the trees, and none on the 20 um and 100 um wires or on ``clk_tree_4``, whose wire
delays are under the 1 ps floor (``ustrip read-back`` with the patch applied, at e0d6265). The CI
sample gives ``sdf_arrival`` 0.009 (the worst arrival 0.0009 ps off) and ``spef_wire`` 0.733
(``reports/read_back.md``).

The hand check (``ustrip hand-check --net``) writes a made-up net of three nodes (2 fF on the driver
pin, 400 ohm, 30 fF, 600 ohm and 3 fF at the sink) and has OpenSTA read it. The Elmore delay that
OpenSTA finds from the SPEF is held to the closed form within 1e-4 (OpenSTA keeps single precision),
its pi to our reduction of the same net within 1e-3 of the total capacitance, and the SDF arrivals to
the written values and their sums within 1 fs. At e0d6265 the Elmore delay
agrees to 3.5e-8 of itself, the pi to 2.7e-9 and the arrivals to 6e-6 ps.

Four habits of OpenSTA 3.1.0 shape the script:

- The first ``read_liberty`` sets the command units, so ``set_cmd_units`` comes after it.
- The clear and preset arcs are timed only with ``sta_preset_clear_arcs_enabled`` set.
- ``get_property`` of an arrival crashes before timing is updated, so ``sta::find_timing_cmd`` runs first.
- A latch output's slew and wire delays come only from the enable arc. Behind dlxtp_1's D to Q, with
  GATE tied high, OpenSTA gives Q a slew of 0 and every sink the arrival of Q. Those SPEF wire delays
  are printed and not judged, and the row ``opensta:latch-d-to-q`` stands in ``signoff/pending``.

Peer timing
-----------

``ustrip peer-timing`` times the stages of the stage bench in five OpenSTA configurations and holds
each, and our own model, to the same ngspice references (the extracted driver, the full RC network and
a receiver cell at every sink). The references come from ``build/refs/stage``, which the stage bench
fills.

.. list-table::
   :header-rows: 1
   :widths: 30 15 30 25

   * - model
     - Liberty
     - net
     - calculator
   * - USTRIP
     - ours
     - full RC network
     - Thevenin ramp at Ceff, our solver
   * - kit, lumped
     - kit
     - wire capacitance on the net, the kit's pin capacitances
     - dmp_ceff_elmore
   * - kit, SPEF
     - kit
     - our SPEF
     - dmp_ceff_elmore and arnoldi
   * - ours, SPEF
     - ours
     - our SPEF
     - dmp_ceff_elmore and arnoldi

Where the kit's lumped load lies past the last load index of the kit's table (about 396 fF on
clkinv_2), OpenSTA extrapolates, and the report counts those stages net by net. The report is not
bounded. ``reports/peer_timing.md`` is the full set's (``ustrip peer-timing --full`` at 1fae311,
1912 stages).

The kit's tables differ from our extracted cells before any wire is added, so the kit rows carry that
gap too. The load model's own share shows in the gap between the lumped and the SPEF timing on the
kit's tables. On the 2000 um wires the lumped far-end delay is early on every stage, by -19.3 % to
-0.4 % of the ngspice value (median -4.4 %), because the lumped load leaves out the wire's own delay,
which outweighs the slower driver edge that the whole capacitance gives. On ``cg_trunk_16`` the two
lie within 1.7 % of each other. Against ngspice, the lumped timing with the kit's Liberty lies from
-22.0 % to +6.2 % on the far-end delay of the 2000 um wires (median -7.8 %) and from -18.1 % to
+9.9 % on ``cg_trunk_16`` (median -4.1 %), where USTRIP lies from -1.3 % to +4.3 % and from -0.1 % to
+3.3 %.
