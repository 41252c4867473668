vtt_ebufnft_2
=============

``vtt_ebufnft_2`` is our failsafe tri-state driver, drawn. Its circuit and sizes are those of
"Sizing of vtt_ebufnft_2", and its schematic is ``cells/vtt_ebufnft_2.cdl``. This document
explains the layout in ``cells/vtt_ebufnft_2.py``, which ``vtt.frame`` and ``vtt.layout`` turn
into ``build/gds/vtt_ebufnft_2.gds``.

Frame
-----

The cell is double height, 6.72 um on ``vtt_site_2h``, with VSS at the top and bottom edges and
VDD in the middle. ``vtt.frame`` draws the frame of every cell, and a layout source that sets
``ISLAND = True`` gets the island frame.

.. list-table::
   :header-rows: 1

   * - Part
     - x, um
     - y, um
     - Notes
   * - row-NWell strips
     - 0 to 0.78 and 7.86 to 8.64
     - 1.50 to 5.22
     - the row NWell of both rows at each side edge, each tied to VDD by an n-tap under the
       middle rail
   * - left NMOS column
     - 1.09 to 2.27
     - 0.37 to 6.60
     - PWell, N+ active 0.31 um from every NWell (NW.d)
   * - WELL island
     - 2.58 to 6.06
     - 0.90 to 5.82
     - 1.80 um from both strips (NW.b1), its own n-tap on WELL, pSD over all but the tap
   * - right NMOS column
     - 6.37 to 7.55
     - 0.37 to 6.60
     - as the left one

Every other cell's row NWell stops at its side edges, and the island stops 0.90 um short of
the top and bottom edges, so a driver stacked on a driver or mirrored across the shared VSS
edge keeps 1.80 um between the two islands. A row cell placed between two drivers finds its
well joined to a strip on either side and tied through the strips' n-taps.

Width
-----

The cell is 18 sites, 8.64 by 6.72 um or 58.06 um2, where the area goal is 16 sites and
51.61 um2. The strips and the two clearances take 7.16 um of any width, so the island is what
sets it. Inside the island's NWell enclosure (NW.c) the PMOS have 2.86 by 4.30 um, and the
VDD rail crosses the middle, where only VDD contacts can land (a non-VDD contact keeps 0.45 um
from the rail's centre). Each half of the island holds two strips of upright gates with a
channel for gate pads between them, and no more. The pre-driver's PMOS also live on the island,
with their bodies on WELL, as the sizing study chose.

.. list-table::
   :header-rows: 1

   * - Strip
     - Devices, left to right
     - Length, um
   * - upper, far from the rail
     - MPOE, MPGE, MPGA, MPCA, MPCT
     - 2.65
   * - upper, near the rail
     - MP3, MP5, MP4
     - 1.83
   * - lower, near the rail
     - MP2, MP6, MP6, MP2 (two fingers each)
     - 2.60
   * - lower, far from the rail
     - island tap, MP7, MP1, MP1
     - 2.47

At 17 sites the island would give 2.38 um, too short for the pre-driver's strip or the strip
of MP2 and MP6 with their contacted regions. A denser island would need one more strip per
half, which the height leaves no room for with the present device widths, so the area goal
stays listed under ``vtt:goals:*``.

Devices and wiring
------------------

The NMOS stand in the columns as strips of level gates, each gate padded towards the side
where its net runs. The upper left column holds the NAND and the enable inverter, the upper
right MN5 and the NOR, the lower left MN3, and the lower right the pull-down. The schematic
draws the pull-down as two stacks of MN1 and MN2 with their own middle nodes, because the two
stacks sit end to end in one strip.

Gates on VDD reach the rail in poly. MP6 and MP5 share a poly bar under the rail, MP4 has a pad
of its own under it, and MN1 and MN5 share a poly line up the right gap, as MN3's does in the
left gap. The pre-driver's VDD sources, which lie far from the rail, join it over Metal2 in the
left gap. The tap, MP7's drain and the drains of MP2 and MP6 make WELL over Metal2 in the lower
half.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
   * - A
     - pin across the top of the cell on Metal1, down the left strip to MNGA and beside the NOR to
       MNCA
   * - TE_B
     - pin along the pre-driver's pad row on Metal1, joined to MPCT and MNCT over Metal2 past the
       pad of A
   * - Z
     - pin on a Metal2 trunk in the right gap at x = 6.02 um, with the drains of the lower half
       joined on Metal1 under the island's lower strip, where the pads of MP2 take them too
   * - b
     - Metal2 trunk at x = 2.88 um, from MP5 and MP3 across the rail to MN3 and to the strap
       that joins the gates of MP7 and MP1 below the island's lower strip
   * - pg
     - from the NAND straight down to MP3, and over Metal2 at x = 2.47 um to MNGA and MN3
   * - c
     - from MPCT to the NOR on Metal1, down a Metal2 trunk at x = 7.62 um to the strap of the MN2
       gates
   * - e, oe
     - Metal1 in the channel between the upper strips

Metal2 is used inside the cell, so about six of the cell's eighteen Metal2 tracks are blocked
over part of its height. The Z pin lies between two tracks.

Checks and benches
------------------

Sign-off's DRC, LVS, extraction, LEF and abutment checks pass on the cell, its abutment check
laying it beside every other cell and above and below a copy of itself, upright or flipped in
x. The stacks mirrored across VSS and the cells between two drivers go through ``make
abutment``, as the template document explains. Three faults of the design are planted in
copies.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - ``well_tracking_pmos_deleted``
     - removes MP6 from the schematic and the layout source
     - ``failsafe_well_ebufnft_2``
   * - ``well_tracking_pmos_from_pg``
     - gates MP6 from pg in both, wiring pg to MP6 under the lower strips
     - ``tolerant_well_dip_ebufnft_2``
   * - ``well_island_merged``
     - joins the island to the left strip with NWell
     - LVS

The pg-gated copy first hung Magic's extraction in sign-off's flat mode for a Metal1 run 0.09 um
above the strip's lower edge, and extracted in seconds with the run 0.11 um above it. The drawn
cell is not affected, but a layout edit that makes Magic's extraction hang shows up as a
time-out of ``signoff extract``.

The benches run on the netlist that ``signoff extract`` writes, with the island's ``ddnwpsub``
junction sized from the drawn NWell, 17.12 um2 and 16.8 um around. "Sizing of vtt_ebufnft_2"
gives the failsafe bench on the extracted cell beside the extracted ``vtt_ebufn_2``.
