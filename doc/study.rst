Delay study
===========

The study compares three ways of finding a driver's delay and slew on a net: our own bilinear lookup in
a Liberty table, OpenSTA's ``report_dcalc`` on the net as SPEF, and ngspice with the extracted cell
driving the same network. This note covers the first two and the check that ties them together on purely
capacitive loads. The RC sweep and the ngspice side are not built yet and stand on ``signoff/pending``.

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

A net is described once (``ipolate/nets.py``) as capacitors and resistors between the driver pin, the
far end and internal nodes. The shapes are a lumped capacitance, a pi network (C near, R, C far) and a
uniform ladder of ten L sections (R/N, then C/N to ground). A lumped net puts all of its capacitance on
the driver pin and joins the far end to it through 0 ohm, so that OpenSTA finds every pin of the net in
the parasitic network.

``ipolate/spef.py`` writes the net as SPEF with the library's own units (``T_UNIT``, ``C_UNIT`` and
``R_UNIT`` from ``time_unit``, ``capacitive_load_unit`` and ``pulling_resistance_unit``). A unit that is
not 1, 10 or 100 of a SPEF unit stops the writer.

OpenSTA session
---------------

``ipolate/sta.py`` runs one OpenSTA session for a batch of requests on one cell (``tcl/dcalc.tcl``).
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
