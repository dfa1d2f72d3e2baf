Characterisation method
=======================

We characterise each cell from its own layout. Magic extracts the kit's ``.mag`` view with the sky130A
technology, keeping coupling capacitance and no resistance, into ``build/extracted/CELL.spice``.
``signoff`` simulates that same file, so the netlist we characterise is the one that is judged.

Every simulation includes a model file of the corner, ``build/models/CORNER.spice``, and sets the
corner's supply and temperature. ``ipolate models`` writes it from the corner's process section of the
combined device models (``libs.tech/combined/sky130.lib.spice``). It keeps the section's ``.param`` lines,
its ``continuous/`` parameter files, ``models_global.spice`` and ``models_fet.spice``, and leaves out the
bipolar, diode, resistor, capacitor, SONOS and SRAM models that no standard cell uses. Loading the whole
section cost 8.26 CPU seconds a load, 57.3% of the CI sample's CPU on 8 workers, and the corner file
0.11 s, 2.3% (``make bench`` on runs ``20261220-9499949-sample-1`` and ``20261220-90d6697-sample-1``).
An include that the
writer neither keeps nor knows to be unused stops it, and so does a netlist device that the file does
not define, before any ngspice run. The whole library at tt_025C_1v80 came out the same with both includes
(``ipolate compare`` of runs ``20261220-9499949-characterise-1`` and ``20261220-7199925-library-1``, no
move on any of 12,468 points), and ``tests/test_corner_models.py`` holds one point of each locked corner
to the whole section. The corner name must agree with the default operating conditions of the kit's
Liberty for that corner, otherwise the run stops.

Header and stimulus
-------------------

Thresholds, slew derate, units and the driver waveform are read from the header of the kit's Liberty for
the corner. For sky130_fd_sc_hd they are 50% for delay, 20% and 80% for slew, a derate of 1, ns and pF.
The input edge is the header's ``normalized_driver_waveform`` interpolated at the table slew. Without a
waveform the input is a straight ramp whose slew thresholds lie ``slew * derate`` apart.

Arcs
----

Timing groups follow from each output's Liberty function. For every input we find the side states in
which it controls the output (the Boolean difference). An input that controls the output in one sense
gets one group holding every such side state. An input that controls it in both senses (the xnor2
inputs, the mux2i select) gets one group per sense, each with a ``when`` condition that is true exactly
on its side states.

Every side state of a group is simulated at every point. At each point the delay and the transition are
both taken from the state whose delay is the largest there (the first state listed wins a tie), so that a
written slew belongs to the arrival it is written with. Taking the larger slew of any state instead would
pair a delay with a slew of another state: for mux2i_2 A0 rising at 0.1225 ns into 7.35 fF the two states
give 90.96 ps with 60.24 ps and 80.61 ps with 67.84 ps
(``tests/test_characterise.py::test_mux2i_2_a0_slew_belongs_to_the_written_delay``). The run's manifest
records the state of each grid point (``slowest_states`` of each arc), and the characterisation report
lists every table whose slowest state changes across its grid.

Runs
----

A batch holds points of one cell, group, side state and input edge. It loads the models once and then
holds each point as an ``alter`` of the input source and the load, a ``tran`` and a ``write`` of a raw
file. Each ngspice process is single-threaded, and each worker has its own folder under
``build/runs/RUN/``.

Each refinement round waits for its slowest batch, so the points of a round are dealt into batches of
about equal cost, counted in transient steps (the stop time over the step limit). A side state's points
are split where they hold more than one worker's share of the round, but never into batches of fewer
than 3,000 steps, because starting a batch costs about as much CPU as that many steps. A least-squares
fit over the 116 batches of the library run ``20261220-7199925-library-1`` (8 workers, corner model
file) gave 0.53 CPU seconds a batch and 0.19 ms a step. With the whole model section the same fit had
given 5.6 CPU seconds a batch and 0.22 ms a step (41 batches of run ``20261220-966ceaf-characterise-1``),
and the floor was 25,000 steps. The costliest batches are started first.

* The stop time is the end of the input ramp, plus the kit's delay at that point, plus five Elmore time
  constants of the driver and load, plus three unloaded output slews. The driver resistance comes from
  the slope of the kit's slew table over its last load interval, divided by ``ln((1 - lower) / (1 - upper))``.
* A point whose output is not within 2% of its rail at the stop time runs again with the stop time
  doubled, at most twice. A point that is still unsettled, has no crossing, or whose run reports any
  ngspice error fails the whole run (see Failures and misses below).
* The step limit is a twentieth of the output slew that the kit's table gives at that point, between
  0.5 ps and 20 ps. The corners of the input ramp are breakpoints of its source, so the ramp needs no
  step limit of its own. Against the earlier limit (a twentieth of the faster of input ramp and kit
  slew) every delay and slew of the six cells at tt_025C_1v80 moved by at most 0.063 of the arc bound
  (mux2i_2 S, +1.17 ps on 373 ps), within our own bound of a tenth. That is ``ipolate compare`` of
  run ``20261220-6b9a23a-characterise-1`` (the code at 6b9a23a) with the library run
  ``20261220-966ceaf-library-1``, on the 10,968 points that both hold.

Measurement
-----------

Crossing times are found by linear interpolation between samples. The output search opens at the start
of the input ramp, so a negative delay is kept. The kit's table has one for o21ai_4 A2 rising at 1.5 ns
into 0.5 fF (about -18 ps), but on our C-only netlist that point gives +16.2 ps
(``tests/test_characterise.py::test_o21ai_4_slow_a2_edge_gives_a_negative_delay``, a listed miss). The last
crossing in the expected direction is taken, which passes over an early glitch. Slew is the time between
the slew thresholds divided by the derate.

Pin capacitance is the charge that the input source delivers over its own transition, from the start
to the end of the driver waveform, divided by the swing. It is taken at the middle breakpoints of the
kit's slew and load index, in the first side state of the pin's group. ``rise_capacitance`` and
``fall_capacitance`` come from the two edges and ``capacitance`` is their mean. Charge over the whole
run would make the two edges equal by construction, because both runs start and end in settled states.
A second simulation integrates the current through a sense source over the same window with ngspice's
own ``meas`` and must agree within 2% on each edge (``tests/test_pincap.py``).

Pin limits
----------

``default_max_transition`` is the header's own value (1.5 ns at every sky130_fd_sc_hd corner), so that
every file of a corner carries the same one. Each input pin gets ``max_transition`` at the largest input
slew in its tables. An output's ``max_capacitance`` is the load at which its slowest transition table, at
the largest input slew characterised, reaches ``default_max_transition``, capped at the last load index.
Its ``max_transition`` is the slew there. Because the row of a table at one slew is linear between load
breakpoints, OpenSTA's slew at that load is exactly the default, and a load just under it gives no
max-slew violation at a receiving input. The writer refuses an output whose ``max_transition`` exceeds
the default and an input whose ``max_transition`` is under it. The characterisation report puts each
pin's limits beside the kit's.

Taking the last load index instead left a2111o_1 at 1.864 ns, nand3b_1 at 1.561 ns and xnor2_1 at
1.528 ns where every input allows 1.5 ns (library of run ``20261220-923a6a6-library-1``). buf_8, whose
kit index runs to 5 pF and 5 ns, had also written ``default_max_transition : 5`` there, which conflicts
with the other files in a merged library.

Grid and refinement
-------------------

A table starts from the kit's index breakpoints for that arc, with the midpoint of the last interval of
each axis added (8 by 8 for the kit's 7 by 7). We then simulate the centre of every interval and the
midpoints of the edge intervals, and compare each with bilinear interpolation of the table. The arc bound
is 5% or 2 ps, whichever is larger.

* Where the error is over half the arc bound, the midpoint of that interval is added to one axis. For a
  point on an edge it is the axis that is off the grid. For a centre it is the axis with the larger
  interpolation error estimated from the table's second differences.
* Refinement stops after six rounds or at 20 breakpoints per axis, whichever comes first.
* A table whose worst verification error is then still over the full arc bound is a miss. Its cell is
  left out of the written library and is listed on ``signoff/pending`` with the measured error.

The limits were three rounds and 12 breakpoints until the library gained its other corners. With those,
buf_8 A rising missed between grid points at ff_n40C_1v95. At 4.19 ns and 0.118 pF, where the delay is
near zero (-12.75 ps in ngspice), the table was 2.92 ps off, 1.46 of the bound. Both axes were full after
three rounds, because the intervals in which other points failed had taken the breakpoints first. With
the limits raised to 10 rounds and 32 breakpoints, every arc of the nine cells at the four locked corners
settled within 17 breakpoints and four rounds (runs ``20261221-3813d8c-characterise-4`` to ``-7``), so
20 and six leave a margin. buf_8 A at ff_n40C_1v95 is the arc that needs both, 17 by 17 after four rounds
(``tests/test_characterise.py::test_buf_8_at_ff_passes_within_the_refinement_limits``, on the recorded
figures of that cell).

One arc settles at no limit. For o21ai_4 B1 falling at ff_n40C_1v95, two side states give delays within
0.01 ps of each other but output slews 66 ps apart (at 1.5 ns and 1.2 fF). The written slew follows the
slowest state, so it jumps where that state changes, and bilinear interpolation across the jump misses
by 8.3 times the bound even on a 32 by 32 grid.

Every timing group of one output and related pin (each sense and ``when``) and all four of its tables
share one grid, the union of the breakpoints that any of them needed. Every point of it is simulated for
every side state, never filled by interpolation, and the round and breakpoint limits count on the shared
grid. The groups are written in the kit's order, which puts the ``negative_unate`` group of a binate pin
first, and the writer refuses a cell whose groups of one pin pair carry different indexes.

Failures and misses
-------------------

A failure and a miss are different outcomes. A failure is an ngspice error, a point without a crossing,
a crash or a bad input. It stops the run at once, with one line on stderr that names the cell, the
batch and the deck, and nothing under ``liberty/``, ``reports/``, ``signoff/`` or ``build/liberty/``
changes. The run folder is moved to ``build/failed/``, where the deck and its log can be read, so no
command takes it for a result, and the remembered sample stays where it was. Every other command that
makes a run folder treats a tool failure the same way.
Inputs (cell names, netlists, the kit's Liberty, the pending list, the configuration and the committed
report) are read before a run folder is made.

A run in which every cell has a verdict has passed, and only then are its files moved in, all in one
final step. The Liberty of each cell is written in the run folder first.

* A passing cell's file replaces the committed one, and any pending row of that cell goes.
* A missed cell's committed file is removed, and its row ``ipolate:liberty:CELL/CORNER/present`` goes on
  ``signoff/pending`` with the worst error of each missed arc and the run.
* The characterisation report has a section for each cell that names its run. A run of some of the cells
  replaces their sections and keeps the others, so a cell that the run did not cover stays as it was.
* A sample cell keeps its ``[[rebuilt]]`` table in ``signoff/ipolate.toml`` only while its committed file
  exists and its last sample run did not miss. A sample miss stands on the list as ``rebuilt:CELL/CORNER``.

ABC's Liberty reader merges the groups of one related pin by taking the larger value at each point only
where their indexes are equal, skips a group whose index differs and keeps the first group's sense. With
a grid per table (library of run ``20261220-923a6a6-library-1``) it dropped the slow ``negative_unate``
group of xnor2_1 B (8 by 8 against 9 by 8) and timed that input from the fast group alone, with no
message from Yosys. That xnor2_1 file is kept as a planted case that the check must fail
(``tests/test_interop.py::test_unshared_index_fails_on_xnor2_1_b``). ``make abc`` times a small netlist through each binate input with
ABC and OpenSTA on the same library and holds them to 1%. On the library of run
``20261221-d6e5127-library-1``, which holds the companion cells, the two agree to 0.00% through xnor2_1 A
and B and mux2i_2 S (run ``20261221-af23e52-abc-1``), as they do on the kit's library. With inv_1 in the
library, ABC's reader no longer prints its notice about a missing inverter.

Note that ABC keeps one sense for a binate pin, the first group's, and applies the larger of the groups'
tables to that sense's input edge. Even on the kit's library it then disagrees with OpenSTA where the
other input edge arrives later at the pin. The netlists of ``make abc`` (``tests/cases/binate_*.v``) drive
each binate input from nand3b_1, where the kit's library agrees, so the check shows that ABC reads our
groups as it reads the kit's, not that ABC times every binate path as OpenSTA does.

Corners
-------

``make library`` characterises every cell at each corner of the locked limits (tt_025C_1v80,
tt_100C_1v80, ss_100C_1v60 and ff_n40C_1v95) with the same netlists, method and limits. Before any run,
the kit must ship a Liberty file of each corner, and its default operating conditions must agree with the
locked ``[[corner]]`` table: the process named by the conditions with ``process``, their voltage with
``vdd`` and their temperature with ``temp``. A corner that the kit does not ship (``nokit_025C_1v80``) or
whose header disagrees stops the command with one line, and nothing is written.

The final step of ``ipolate library`` writes each corner's passing cells under ``liberty/CORNER/`` and
puts ``lib = ["liberty/CORNER/*.lib"]`` in that corner's ``[[corner]]`` table of ``signoff/ipolate.toml``.
``signoff run signoff/ipolate.toml --only liberty,reference`` then compares the tables of every corner
with the kit's own, and ``ipolate corners`` reads its ``report.json`` and ``models/reference.CORNER.csv``
under ``build/signoff/ipolate/``. The verdict of a corner is signoff's own reference item. A cell's median
is taken over its rows of the reference table with signoff's error, the difference over the kit's entry
(at least 1 fs).

* A corner whose reference item failed (kit median over 10%) is left out. Its ``liberty/CORNER/`` files
  and its ``lib`` line go, and the row ``ipolate:liberty:CORNER/present`` on ``signoff/pending`` gives the
  corner's median, each cell's and the run. Rows of single cells at that corner are folded into it,
  because signoff judges no cell of a corner without a ``lib``.
* At a corner that passed, every cell is kept. The bar of the specification is the corner's median, and
  each cell's own median is shown beside it in the report. A cell is left out at a written corner only
  when its own tables miss ngspice (the arcs of Grid and refinement).
* Any row of a corner that passed, or of a cell kept there, is removed.
* The characterisation report of each judged corner gains the medians and the verdict, and the sections
  of the cells left out say why. A later ``ipolate library`` drops these lines with the runs they judged.

``report.json`` must hold a reference item for every corner that has a ``lib``, must have been written for
the Liberty files now in place (its input hashes), and its reference table must hold as many entries as
the item counts. Otherwise ``ipolate corners`` stops with one line and changes nothing. A corner over the
median makes ``signoff`` exit 1, so the Makefile lets that status through to ``ipolate corners`` and stops
on any other.

The library runs of code c2b9b3a (``make library``, 4 workers, 23.7 minutes in all) gave these medians.
The characterisation report of each corner lists every cell's own.

.. list-table::
   :header-rows: 1

   * - corner
     - run
     - kit median
     - cells over 10%
     - written
   * - tt_025C_1v80
     - ``20261221-c2b9b3a-library-1``
     - 7.60%
     - mux2i_2 10.12%
     - 8 of 9 cells
   * - tt_100C_1v80
     - ``20261221-c2b9b3a-library-2``
     - 7.16%
     - mux2i_2 10.10%, nor2_1 10.07%
     - 7 of 9 cells
   * - ss_100C_1v60
     - ``20261221-c2b9b3a-library-3``
     - 15.13%
     - six of nine, buf_8 furthest at 23.06%
     - none
   * - ff_n40C_1v95
     - ``20261221-c2b9b3a-library-4``
     - 17.08%
     - six of eight, a2111o_1 furthest at 37.66%
     - none

At ff_n40C_1v95 o21ai_4 was not judged, because its B1 falling arc missed between grid points (3.60 of the
bound at 1.44 ns and 3.5 fF, see Grid and refinement). mux2i_2 was over the bar at tt_025C_1v80 before
the refinement limits were raised: signoff's reference check on the library of run
``20261221-d6e5127-library-1`` gives it 10.12% (corner 7.55%).

Power
-----

The files hold no ``internal_power`` and no ``leakage_power``. OpenSTA's ``report_power`` then gives zero
internal and leakage power with no warning, so its total is the switching power of the nets alone.
For buf_8 into 50 fF, toggling at half a 10 ns clock, it gives 4.050 µW where the kit's library gives
6.791 µW (``tests/test_power.py``, which holds our internal and leakage power at zero). Power from our
Liberty must not be used.

Remeasure
---------

Each run writes ``manifest.json`` with its final grids and every point's raw file. ``ipolate remeasure``
reads those raw files again with the current measurement code, rebuilds the tables and evaluates the
verification points again, without simulating. The 10/90 slew threshold fault uses it to rebuild the
CI sample's Liberty in a copy of the project.

The CI sample is buf_8 and nand3b_1 at tt_025C_1v80 and buf_8 alone at every other corner that has a
``lib``. Each corner is a run of its own, and their files move in together in one final step.
``build/runs/SAMPLE`` names the runs, one a line, so that ``ipolate remeasure sample`` rebuilds every
corner of the sample and ``make bench`` reports each run.

Timed path
----------

Both timed paths run at every corner that has a ``lib``, each corner in a run of its own, and each corner
is held to the same gates. The inputs of every corner are read before the first run, so a corner that the
kit does not ship stops the command before anything is timed. ``ipolate path CORNER`` and ``ipolate timed
--corner CORNER`` time one corner.

The path is an input port, buf_8, nand3b_1 driven on B (A_N at 0 and C at 1), and buf_8 into a lumped
load. The input slew and the load are the geometric middles of buf_8's kit index. OpenSTA times it with
our Liberty and ngspice simulates the three extracted cells with the same input edge, for both edges.
The gate is 10% on the arrival at the output and fails CI when it is missed.

Taking pin capacitance per edge over the input ramp lowered the falling capacitance of buf_8 A from 7.34
to 6.67 fF, which is the load that nand3b_1 sees on the rising input's path. OpenSTA now puts that arrival
2.74% early against ngspice (0.380781 against 0.391526 ns, run ``20261220-4f0700a-path-1``), where the
capacitance from charge over the whole run gave 0.51% early (run ``20261220-a43f23e-path-2``). The falling
input reads 0.51% early. A likely cause is the charge that buf_8 A still draws after its input ramp has
ended, which nand3b_1 supplies in ngspice and no lumped capacitance in Liberty holds. That charge has not
been measured on the path.

Timed design with wires
-----------------------

``ipolate timed`` (``make timed``) times the worst path of a mapped netlist, by default
``build/mapped/comparator8.v`` with top ``comparator8`` from ``make map``. The netlist is mapped once, on
the merged library of tt_025C_1v80, and every other corner times that same netlist with its own Liberty.
The cells and their functions are the same at every corner, and a netlist mapped again at each corner
could take other cells, so its paths would not be comparable between corners. A cell of the netlist that
a corner's library does not hold stops the command before anything is timed. The netlist is read as Yosys
writes it, with port and wire declarations and cell instances with named connections. An ``assign``, a
positional connection or any other statement stops the command with its line, and so does a cell that no
given Liberty file holds, an open input or a net with no driver or with two. The Liberty files are
``liberty/CORNER/*.lib`` unless ``--liberty`` names others, such as the merged library.

Every net that a cell drives is the study's pi net at its moderate point:

* The wire capacitance is 0.4 of the driver pin's ``max_capacitance`` in our Liberty, the middle of the
  study's three shares, half on the driver pin and half on a far node.
* The resistance between them is the driver resistance as the study takes it from our own slew table, at
  the input slew given below. One SPEF value must serve every arc of the pin, so it is the largest over the
  pin's timing groups and both output edges. For buf_8 X that is 946 ohm, from the rising table, where the
  falling one gives 381 ohm.
* Each sink pin and output port hangs on the far node through 0 ohm. OpenSTA adds the sink pins' Liberty
  capacitance there, because the SPEF is read without ``-pin_cap_included``, and it takes
  ``rise_capacitance`` or ``fall_capacitance`` by the edge of the net.

The study's nets have no sinks, so here the pins come on top of the wire. The wire, the sink pins (the
larger of their two capacitances) and the port loads must stay within the driver's ``max_capacitance``,
otherwise the command stops before any tool runs. A net that an input port drives has no driver
resistance and carries no wire. It is written with 0 F and 0 ohm so that the SPEF names every net. The
lumped case puts the same wire capacitance on the driver pin and joins every sink to it through 0 ohm.

Every input gets ``set_input_transition`` at the geometric middle of the kit's buf_8 slew index
(0.2236 ns, as for the three-stage path), and every output gets ``set_load`` of buf_8 A's ``capacitance``
in the given Liberty, as if each output drove one buf_8.

Path and stimulus
~~~~~~~~~~~~~~~~~

OpenSTA reads the netlist, our Liberty and the RC SPEF. It reports the worst path
(``report_checks -path_delay max -format full -digits 6``, with input pins and slews) and the worst path
from each input on each edge. We take the latest of the per-input paths, the first of equal ones, and its
arrival must equal that of OpenSTA's worst path. The ``-rise_from`` and ``-fall_from`` reports of its start
are the two edges, and each may end at another output or take a route of its own. The lumped case and the
SDF check time the same two routes, pinned with ``-rise_through`` and ``-fall_through`` at every pin, and
a different route stops the run.

ngspice simulates each route with the extracted cells of its stages. A stage's side inputs take the first
side state, lowest binary number first, of the Liberty group that OpenSTA used. The group's sense follows
from the two edges at the cell, and the state must satisfy its ``when``. A side input tied to a constant in
the netlist keeps that level, and a stage that no such state sensitises stops the run. Each stage drives
the same RC net as the SPEF. The net's other sinks are capacitors of their Liberty capacitance for the
net's edge on the far node, and its output ports are capacitors of the ``set_load``. The input is the
header's driver waveform at the input slew, and the arrival runs from its 50% crossing to the 50% crossing
at the end port. The gate is 10% on each edge, with RC nets and with lumped nets, and a miss exits 1. The
run folder holds ``stages.csv`` with both tools' arrivals at every driver pin and far end.

The hand netlist ``tests/cases/timed_chain.v`` puts the six cells in a chain with fan-out and
reconvergence. Its worst path runs from input a through buf_8, xnor2_1 A, mux2i_2 A0, o21ai_4 A1,
a2111o_1 A1, nand3b_1 B and buf_8 to output y, on both edges (run ``20261221-dee1600-timed-1``):

.. list-table::
   :header-rows: 1

   * - nets
     - input
     - OpenSTA (ns)
     - ngspice (ns)
     - error
   * - RC
     - rise
     - 5.332845
     - 5.600855
     - -4.79%
   * - RC
     - fall
     - 5.486668
     - 5.651535
     - -2.92%
   * - lumped
     - rise
     - 3.965472
     - 4.036738
     - -1.77%
   * - lumped
     - fall
     - 4.220454
     - 4.293872
     - -1.71%

OpenSTA is early on every case, and more so with RC nets. In ``stages.csv`` the larger stage errors are
the wire delays, up to 12.5% early (nand3b_1 B falling), and the rising outputs of mux2i_2 and nand3b_1
into their pi nets, 9.7% and 10.5% early.

SDF
~~~

The RC session also writes SDF with ``write_sdf -digits 6``. The default of three digits would round each
entry to 1 ps. A fresh OpenSTA session reads the netlist, our Liberty and the SDF, with no SPEF, and
reports the two routes again. Any warning or error fails, and so does a line not understood. The annotated
arrival at the path's end must equal the calculated one within 0.1%, and a miss exits 1. In run
``20261221-dee1600-timed-1`` the two differ by 1 fs on each edge (5.332844 against 5.332845 ns rising,
5.486667 against 5.486668 ns falling), the rounding of the last digit.
