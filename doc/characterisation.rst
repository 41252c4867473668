Characterisation
================

Our Liberty files come from ngspice runs of ``vtt.char`` on the netlists that ``signoff
extract`` writes, ``build/extracted/vtt_NAME.spice``, which are also the netlists that
sign-off simulates when it checks the tables. Nothing is taken from the kit's Liberty except
its index values, so that the comparison with the kit reads both libraries at the same
points.

.. code-block:: sh

   make cells                 # GDS, LEF and extracted netlists
   make liberty CORNER=slow   # build/liberty/vtt_slow.lib; with no CORNER, typ and slow
   make verilog               # build/verilog/vtt_NAME.v from the typical Liberty
   make views                 # copies LEF, Liberty and Verilog into lef/, liberty/ and verilog/

The corners, with their process, supply and temperature, are those of the locked limits
file, and the Liberty file of each corner is named after it.

What is measured
----------------

The characteriser reads each cell's function from ``cells/library.yaml`` and finds its arcs.
An input has an arc to an output in every state of the other inputs (the side state) in
which the output follows that input. Each arc's sense comes from the function. Where every
side state gives the same sense, one timing group holds the arc with no ``when``, and each
table point takes the side state with the slowest delay, as sign-off expects. An input that
can move the output both ways, such as the select of ``vtt_mux2_1``, gets one timing group
per sense, each with the ``when`` of its side states.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is read
   * - delay
     - from the input's 50 % crossing to the output's, input a straight ramp whose 20 to 80 %
       time is the table's slew
   * - output slew
     - 20 to 80 % of the output swing, in the side state of the slowest delay
   * - internal energy
     - the charge from VDD over the edge's window times VDD, less the leakage of the states
       before and after the edge over that window, and less VDD times the charge that the
       load took where the output rose. It is the mean over the side states.
   * - hidden energy
     - the same for an input edge that moves no output, such as S while A0 equals A1, one
       ``internal_power`` group on the input for each such side state
   * - pin capacitance
     - the input's charge over the swing, at a slew of 0.174 ns with the smallest load, as the
       mean over the side states, rising and falling apart
   * - leakage
     - the power from VDD and from every input held high, in each input state, from a DC
       operating point. The cell's figure is the mean over the states.

The Liberty header carries the thresholds and the slew derating that sign-off simulates
with, so the two agree by construction.

Decks
-----

Each arc and side state gets one deck per input slew. The deck holds one copy of the cell
and runs one transient per load, with the input rising and then falling. Every load has its
own window, long enough for the input ramp and for the output to settle through a pull
resistance of 8 kOhm, which is pessimistic for every cell drawn so far. If the output has
not come within 2 % of its rail at the end of a window, or a measure found no crossing, that
load runs again with its window doubled, at most three times, and then the cell fails.

The transients use Gear integration with the truncation error bound of sign-off's own decks
(TRTOL 0.15) and a relative tolerance of 1e-4. The time step then follows the edges of the
point, and the largest step, one fiftieth of the run, only keeps flat stretches from being
stepped over. We chose these settings on the select arc of ``vtt_mux2_1`` at typ, with
A0 = 1 and A1 = 0, against the same decks run with the default trapezoidal method and a step
no larger than a 20 000th of the run. Every delay and slew of the 49 points stayed within
0.1 ps or 0.5 % of that reference, the energies within 4 % and the input capacitance within
0.1 %. The comparison was a one-off script run while the characteriser was written, and it
is not kept in the repository. The separate-deck test below repeats a smaller check on every run.

The kit's ngspice is built with OpenMP, and it runs two threads unless ``num_threads`` is
set, whatever ``OMP_NUM_THREADS`` holds. Every deck therefore runs with ``num_threads=1``
from the copy of the kit's ``.spiceinit`` in its run folder, and the decks run in a pool of
one worker per core (``JOBS``, by default ``nproc``).

Verilog models
--------------

``vtt.verilog`` writes each cell's module from its function and pins in
``cells/library.yaml``, with a ``specify`` path per timing group of the typical Liberty. The
path delays are the Liberty's ``cell_rise`` and ``cell_fall`` at an input slew of 0.3294 ns and
a load of 0.0648 pF, the middle point of the index. Tap and fill cells get empty modules.

Run time
--------

Finding 9 of "Design review of the VTT plan" asks for the stage's time on two cores. The run below was made with
``taskset -c 2,3 python3 -m vtt.char CELL --corner CORNER --jobs 2``, one cell at a time, on
this project's machine.

.. list-table::
   :header-rows: 1

   * - Cell
     - Decks per corner
     - typ, CPU s
     - slow, CPU s
   * - vtt_inv_1
     - 8
     - 4
     - 3
   * - vtt_mux2_1
     - 49
     - 101
     - 82

Both corners of the four cells in the Liberty files took 84 s of wall time and 159 CPU
seconds in ``taskset -c 2,3 make liberty JOBS=2``, against the 20 minutes that the stage has
for the whole library. ``vtt_mux2_1`` takes 1.4 to 1.7 CPU minutes per corner, about what the
budget allows on average for each of the library's twelve cells at two corners. CI prints the
stage's time on every run.

What is not done yet
--------------------

Three-state outputs are not characterised yet, so ``vtt_ebufn_2`` is left out of the Liberty
files and has no Verilog model. Both commands say so when they run, and the cell's logic,
liberty and arcs items stay in ``signoff/pending``. Pin capacitance is one figure per
direction, with no range over the side states.

Tests
-----

``tests/test_char.py`` checks the measurements. One grid point of ``vtt_inv_1`` (0.174 ns,
39 fF) is run both by the characteriser and by the separate deck
``tests/cases/char_inv_point.sp``, with a fixed 1 ps step, and the delays and slews of both
edges must agree within 1 % or 1 ps, the input charge within 5 %. The two edges differ by
more than that, so a swapped edge would fail. Other cases check the edge energy and the
input capacitance against hand values, the slowest side state picked in both orders, the
settling limit on both sides of 2 %, the retry of only the unsettled loads, and a missing,
garbled or wrongly ported netlist, which must fail. ``tests/test_views.py`` checks the
Liberty reader and the Verilog generator, and ``tests/test_logic.py`` the function parser.
