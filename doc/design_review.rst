Design review
=============

Before any design work, the plan went through the review recorded in "Design review of the
VTT plan", and a second set of cases was found later by reading the plan and the
specification. This table keeps each finding with
the fix that the plan took and the test or run that covers it. Where that test belongs to a
part that is not built yet, the row says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The WELL island cleared only the cell's side edges. The row above shares the VDD
       edge and a mirrored driver below shares the VSS edge, so in a 3.36 um row the island
       could be only 0.66 um tall.
     - high
     - Double-height drivers (6.72 um, VSS at both edges) with the island from 0.90 to
       5.82 um, 1.80 um from the side edges. No cell's NWell passes its edges.
     - ``vtt_ebufnft_2`` and ``vtt_ebufnft_4`` are drawn on ``vtt_site_2h`` with their
       islands from 0.90 to 5.82 um (``vtt.frame``), and ``tests/test_layout.py`` checks the
       island's clearances in the frame. Sign-off's abutment check lays each driver above and
       below a copy of itself and beside every other cell in each flip, through the kit's
       deck, and passes. In the routed block of ``make block`` four drivers sit in two
       adjacent double-height rows, each ``vtt_ebufnft_4`` stacked on a ``vtt_ebufnft_2``
       across their shared VSS edge, and sign-off's DRC and LVS of the block pass (the
       document "The routed block"). ``python -m vtt.placement`` fails the block if no
       stacked pair is found.
   * - 2
     - ``[[rebuilt]]`` compared each committed view with itself, because the generators
       wrote into ``lef/``. A stale committed LEF passed.
     - high
     - Generators write only under ``build/``, ``make views`` copies into ``lef/``, and
       ``[[rebuilt]]`` compares the two.
     - The fault ``stale_committed_lef`` (``tests/faults/stale_site_lef.patch``) leaves the
       committed site LEF at 3.78 um in sign-off's copy and must fail ``rebuilt``. It runs
       in every ``signoff run``.
   * - 3
     - With the bus at 1.44 V and VDD up, the net current into VDD is negative, so a lone
       maximum on it fails a correct cell.
     - high
     - The tolerant figure is the current drawn from the bus, and rows that may read
       slightly negative have a minimum.
     - ``tests/test_bench.py``, ``test_tolerant_currents_keep_their_sign``: with 1 Mohm from Z
       to VDD the tolerant bench reads +240 nA drawn from a 1.44 V bus and -200 nA from a
       1.0 V bus, as Ohm's law gives. ``test_failsafe_currents_flow_from_the_bus_into_vdd``
       checks the failsafe signs the same way.
   * - 4
     - Enabling the driver while the bus source holds 1.44 V, and the first fast fall from
       1.44 V, overstressed devices, so one 1.32 V limit over the whole run failed a
       correct cell.
     - high
     - The bench releases the bus onto 600 fF before it enables the driver. DC stress is
       judged against 1.32 V and peaks against 1.44 V.
     - The tolerant bench in ``vtt.sim`` runs its phases in that order, and
       ``tests/test_bench.py``, ``test_tolerant_enables_only_after_the_release``, checks that
       TE_B falls and A moves only after the bus switch has opened.
       ``test_tolerant_stress_of_the_pair`` checks the DC and peak stress against hand values.
   * - 5
     - The 10 nA failsafe limit was judged only at tt 25 C and ss 125 C, while tt 125 C and
       ff 125 C leak more.
     - medium
     - Rows at 125 C at both corners. ff 125 C stays in the pending list until a fast
       corner exists.
     - On the schematic, ``test_schematic_meets_the_locked_row`` in
       ``tests/test_ebufnft.py`` holds ``vtt_ebufnft_2`` to the 125 C rows at typ and slow.
       Sign-off judges the rows once the driver is drawn. ``corner:fast`` stays pending.
   * - 6
     - ABC aborts when it maps a mux tree onto a library with no two-input gate.
     - high
     - Our own Yosys script maps the tree with ``muxcover`` and a techmap, and hands the
       netlist to the flow through ``SYNTH_NETLIST_FILES``.
     - ``make block`` synthesises with ``block/synth.ys``. ``python -m vtt.synth`` stops on
       any cell that is not in the library, and ``tests/test_synth.py`` runs it and shows
       the netlist equal to the RTL over every input vector in Icarus Verilog.
   * - 7
     - The flow's synthesis runs ``check -assert``, which rejects a net with four
       three-state drivers.
     - high
     - As in 6.
     - ``make block`` in every CI run, whose netlist has four drivers on ``bus``.
   * - 8
     - ``make cells`` did not extract, so a bench had no netlist on a fresh checkout and
       read a stale one after a layout edit.
     - medium
     - ``make cells`` ends with ``signoff extract``. A bench refuses a netlist whose GDS is
       older than its layout source, and extracts again a netlist older than its GDS or
       schematic.
     - ``make cells`` in ``make test``. The unit test ``test_stale_in_both_orders`` covers
       the age comparison. In ``tests/test_bench.py``, a GDS newer than its netlist is
       extracted again (``test_netlist_older_than_its_gds_is_extracted_again``), and a
       failed extraction, a newer schematic with no ``signoff`` on the path and a GDS older
       than its layout source are each refused.
   * - 9
     - Characterisation did not fit 15 minutes on 2 cores.
     - high
     - Stop time and step follow each point's slew and load, enable and disable share a
       transient, the grid may be reduced, and the stage has 20 minutes. The grid is not
       reduced. Each load of a row gets its own run, so a small load is not stepped
       through the long window of a large one.
     - ``make test`` prints the time of its liberty stage, which characterises both
       corners. A run on two cores is recorded under "Run time" in the "Characterisation" document.
   * - 10
     - ``tapcell -distance 36`` leaves the first 36 um of a row without a tap, more than
       20 um from a tie (LU.a, LU.b).
     - medium
     - ``vtt_tap_1`` is also the endcap, and the distance keeps every active within 20 um
       of a tie. Sign-off runs the kit's full deck, latch-up rules on, on the routed block.
     - Sign-off's DRC places each cell between taps, and its DRC of the routed block, with
       ``vtt_tap_1`` as tap and endcap at ``tapcell -distance 18``, passes with the latch-up
       rules on.

Second review
-------------

These cases were found later by reading the plan and the specification, with nothing
simulated. The numbers are those of "Design review of the VTT plan".

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - What the plan takes
     - Test or run
   * - 11
     - Row cells rely on the row NWell reaching a tap. A driver has no row NWell in its
       island columns or in the 1.80 um up to its side edge, so ``vtt_inv_1`` between two
       drivers has a floating well, and ``vtt_fill_1`` there is a well narrower than NW.a.
       Cell DRC places each cell between taps and cannot show it.
     - Each driver carries row NWell to both side edges, tied to VDD inside it and 1.80 um
       from the island, as written in the template document. Driver, inv_1, driver and
       driver, fill_1, driver arrays join the abutment cases.
     - Both drivers carry both strips, each tied by an n-tap under the middle rail, and
       sign-off's DRC and abutment checks pass on them. ``make abutment`` judges the arrays
       of driver, inv_1, driver and driver, fill_1, driver for every pair of the two drives
       in both orders, and their stacks across VSS, as "Well continuity around the failsafe
       drivers" in the template document says. In the routed block a ``vtt_inv_1`` stands
       between the facing islands of a ``vtt_ebufnft_2`` and a ``vtt_ebufnft_4`` in each
       double-height row, and sign-off's DRC and LVS of the block pass.
   * - 12
     - With VDD off and the bus at 1.44 V, MN1, MN3, MN5, MP4, MP5 and MP6 hold 1.44 V
       across their oxide at DC, over the 1.32 V limit, and no sizing changes it.
     - The unpowered bus is limited to 1.32 V DC and 1.44 V in transients, which each
       cell's datasheet states.
     - The failsafe bench with ``--bus 1.32`` on the schematic of ``vtt_ebufnft_2``, in the
       sizing study's unpowered table at five process and temperature points, where the
       DC stress reads 1.32 V and no more. The datasheets are listed under
       ``view:datasheets``.
   * - 13
     - MP6, gated by pg, joined WELL to the still-low Z on every driven rising edge, so
       WELL fell and forward biased the source junction of MP1. Only the DC margin was
       limited.
     - MP6 takes its gate from VDD, and the tolerant bench reports ``well_dip_mv`` over
       the driven edges into 600 fF under the locked 300 mV rows.
     - ``tests/test_ebufnft.py``: ``test_schematic_meets_the_locked_row`` holds the
       schematic to ``tolerant_well_dip_ebufnft_2`` at typ and slow, and
       ``test_mp6_gated_from_pg_breaks_the_well_dip`` applies
       ``tests/faults/well_tracking_pmos_from_pg.patch`` to a copy and expects the row to
       fail at both corners. The patch gates MP6 from pg in the layout source too, and
       sign-off's ``[[fault]]`` entry ``well_tracking_pmos_from_pg`` plants it in a copy of the
       drawn cell, where the extracted driver must fail the row.

Review of the changed plan
--------------------------

One reviewer worked the fixes of cases 12 and 13 through with ngspice runs on a first-size
schematic sketch.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - What the plan takes
     - Test or run
   * - 14
     - With MP6 gated by VDD, nothing ties WELL to VDD while Z is driven high, and a
       power-up with TE_B low and A high left WELL 0.24 to 0.51 V below VDD for
       microseconds.
     - MP7, a small copy of MP1 with its drain on WELL. The tolerant bench adds a
       power-up with 100 ns and 10 us ramps under the well-dip rows, and every bench adds
       the island's ``ddnwpsub`` junction.
     - The tolerant bench's power-up runs, whose dips ``test_tolerant_well_dips_against_the_divider``
       in ``tests/test_bench.py`` checks against a resistor divider with the junction in the
       deck, and ``test_schematic_meets_the_locked_row``, which holds the schematic to
       ``tolerant_well_dip_ebufnft_2`` at typ and slow. The tables of "Sizing of the
       failsafe drivers" give the dip after each ramp, with MP7 and without it.
   * - 15
     - The row-NWell strips at the side edges were closer to the island than NW.b1
       allows.
     - The island keeps 1.80 um from every other NWell, strips included, so it starts at
       least 2.58 um from a side edge. The pre-driver's PMOS may share the island.
     - The drawn ``vtt_ebufnft_2`` puts the pre-driver's PMOS on the island, which is
       3.48 um wide in an 18-site cell, 1.80 um from both strips. ``vtt_ebufnft_4`` does the
       same on an island 4.14 um wide in a 20-site cell. Sign-off's DRC and abutment checks
       pass on both, and ``tests/test_layout.py`` checks the clearances of the frame. The
       goals of 16 and 19 sites are missed and stay under ``vtt:goals:*``.
   * - 16
     - No row tested the 1.32 V unpowered bus, where the sketch read 51 nA at ff 125 C,
       and the stress list left out MP1, MP2 and MP7.
     - Leakage and margin rows at 1.32 V (``unpowered_*``), and the stress list names all
       nine devices.
     - ``test_schematic_meets_the_locked_row`` holds the schematic to every
       ``unpowered_*`` row of ``vtt_ebufnft_2`` at typ and slow. The bench's device table
       lists every device's gate voltages. The sizing study gives ff 125 C as
       information, and ``corner:fast`` stays pending.

Review of the island floorplan and the datasheets
--------------------------------------------------

Findings 17 to 21 of "Design review of the VTT plan" came from a review of the island floorplan
and the datasheet plan. Findings 18 and 20 belong to the datasheets, which ``make datasheets``
writes for every cell.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - What the plan takes
     - Test or run
   * - 17
     - A 1.44 V edge on an unpowered bus couples ``b`` about 20 mV above the bus and puts
       more than the 1.44 V peak limit across MP1.
     - The unpowered bus is limited to 1.40 V in transients, and the failsafe bench runs at
       1.40 V as ``overshoot_ebufnft_2``.
     - Sign-off's ``overshoot_stress_peak_ebufnft_2`` row on the extracted cell at typ and
       slow, and ``tests/test_ebufnft.py`` on the schematic. The extracted cell reads
       1.414 V at typ and 1.417 V at slow, as "Sizing of the failsafe drivers" lists.
   * - 18
     - A generator that writes the committed pages makes ``[[rebuilt]]`` compare a page with
       itself.
     - Pages are written under ``build/datasheets/`` and copied by ``make views``.
     - ``python -m vtt.datasheet`` writes only under ``build/datasheets/``, and ``[[rebuilt]]``
       compares ``doc/datasheets/*.md`` with it. The sign-off fault ``datasheet_number_edited``
       changes one delay on a committed page and must fail ``rebuilt``.
   * - 19
     - The island's active area does not hold twelve PMOS at 16 sites.
     - The island is drawn first, and the cell takes the width it needs.
     - Sign-off's DRC passes on the drawn ``vtt_ebufnft_2`` at 18 sites and
       ``vtt_ebufnft_4`` at 20 sites. The goals of 16 and 19 sites stay missed under
       ``vtt:goals:*``, as "vtt_ebufnft_2" and "vtt_ebufnft_4" explain.
   * - 20
     - A page that holds simulator noise differs between machines.
     - Figures are printed to three significant figures, and below their resolution as
       below it.
     - ``tests/test_datasheet.py`` holds each resolution to a figure just above and just
       below it. The bench figures are still printed from one ngspice run each, so a digit
       that another machine's simulator rounds the other way would fail ``rebuilt`` there.
   * - 21
     - TE_B at 0 V enables the driver as soon as VDD rises, and a power-up with the bus held
       then draws about 0.3 mA from the bus.
     - TE_B must be held high through every VDD ramp while another domain can drive the bus.
       The failsafe bench ends with that power-up, TE_B raised first.
     - Sign-off's ``failsafe_powerup_ibus_ebufnft_2`` row, 0.122 uA at typ and 0.094 uA at
       slow on the extracted cell. The sign-off fault ``te_b_gates_on_vss`` and
       ``tests/test_ebufnft.py`` hold a schematic whose TE_B gates are on VSS to fail it, and
       the sizing study runs the power-up with TE_B at 0 V, 307 uA at tt 25 C.

Review of the drawn drivers
---------------------------

Findings 22 to 28 of "Design review of the VTT plan" came from runs on the drawn library and
were handed to issues of their own. The rows below are those of the three-state index and of
the rail bands. Finding 23 belongs to the cold power-up table, which "Sizing of the failsafe
drivers" gives under "Power-up in the cold", and stands in ``signoff/pending`` as
``study:cold_powerup_dip``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - What the plan takes
     - Test or run
   * - 22
     - OpenSTA counts a three-state output's own capacitance in the load of its net, and our
       tables of Z were indexed by the load outside the cell, so the timer read each table of
       ``vtt_ebufnft_2`` 9.29 fF past the load that it was measured at.
     - The tables of a three-state output are indexed by the whole load, the deck's load
       outside the cell plus Z's capacitance for the table's edge.
     - ``python -m vtt.timer`` in ``make tristate`` times both drivers from port to port with
       no load and at 50 and 64.8 fF, at typ and slow, and holds each data path to 2 % of a
       direct ngspice run and the net to the load plus Z's capacitance. On the tables before
       this change its delays of ``vtt_ebufnft_2`` at typ were 5.9 to 18 % above ngspice. The
       sign-off fault ``z_tables_old_index_paths`` puts the old index back and must fail it.
       ``tests/test_timer.py`` runs it on a driver with closed forms, where the old index must
       fail.
   * - 24
     - TopMetal1 stripes across the core, joined to the Metal1 rails by via stacks, shorted
       the Metal2 that ``vtt_ebufnft_2`` drew over its middle rail, and the block had avoided
       them with a ring in the core margin, which a larger block cannot do.
     - Over every rail a band 0.86 um wide holds no Via1 and nothing on Metal2 or above.
       ``vtt_ebufnft_2`` crosses its middle rail in poly and diffusion, and ``vtt_ebufn_2``
       moved two Metal2 ends up by 0.04 um. The block's grid is the kit's kind.
     - ``python -m vtt.bands`` in ``make cells`` reads every built cell, and
       ``tests/test_bands.py`` holds it to shapes just inside and just outside a band. The
       routed check passes on the block with the stripes, and the sign-off faults
       ``z_trunk_over_middle_rail`` and ``z_trunk_over_middle_rail_ebufnft_4`` must fail it.
   * - 25
     - With the tables on the whole load, a reader that takes them at the load outside the
       cell reads below the first index point, and the Verilog writer stops.
     - Every reader of a table at an outside load adds the pin's capacitance for the edge
       first.
     - ``vtt.compare`` reads both libraries that way and checks that each first point is
       ``min_capacitance`` plus the pin's capacitance (``tests/test_compare.py``). The
       Verilog writer reads the point of 64.8 fF plus Z's capacitance and stops on a table of
       the old index or with the edges' capacitances swapped (``tests/test_views.py``). The
       committed views were rebuilt, and the compare tables of the drawn cells kept their
       values.
   * - 26
     - Sign-off's ``arcs`` check drives a three-state table's index as the load outside the
       cell, so it fails items of a correct table, and a stand-in that checked the data arc
       at typ alone would miss the enable tables and the slow corner.
     - The ``arcs`` items of the drivers' delays and slews are ``tool:`` rows, and a check
       of our own takes one point of every Z delay and transition table, data arc and
       enable, rise and fall, at typ and slow, against a direct ngspice run.
     - ``python -m vtt.tristate`` in ``make tristate``. The sign-off faults
       ``enable_tables_old_index``, which writes only the enable tables on the old index, and
       ``z_tables_old_index_points``, which writes every table of Z on it, must fail it.
       ``tests/test_tristate.py`` holds its runs to closed forms.
   * - 27
     - A grid whose VDD stripes missed the middle rails of two of the four drivers would
       pass as "a stripe over every driver" and hide a short there.
     - The stripes sit at the drivers' own pitch of 10.08 um, a VDD and a VSS stripe 2 um
       either side of each driver's centre, set from where the floorplan placed the drivers.
     - ``python -m vtt.placement`` fails ``6_final.def`` when a driver lacks a VDD stack on
       its middle rail or a VSS stack on an outer rail, with cases in
       ``tests/test_placement.py`` one database unit outside a driver and on the wrong rail or
       net.
   * - 28
     - OpenSTA also counts Z's own capacitance in the switching power of the net, and our
       internal energy keeps Z's own charge, 13.7 fJ a cycle of ``vtt_ebufnft_2`` at typ.
     - The charge is left in the energy, since sign-off's energy check takes off the
       load's CV2 alone, and the documents say so.
     - The "Characterisation" document, and the line that ``vtt.compare`` prints under its
       energy table, checked against 2 fF at 1.2 V in ``tests/test_compare.py``.
   * - 29
     - A floating switched-off VDD charges through MP1 on bus edges, and a driver with TE_B
       low then pulls on the bus.
     - The operating conditions hold it at 0 V.
     - None, since every bench drives VDD from a source.
