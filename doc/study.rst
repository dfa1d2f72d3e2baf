Delay study
===========

The study compares ways of finding a driver's delay and slew on a net: our own bilinear lookup in a
Liberty table, OpenSTA on the net as SPEF, our effective-capacitance driver model, and ngspice with the
extracted cell driving the same network. The first sections cover the lookup, the SPEF and the check
that ties the lookup to ``report_dcalc`` on purely capacitive loads. The RC sweep that sets them against
each other follows, and the driver model is described last.

Tables
------

The Liberty reader takes a cell's tables in place from the kit's file or from ours, by output pin,
related pin, ``when``, timing sense and table kind, and fails with the file and line of a missing or
malformed table. A table is always returned with input slew on ``index_1`` and load on ``index_2``. Where
the template lists ``total_output_net_capacitance`` first, the axes and values are transposed on reading
(``tests/cases/lookup_load_first.lib``). The reader is our own, as it is for characterisation, and
liberty-parser is not used: it parses the whole 12 MB kit file where we read one cell.

The lookup is bilinear in slew and load. Beyond the grid it extrapolates linearly from the edge interval
on either axis, as OpenSTA does. ``ipolate explain`` prints the two breakpoints of each axis, the four
table entries, the weights and the result, beside the bracket and value that ``report_dcalc`` prints for
the same arc::

    ipolate explain xnor2_1 B Y fall --slew 10ps --load 6.96fF [--lib kit|own]

Nets and SPEF
-------------

A net is described once (``ipolate/timing/nets.py``) as capacitors and resistors between the driver pin, the
far end and internal nodes. The shapes are a lumped capacitance, a pi network (C near, R, C far) and a
uniform ladder of ten L sections (R/N, then C/N to ground). A lumped net puts all of its capacitance on
the driver pin and joins the far end to it through 0 ohm, so that OpenSTA finds every pin of the net in
the parasitic network.

``ipolate/timing/spef.py`` writes the net as SPEF with the library's own units (``T_UNIT``, ``C_UNIT`` and
``R_UNIT`` from ``time_unit``, ``capacitive_load_unit`` and ``pulling_resistance_unit``). A unit that is
not 1, 10 or 100 of a SPEF unit stops the writer.

OpenSTA session
---------------

``ipolate/timing/sta.py`` runs one OpenSTA session for a batch of requests on one cell (``ipolate/tcl/dcalc.tcl``).
Each request reads a one-cell Verilog top again, links it, reads its SPEF, sets the input slew with
``set_input_transition`` and calls ``report_dcalc -digits 6``. The default of two digits prints 10 ps
steps in a 1 ns library, so the 64.5 ps of xnor2_1 B rising to Y falling at 10 ps and 6.96 fF (64.526 ps
in run ``20261220-cdcba6b-dcalc-1``) would read 60 ps.

The output is parsed line by line. Every line must be one that the parser knows (the arc header, the pi
model, the printed bracket, ``Delay``, ``Slew``), so an OpenSTA warning, for instance from a SPEF that
names a missing pin, fails the run. For each arc the pi model that OpenSTA reduced from the SPEF is
compared with the one computed from the net's own first three admittance moments (O'Brien and Savarino).
A capacitance or resistance written in the wrong unit therefore stops the run.

Pure capacitance gate
---------------------

On a lumped load our lookup must agree with ``report_dcalc`` within 1%, or 0.005 ps where that is
larger. The floor is five steps of the printed resolution. It is needed where the delay crosses zero:
the kit's o21ai_4 A2 rising at 1.5 ns reads -0.213 ps at 2.1 fF and +0.850 ps at 2.2 fF in run
``20261220-cdcba6b-dcalc-1``.

``make dcalc`` checks every timing group of the six cells on the kit's tables and on ours, for each
output edge, delay and transition. The points are placed on each table's own axes:

.. list-table::
   :header-rows: 1

   * - point
     - slew
     - load
   * - first intervals
     - 0.37 of the first interval
     - 0.61 of the first interval
   * - middle
     - 0.5 of the middle interval
     - 0.29 of the middle interval
   * - last slew interval
     - 0.73 of the last interval
     - 0.42 of the first interval
   * - last load interval
     - 0.58 of the middle interval
     - 0.81 of the last interval
   * - last intervals
     - 0.47 of the last interval
     - 0.33 of the last interval
   * - above both
     - last breakpoint plus 0.2 of the last interval
     - last breakpoint plus 0.3 of the last interval
   * - below both
     - half the first breakpoint
     - half the first breakpoint
   * - above slew, below load
     - last plus 0.5 of the last interval
     - 0.4 of the first breakpoint
   * - below slew, above load
     - 0.6 of the first breakpoint
     - last plus 0.5 of the last interval

Three fixed cases are added: xnor2_1 B to Y falling at 10 ps and 6.96 fF, and o21ai_4 A2 to Y falling at
1.5 ns and 2.1 fF and 2.2 fF. Every comparison, with its lookup, ``report_dcalc`` value and error, is
written to ``results.csv`` in the run folder, and the summary by cell to ``summary.md``. The summary of
the run named in it is committed as ``reports/dcalc_tt_025C_1v80.md``. The gate fails CI on any miss.

Three planted faults are caught by ``make dcalc CELLS=sky130_fd_sc_hd__xnor2_1`` in a copy of the
project: the interpolator with its axes swapped, every SPEF capacitance 1000 times too large (caught by
the pi model check), and the ``cell_rise`` table read for a falling output.

RC sweep
--------

Every timing arc of the listed cells is swept (40 arcs of the six cells, counting each input edge of a
timing group). An arc is driven at two input slews, the geometric middles of the second and of the
second-to-last interval of the kit's slew index (35.0 ps and 428.6 ps for most cells), so that neither
lies on a breakpoint.

The total capacitance is 10%, 40% and 80% of the output pin's ``max_capacitance`` as written in our own
Liberty file for the cell, for every arc of that output. No study net may lie beyond the limits of the
library that the study reads, and the limit can sit well inside the kit's load index. buf_8's limit is
about 1.13 pF where its index runs to 5 pF, and 40% and 80% of the index would load it with 2 and 4 pF.
A ``max_capacitance`` that is missing, not a number, not positive or beyond the last load of our own
tables for the arc stops the sweep with the file and pin.

Each capacitance is hung on the output as a lumped load, as a pi net with half of it on each side of the
resistor, and as the ten-section ladder. The resistance takes eleven values, from a twentieth to twenty
times the arc's driver resistance in ten equal logarithmic steps, so that one of them is the driver
resistance itself. The driver resistance comes from our own slew table at that input slew, over the
last load interval inside ``max_capacitance``: from the last load breakpoint below ``max_capacitance``
to ``max_capacitance`` itself. Its slope, times the slew derate, is divided by ln((1 - lower)/(1 -
upper)), which is ln 4 for the kit's 20% and 80% thresholds. Where ``max_capacitance`` is the last
breakpoint, this is the table's last load interval. The lumped load is the R = 0 point of both shapes.

The side state is chosen as our characterisation chooses it. Every side state that sensitises the arc
is simulated on the lumped load at each slew and capacitance, and the one with the slowest delay is kept
for the whole resistance sweep there.

ngspice
~~~~~~~

``ipolate/templates/net.sp`` holds one batch: the extracted cell with its side inputs, the input ramp, and the net's
elements between the driver pin and the far end (node ``wfar``). Each point of ``ipolate/templates/net_point.sp``
alters the net's resistors and capacitors and the input ramp, runs a transient and writes a raw file,
so a batch is one arc, side state and shape. The stop time is the characterisation's Elmore estimate at
the total capacitance plus five times the net's own Elmore delay to the far end. The largest step is a
twentieth of the kit's output slew at the capacitance on the driver pin's own node, or at the smallest
load index for a ladder, which has none there, because a resistive net lets the driver pin switch as
fast as that node allows. Delay and slew are measured at both the driver pin and the far end. A point
that has not settled is run again with twice the stop time, at most twice, and any ngspice error, a
missing crossing or a point still unsettled stops the run with no result.

OpenSTA
~~~~~~~

All points of one cell go into one design, ``ipolate/tcl/study.tcl``: an instance a point with its own input
and output port, its side inputs tied to constants in the netlist, and its net in one SPEF file. The
design is read once for each library (the kit's Liberty and ours) and each delay calculator
(``dmp_ceff_elmore``, the default, ``dmp_ceff_two_pole`` and ``arnoldi``), so the sweep takes 36
sessions. Each session sets the calculator before anything is timed: switched to ``dmp_ceff_two_pole``
after the default had timed a design, OpenSTA gave every wire a delay of zero.

The slew that OpenSTA keeps on a pin is the worst over every arc that reaches it. On the kit's xnor2_1,
whose B groups have no ``when``, the slew at Y after B rising was the 0.231 ns of B falling to Y rising
rather than the 0.093 ns of the arc asked for, and the far end inherited it. The side inputs are
therefore tied, and the timing edges from the same pin with the other sense are disabled with
``set_disable_timing``.

Driver-pin and far-end figures are read from ``report_checks -digits 6`` in the same session, which
shows the timing graph's delay and slew at the driver pin and at the output port. ``report_dcalc
-digits 6`` is read too. Under both dmp calculators its delay and driver waveform slew must equal the
graph's, and its pi model must equal the one from the net's moments, at every point. Under ``arnoldi``
it prints the table value at the total capacitance, which is not what the graph holds, so the graph's
figures are used for every calculator and the differences are counted in the report. A point for which
``report_checks`` finds no path has no figure for that method. Such points are counted by method and
band in the report and in the titles of the histograms. Any warning fails the session.

Driver model in the sweep
~~~~~~~~~~~~~~~~~~~~~~~~~

The driver model of the last section is the fourth method. At every point of the sweep and of the
routed nets it is run on the arc's tables from our Liberty and from the kit's (``driver own`` and
``driver kit``), at the point's input slew and on the net that ngspice simulates. A swept net is timed at
its far end. A routed net is timed at every sink, and the figure compared is that of the sink that
ngspice and OpenSTA take as the far end. The model does not depend on the side state, so it runs once a
point after ngspice has chosen the state, spread over the workers (11600 nets in 125 s on 4 workers in
run ``20261221-18c20a5-study-1``). A net that the model refuses stops the sweep with the point named,
and no figure is given a default.

Results
~~~~~~~

Each method's delay and slew at the driver pin and at the far end are compared with ngspice at the same
pin, as a relative error. The lookup has no wire, so its far-end figure is its driver-pin figure. The
errors are split into three bands: R = 0, which is the table's own offset, R up to the driver resistance,
and R above it. ``reports/study.md`` gives the median size and the worst of each band with the count of
points and the largest difference in ps, the median signed driver-pin delay error of the lookup, of
``dmp_ceff_elmore`` and of the driver model on the kit's tables and ours (the R = 0 row on our tables is
our table's offset, so the growth across the bands is the lumped load's share), and one histogram a
method and pin in ``reports/study/``.

One chart a cell sets the driver-pin and far-end delay error of the lookup, ``dmp_ceff_elmore``,
``arnoldi`` and the driver model, all on our tables, against R over the driver resistance. It is drawn
at the cell's slowest arc, the slower input slew and 40% of ``max_capacitance``, on the pi and the
ladder, with each shape's knee marked. The error axis is linear within 10% and logarithmic beyond. Where a
tree run has published ``reports/trees.md`` here (``make trees``), the cell's random RC trees at the same
corner are marked as points at the farthest sink's R over R_drv, the far end being that sink, and the
study's report names that tree run.

The knee is taken on ngspice alone. At each arc, slew, capacitance and shape, the departure of the
driver-pin delay or slew on the RC net from the lumped load is divided by 5% of the lumped value or
2 ps, the larger. The knee is where that ratio first passes 1, by linear interpolation in log R between
the two sweep points around it, found with SciPy's ``brentq``. A net that never departs within the sweep
is reported as beyond it, and one that departs at the first point as at or below it. The report gives
each arc's smallest knee, in ohm and in driver resistances, and the median and least knee by shape and
capacitance.

Routed nets
~~~~~~~~~~~

The installed OpenROAD flow routes its own sky130hd gcd example, and ``make routed-nets`` (about five
minutes, outside CI) runs it in ``build/gcd`` and keeps the nets that our cells drive in
``tests/fixtures/gcd_nets.spef``: 11 of its 504 nets, driven by xnor2_1, o21ai_4 and buf_8. Coupling
capacitance is grounded at the net's own node. The routed SPEF carries no pin capacitance, so each sink's
``capacitance`` from the kit's Liberty is added at its node before the net is simulated, looked up or
written as SPEF. The resistors are ordered from the driver pin outwards, a loop fails, and the far end
is the sink with the largest Elmore delay. ``make study`` runs every arc of the driving cell at both
slews into each net, with the same methods, and reports the nets apart from the sweep's bands: each
net's worst far-end delay error, and each method's worst at both pins over every net. A routed
net's share is its total capacitance over the driving pin's ``max_capacitance``.

``ipolate routed`` refuses the whole SPEF before it writes when any net has no driving pin or more than
one, or when a net it keeps is not one tree from its driver pin that reaches every sink and capacitance.
The fixture is written to a temporary file beside it and renamed, so a refusal or a crash leaves the
committed fixture as it was.

Findings
~~~~~~~~

The figures below are from run ``20261221-18c20a5-study-1``. Run ``20261221-b281041-study-1`` is the run of
``reports/study.md``, whose text differs from that of the earlier run only in the run's name and its cost
line. Both read the library of run ``20261220-7199925-library-1``, whose output limits stop at the default
slew, so buf_8 was swept to 80% of 1.131 pF where the earlier study (run ``20261220-b955a4a-study-1``) went to 4 pF.

- The knee lies between 0.154 and 3.84 driver resistances over the 480 swept nets, with a median of
  0.352, and every net departs within the sweep. It falls as the capacitance grows and comes earlier on
  the ladder than on the pi (median 0.195 against 0.304 driver resistances at 80% of ``max_capacitance``).
- Above the driver resistance the lumped lookup misses ngspice's driver-pin delay by a median of 44.2%
  on the kit's tables and 45.0% on ours, where ``dmp_ceff_elmore`` misses by 8.2% and 3.0%. At the far
  end the lookup misses by 48.2% and 47.1% and ``dmp_ceff_elmore`` by 3.7% and 1.5%.
- At R = 0 our tables are 0.11% from ngspice at the median and the kit's 7.2%, so on the kit's tables
  most of the error below the driver resistance is the table's own offset.
- None of the 11 routed gcd nets departs from its lumped load by the knee limit. The largest departure
  is 0.39 of it, on net370 (buf_8, 140 ohm to the far end, 21 fF).
- Above the driver resistance the driver model on our tables comes closest in driver-pin delay, a
  median of 1.8% against 3.0% for ``dmp_ceff_elmore`` and 2.5% for ``arnoldi``. Its worst is +53.1%
  (nand3b_1 B rising to Y falling, ladder at 20 driver resistances, 80% of ``max_capacitance``) where ``dmp_ceff_elmore`` reaches +198.8%. On the kit's tables the medians are 7.5% and 8.2%.
- In the same band its slews and far end are worse than OpenSTA's. On our tables the driver-pin slew
  misses by a median of 39.9% (``dmp_ceff_elmore`` 4.4%, ``arnoldi`` 13.4%), the far-end delay by 7.3%
  (1.5% and 3.5%) and the far-end slew by 19.8% (6.1% and 9.8%). The worst are late and slow: far-end
  delay +26.8% (o21ai_4 B1 rising to Y falling, ladder at 6.03 driver resistances, 40% of
  ``max_capacitance``) and driver-pin slew +366% (the same arc at 11 driver resistances and 80%).
- Up to the driver resistance the model is 0.57% from ngspice in driver-pin delay and 0.42% in far-end
  delay at the median on our tables, but its slews miss by 5.3% where ``dmp_ceff_elmore`` misses by
  2.9% at the driver pin and 2.2% at the far end.
- On the routed nets, none above 0.37 driver resistances, the model's worst far-end delay on our tables
  is -1.82% (net370), beside -1.73% for ``dmp_ceff_elmore`` and -1.66% for ``arnoldi``. Its worst
  driver-pin slew there is +8.94%, against -4.90% and +3.27%.

Second-review case 2
~~~~~~~~~~~~~~~~~~~~

buf_8 A rising at the first study slew drives a pi net of 50 fF, 2 kohm and 50 fF. Seen from the driver
pin, the far end is one pole of R times C far, 100 ps. A hand calculation bounds the wire delay (far end
less driver pin at 50%) between ln 2 times the pole, for a step, and the pole itself, for a slow ramp,
and the far-end slew between the larger of the driver-pin slew and the pole's own step slew (ln 4 times
the pole) and their sum. The bounds are applied to ngspice and to ``dmp_ceff_elmore`` on both libraries,
each from its own driver-pin figures, and a factor of 2 in R or C moves the figures out of them. A second
calculation passes ngspice's own driver-pin waveform through the pole, exactly for each straight segment
between samples, and must give ngspice's far-end delay and slew within 1%. The other calculators and
the driver model are shown beside them. ``dmp_ceff_two_pole`` gives the Elmore delay itself as the wire
delay and no slew degradation along the wire. The driver model's wire delay, 108.0 ps on our tables and
110.9 ps on the kit's in run ``20261221-18c20a5-study-1``, lies above the pole, where ngspice gives
96.1 ps. Its far-end slew lies within the bounds.

CI sample
~~~~~~~~~

``make study-sample`` runs buf_8 A rising and both xnor2_1 B falling arcs, at both slews, 40% of
``max_capacitance``, the pi and ladder shapes and R of 0 and 0.2, 1 and 5 times the driver resistance (42
points), with every method, the driver model on both libraries included. Every figure must lie within 1% or 0.5 ps, the larger, of
``reports/study_sample.csv``, which ``ipolate study --sample --write-sample`` wrote from the run named in
its first line. Second-review case 2 is run and checked with it. The committed figures are read before
the sweep starts, and every row must name a point, method, pin and quantity that the sample measures, so
a garbled figure fails within a second or two and leaves no run folder. Only a run that passes case 2
and, for the sample, every committed figure writes its report and histograms under ``reports/`` or the
file given to ``--write-sample``. A run that misses keeps its summary and histograms in its own run
folder. The planted fault
``deck_resistance_in_kilohm`` alters every wire resistor of the net deck to its value in kilohm, and the
second calculation of case 2 catches it.


Driver model
------------

The driver model (``ipolate/study/driver.py``) times every pin of an RC net from one arc's tables, ours or the
kit's. It is built in four steps.

- The net is reduced to a pi model (C near, R, C far) from its first three admittance moments, as
  ``ipolate/timing/nets.py`` computes them for the OpenSTA check. A net with no resistance is a lumped load, and
  its effective capacitance is its total.
- The effective capacitance lies between the pi's near capacitance and its total. SciPy's ``brentq``
  moves it until the charge that the fitted source puts into Ceff up to the delay threshold equals the
  charge that the same source puts into the pi over the same time. The pi takes at least the charge of
  its near capacitance and at most that of its total, so the two ends bracket the root. A pi with no near
  capacitance is held above a millionth of its total.
- The source is a ramp behind a resistance, which gives the table's delay and slew at Ceff exactly. That
  leaves one condition free. Once the lower slew threshold comes after the ramp's end, the slew of a ramp
  through one pole no longer depends on the ramp, so the slew at Ceff alone cannot fix it. The source
  therefore also gives the table's slew at an anchor load, the slew table's first load or half of Ceff
  where that is smaller. The ramp is then the cell's own edge into almost no load, and the resistance its
  growth from there to Ceff. A slew that does not grow between the two loads gives a bare ramp, and one
  that grows in proportion to the load gives a step behind the resistance.
- Every figure, at the driver pin and at each sink, comes from the whole net driven by that source, and
  never from the pi or the Elmore delay. Nodes joined by 0 ohm are merged, a node without capacitance
  follows its neighbours at once, and the rest is x' = A x + B u, solved through the eigenvectors of the
  symmetric form of A. For a ramp each node voltage is then a closed sum of exponentials with no time
  step, and each threshold crossing is found with ``brentq``. Thresholds, slew derate and units come from
  the Liberty header. The far end is the sink whose delay is latest.

The solution checks that every node settles to the source within 1e-9 of the swing. Rounding fails that
check once the net's time constants span about 1e7 to 1 (a 50 fF pi of 1 micro-ohm, for instance), and
the net is refused. Behind 1 kohm the routed gcd nets span at most 2.7e4 to 1. One net takes about
50 ms.

The study calls ``driver.drive(tables, slew, net, sinks)`` with an arc's ``driver.ArcTables``, the input
slew in seconds and a ``nets.Net``. The sinks default to the far end of a swept net, and a routed case
passes its ``sink_nodes``. ``figures()`` gives the driver-pin and far-end delay and slew in seconds, keyed
as the study keys its other methods. ``ipolate drive`` prints the pi model, Ceff with both charges, the
table brackets at Ceff, the anchor, the source and each pin's delay and slew in the library's units::

    ipolate drive buf_8 A X rise --slew 47.3ps --spef tests/fixtures/gcd_nets.spef --net net299 [--lib kit|own]

The SPEF is one that the study writes or a routed fixture, and each sink's pin capacitance is taken from
the kit's Liberty, as in the study. A net name that the file lacks, a net with no sink, a net driven by
another cell or pin, and a garbled file each fail with one line, and nothing is printed.

Checks
~~~~~~

``tests/test_driver.py`` holds the model to a second simulation or a hand calculation. The linear
driver of the second-review cases is a 1 ps ramp through 1 kohm, tabulated by hand at 41 loads from
5 fF to 1 pF. The playback runs the fitted source as a PWL voltage behind its resistance into the same
net in ngspice (``ipolate/templates/playback.sp``), 50 steps to the shortest edge.

.. list-table::
   :header-rows: 1

   * - Check
     - Figures
     - Test
   * - Playback, buf_8 A at 47.3 ps on our tables: a 450 fF pi and ladder at two driver resistances
       (rising, and the ladder falling) and routed net299 with its five sinks. Every pin within 0.1% or
       0.05 ps.
     - Largest difference 0.0011 ps (net299 driver-pin slew, 54.802 against 54.803 ps).
     - ``test_playback_in_ngspice_gives_the_models_figures``
   * - Second-review case 1, 0.1 pF, 1 kohm, 0.1 pF behind the linear driver: the model's driver-pin
       slew against ngspice of the same circuit, within 0.1% or 0.05 ps.
     - 311.497 against 311.499 ps. The table's slew at the model's Ceff (127.8 fF) alone is 177.2 ps,
       43% short.
     - ``test_case_1_model_slew_against_ngspice_of_the_linear_circuit``
   * - Second-review case 3, 0.1 pF, 20 kohm, 0.1 pF: the far end within the one-pole hand bounds of
       case 2 and within 0.1% or 0.05 ps of ngspice.
     - Wire delay 1485.4 ps (bounds 1386.3 to 2000.0), far slew 2918.5 ps (2772.6 to 2924.1), far-end
       delay 1556.288 against 1556.290 ps. The Elmore delay added to the driver pin gives 2070.9 ps.
     - ``test_case_3_far_end_within_the_one_pole_bounds``
   * - Ceff equals the total on a lumped net, rises to it as R falls, and never falls below the pi's
       near capacitance. A pi of 1e20 ohm gives the near capacitance and one of 1e9 ohm a Ceff 3e-7
       above it.
     - Exact to 1e-9 (lumped), 1e-5 at 1 milli-ohm, every swept multiple on both shapes.
     - ``test_ceff_*``, ``test_lumped_net_gives_the_table_at_its_capacitance``
   * - The modal solution against the matrix exponential of the same ladder, and a node without
       capacitance against a hand calculation.
     - Within 1e-9 of the swing.
     - ``test_modal_solution_equals_the_matrix_exponential_on_a_ladder``

Design review finding 24 stays a test case and misses. buf_8 A rising at 47.3 ps into a ten-section
ladder of 4 pF at 20 driver resistances (18.9 kohm) gives 75.4 ps at the driver pin in ngspice, re-run by
the test, and 216.3 ps in the model on our tables (+187%). Ceff cannot fall below the near capacitance
(515.8 fF). At Ceff (529.7 fF) the table gives 563.2 ps, so the source, 26.1 ps of ramp behind
962.6 ohm, leaves its rail 196.7 ps after the input. The far end of the same net is 34.55 ns against 33.24 ns (+4.0%). The test is an expected failure
and the case is listed as ``tests:finding-24-shielded-ladder`` in ``signoff/pending``. The load lies
beyond buf_8's written ``max_capacitance``, so no random tree reaches it.


Random RC trees
---------------

The swept nets are regular and the routed gcd nets lie below 0.4 driver resistances, so neither can
judge a driver model on nets it never saw. Random RC trees with branches do that, for every arc of the
six cells at every written corner. The generator, the run and the gate are in ``ipolate/study/trees.py``,
``treerun.py`` and ``claims.py``.

Trees
~~~~~

A tree of an arc is drawn in this order, from numpy's default generator.

- The sink count, 2 to 6, and for each sink an input pin of a listed cell (the nine cells of the
  library), with its ``capacitance`` from our own Liberty at that corner.
- The capacitance span. The total is 10% to 80% of the output's written ``max_capacitance``, but never
  less than the sink pins plus 5% of ``max_capacitance`` of wire. A draw whose pins leave no room under
  80% is recorded as rejected and the sinks are drawn again. xnor2_1 Y allows 68.15 fF, so six of the
  smallest pins (nand3b_1 A_N, 1.39 fF) would already take 12% of it.
- The segment count, from the sink count (at least 3) to 20, and the shape. Each sink ends a branch of
  one or more segments. The first branch leaves the driver pin, each later one leaves a node already
  drawn, and the segments are dealt over the branches at random. Every leaf is a sink, and a sink may
  sit on a through wire.
- Each segment's length, log-uniform over a factor of 10, and its resistance a unit length,
  log-uniform over a factor of 4, as between routing layers.
- The input slew, log-uniform from the first slew index point to the last one or the input pin's
  ``max_transition``, whichever is smaller.
- The farthest sink's path resistance, log-uniform between 0.05 and 20 times the driver resistance at
  that slew (R_drv, from our own slew table as the study takes it). The first six trees of an arc are
  drawn two in each band (up to 1, 1 to 5 and 5 to 20 R_drv) and the rest over the whole span, so
  every band holds two trees at least.
- The total capacitance, uniform in its span. The resistances are scaled to put the farthest sink at
  its multiple. The wire capacitance is shared in proportion to length, half at each end of a
  segment, and each sink's pin capacitance is added at its node.

Every tree is checked against these rules when it is drawn, when it is read and again, before a run,
against the library in force: a changed ``max_capacitance``, pin capacitance, ``max_transition`` or
driver resistance fails. A tree outside them is a fault of the generator or the file, not a case.

Sets and seeds
~~~~~~~~~~~~~~

A set is one seed and holds eight trees of every arc at every written corner (640 trees for the 40 arcs
at two corners). Each arc's generator is seeded with the seed, the CRC-32 of the corner and the CRC-32
of the arc name, so that one arc's trees do not move when another arc is added. The files are
``tests/cases/trees/seed-N.json``, one tree a line, and ``tests/cases/trees/sets.json`` says which seeds
form the development set and which the gate set. Both are written by ``ipolate trees draw`` and
``ipolate trees rotate``, and a test draws every committed set again from its seed and compares it line
by line.

Claims are chosen on the development set alone. The gate set is used to judge them and for nothing
else. After any change to a model or to its claims, ``ipolate trees rotate`` moves the gate seeds into
the development set and draws a new gate set with the next seed, so that no claim is judged on trees
that helped to choose it.

Reference and methods
~~~~~~~~~~~~~~~~~~~~~

ngspice drives each tree with the extracted cell in every side state that sensitises the arc, one deck a
tree and state (``ipolate/templates/tree.sp``), and saves the driver pin and every sink. The state whose
driver-pin delay is slowest gives every pin's figure, as the tables take it. The stop time is the
characterisation's Elmore estimate at the total capacitance plus five times the largest Elmore delay to a
sink, and the step follows the study's rule. A pin that has not settled is run again with twice the
stop time, at most twice. An ngspice error, a missing crossing or a pin still unsettled stops the run, and
no figure is filled in.

Every study method runs on every tree: the lookup at the total capacitance (each sink takes the driver
pin's figure), OpenSTA with ``dmp_ceff_elmore``, ``dmp_ceff_two_pole`` and ``arnoldi``, and the
effective-capacitance driver model, each on the kit's tables and ours. OpenSTA times each sink as the far
end of a request of its own on the same net, with the side inputs tied to the state that ngspice chose.
The study's session and its checks are reused, and the driver pin's figures must agree between the
requests of one tree to the printed resolution.

Claims and the gate
~~~~~~~~~~~~~~~~~~~

A claim names a model, a corner, an arc and a class: the pin kind (driver pin or sinks), the quantity
(delay or slew) and the band. ``ipolate trees claims RUN`` takes the set of each tree of the run from
``tests/cases/trees/sets.json``. It claims a class of an arc where every development figure lies within
half the bound (5% or 2 ps of ngspice, the larger), in the band itself and in the band above up to twice
the band's top edge. The model's error grows with R, so a band's worst lies at its top edge, which a few
random trees seldom reach. Where the run holds gate trees, the command then judges the claims on them. A
claimed figure beyond the bound there is a miss: its class is left out of ``signoff/claims.csv`` by name,
the command exits 1, and the sets must be rotated before the next run. The effective-capacitance model is
claimed as ``ramp``, and its figure in the gate is its ngspice playback.

``make trees`` runs both sets and fails on any miss of a claimed figure on the gate set, and on a claim of
an arc or corner that the gate set does not hold. Every class that a model does not claim for an arc
stands on ``signoff/pending`` as ``release2:driver-model:MODEL/CORNER/ARC``, with each class's worst
error on the gate set, the seed and the run. The same run also claims every class of the lumped lookup
and judges it, and the run fails if that gate passes, since it would then test no wire.

Playback
~~~~~~~~

Nothing reads the effective-capacitance model, so it is played back. Its fitted ramp and resistance are
written as a PWL source behind a resistor (``ipolate/templates/playback.sp``) and drive the same tree in
ngspice, beside the transistor netlist. The model's own solve must agree with its playback within 0.1% or
0.05 ps at every pin, and the playback against the transistor netlist is the gate's figure.

CI part
~~~~~~~

``make tree-gate`` runs the eight gate trees of buf_8 A rising, of xnor2_1 B rising to Y falling and of
every arc that ``signoff/claims.csv`` claims at tt_025C_1v80: ngspice, every method, the playback, the
gate on every claim at that corner and the lumped lookup's gate. The part is fixed by arc and by the
committed claims, and its trees are those of the current gate set.

Rounds of the claims
~~~~~~~~~~~~~~~~~~~~

The effective-capacitance model's claims took six rounds. In the first four a class was claimed where
every development figure of its band lay within 80% of the bound. Each fresh gate set then found misses
in about 4% of the classes or more, and a class's development worst predicted little: misses came from
classes whose development worst had been a tenth of the bound as well as from those near the limit. The
misses of the lowest band sat near its top edge (0.61 to 0.94 R_drv in run ``20261221-b281041-trees-5``).
From round five a class is claimed within half the bound, on its band and on the band above up to twice
its top edge. That rule was chosen on seeds 4 and 5, which joined the development set before the next
gate set was drawn.

.. list-table::
   :header-rows: 1

   * - Round
     - Run
     - Development seeds
     - Gate seed
     - Claims judged
     - Classes that missed, left out
   * - 1
     - ``20261221-b281041-trees-1``
     - 1
     - 2
     - 262
     - 53
   * - 2
     - ``20261221-b281041-trees-2``
     - 1, 2
     - 3
     - 202 (chosen again on seeds 1 and 2)
     - 15
   * - 3
     - ``20261221-b281041-trees-4``
     - 1 to 3
     - 4
     - 181
     - 7
   * - 4
     - ``20261221-b281041-trees-5``
     - 1 to 4
     - 5
     - 166
     - 7
   * - 5
     - ``20261221-c8c3f0d-trees-1``
     - 1 to 5
     - 6
     - 23 (the stricter rule)
     - 1 (xnor2_1 A falling to Y rising at tt_100C_1v80, driver-pin delay up to 1 R_drv, +5.21%)
   * - 6
     - ``20261221-a1991e1-trees-1``
     - 1 to 6
     - 7
     - 16
     - none

Findings
~~~~~~~~

The figures below are from run ``20261221-a1991e1-trees-1`` (4480 trees, 6720 transients of the cells,
4172 CPU seconds of ngspice, 1074 s on 7 workers), whose report is ``reports/trees.md``. On 2 cores
(``make trees JOBS=2`` pinned with ``taskset``, run ``20261221-73a5a7b-trees-1``) the same figures took
44 minutes.

- The effective-capacitance model claims 16 of its 960 classes (12 at tt_025C_1v80 and 4 at
  tt_100C_1v80), nine of them driver-pin delay up to 1 R_drv, three sink delay up to 1 R_drv, and no
  slew anywhere. The claims hold on every one of the 61 claimed figures of gate seed 7. Every other
  class stands on ``signoff/pending`` by arc with its worst on the gate set.
- Its slews are the weak part. On the gate set its driver-pin slew misses by up to +40.5% up to
  1 R_drv and +818% from 5 to 20 R_drv, and its sink delays by up to +50.7% from 1 to 5 R_drv. Up to
  1 R_drv its worst sink delay is +7.3%.
- ``dmp_ceff_elmore`` on our tables stays within 4.4% at every pin up to 1 R_drv on the gate set, but
  its sink delays reach +213% from 5 to 20 R_drv. ``arnoldi`` is the closest OpenSTA calculator at the
  sinks above 1 R_drv (worst +16.8% and +37.2%).
- ``dmp_ceff_two_pole`` gives far-end slews of the wrong sign on some trees: -178.68 ns at a sink of a
  buf_8 tree in run ``20261221-b281041-trees-ci-1``, which the reader of ``report_checks`` now takes as
  OpenSTA printed it. Its worst sink slews on the gate set are off by more than a factor of 20.
- The lumped lookup misses 3911 of the gate set's figures, so a gate on the trees does test the wire.
- The model's solve and its ngspice playback differ by at most 0.0316% and 0.107 ps over every pin of
  every tree.
