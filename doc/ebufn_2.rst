vtt_ebufn_2
===========

``vtt_ebufn_2`` is our conventional tri-state driver. Z follows A while TE_B is low and
floats while TE_B is high, with the pins of the kit's ``sg13g2_ebufn_2``. It is the reference
for the failsafe driver: both are drawn on our template and share the same pre-driver, so the
failsafe bench compares the two on equal terms. With its VDD off and the bus held high it
leaks into the dead rail like the kit's cell.

Circuit
-------

The pre-driver makes ``oe = !TE_B``, ``pg = NAND(A, oe)`` and ``c = NOR(A, TE_B)``, the nodes
that the failsafe driver's pre-driver makes too. The output has no enable device in series.
MP1 and MN2 take their gates from ``pg`` and ``c``, where the kit stacks an enable device on
each side. An unstacked device needs half the width of a stack for the same drive, so the
output fits in two fingers in each row of our 3.36 um template. Device names follow the failsafe driver, whose
pull-down is also MN2.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - Width, um
     - Role
   * - MPOE, MNOE
     - oe
     - TE_B
     - VDD, VSS
     - 0.42, 0.32
     - enable inverter
   * - MPGE, MPGA
     - pg
     - oe, A
     - VDD
     - 0.50 each
     - NAND pull-ups
   * - MNGA, MNGE
     - pg, x
     - A, oe
     - x, VSS
     - 0.55 each
     - NAND stack
   * - MPCA, MPCT
     - y, c
     - A, TE_B
     - VDD, y
     - 0.84 each
     - NOR stack
   * - MNCA, MNCT
     - c
     - A, TE_B
     - VSS
     - 0.32 each
     - NOR pull-downs
   * - MP1
     - Z
     - pg
     - VDD
     - 1.32, two fingers
     - pull-up
   * - MN2
     - Z
     - c
     - VSS
     - 0.74, two fingers
     - pull-down

Layout
------

The cell is ten sites wide, 16.13 um2, the area goal. Its devices sit in seven gate columns,
left to right the enable inverter, the NAND, the two output fingers and the NOR, drawn as
shared-diffusion strips (see the template document). The PMOS strip runs unbroken across the
cell. The NMOS strip breaks once, between the NAND's ``pg`` drain and the output's VSS source.

Between the rows four Metal1 levels carry the horizontal wiring. From the bottom they hold
``c`` on its way from the NOR to the output's lower gates, the A pin, the TE_B pin and ``pg``
on its way from the NAND to the output's upper gates. A and TE_B are therefore long bars that
the router can reach from many Metal2 tracks. Two drains have to cross these bars, and both
are lifted on Metal2. The NAND's NMOS drain joins ``pg`` through a Metal2 lift on the track
at x = 1.68 um, and the output drains are joined on Metal2 at x = 2.93 um, which is also part
of the Z pin. The Z lift lies between two Metal2 tracks and blocks both of them over the cell,
so three of the cell's ten Metal2 tracks are taken.

The output's upper gates are joined by a poly strap above the lower row's reach and contacted
left of the first finger. The lower gates are joined by a poly block under the Z lift and
contacted between the fingers.

Benches
-------

The failsafe bench shows the leak that the failsafe driver exists to remove. With VDD at 0 V
and the bus at 1.2 V, ``pg`` and ``c`` sit near 0 V, so MP1 is on with Z as its source, and
the drain junctions of MP1 are forward biased into the dead well. The kit's cell, run through
the same bench from the kit's CDL, leaks about as much. The figures below come from the
commands in the first column, on the netlist that ``make cells`` extracted.

.. list-table::
   :header-rows: 1

   * - Command
     - Corner
     - ivdd_na
     - vstress_peak_v
   * - ``python -m vtt.sim ebufn_2 --bench failsafe``
     - typ
     - 2.857e7
     - 1.198
   * - ``python -m vtt.sim ebufn_2 --bench failsafe --corner slow``
     - slow
     - 3.018e7
     - 1.200
   * - ``python -m vtt.sim sg13g2_ebufn_2 --kit --bench failsafe``
     - typ
     - 2.927e7
     - 1.171
   * - ``python -m vtt.sim sg13g2_ebufn_2 --kit --bench failsafe --corner slow``
     - slow
     - 3.196e7
     - 1.197

With VDD up and the driver off, a 1.44 V bus draws 35 nA from the bus at typ
(``python -m vtt.sim ebufn_2 --bench tolerant``) and 1.5 uA at slow, where VDD is 1.08 V and
the bus is 0.36 V above it. The tolerant bench's peak stress reaches 1.47 V at typ, because
node ``c`` dips about 30 mV below VSS when TE_B falls while Z still holds 1.44 V. The
conventional driver has no limit on these, and they are given only for comparison with the
failsafe driver.
