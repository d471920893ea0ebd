OTA layout
==========

The OTA is drawn by ``layout/ota.py``, a klayout.db script that writes ``build/layout/ota.gds`` with
top cell ``ota``. ``make layout`` runs the script and then ``signoff extract signoff/ota.toml ota``,
which extracts the cell with Magic, matches it against ``spice/ota.spice`` and writes
``build/extracted/ota.spice``. The devices are drawn from layers, because the kit's KLayout PCells
do not run here. The GDS and the extraction stay in ``build/`` and are never committed.

.. image:: ota_layout.png
   :width: 60%

Floorplan
---------

The block is 50.5 x 84.8 um (4284 um²). The rows are centred on one vertical line and read from
bottom to top as follows:

- two rows of NMOS current sinks (0.5/2 um) with the two fingers of the vbn diode,
- the NMOS cascodes, the vcasn bias branch, the vcasp feed, the CMFB switches and the clamps,
- two rows of PMOS 1/1 um fingers, which hold the tail, the top sources, the reference diode and
  the vbn and vcasn feeds, all on ibias,
- the lvt input pair (12/0.5 um fingers),
- the PMOS cascodes, the vcasp bias branch, the CMFB switches and the power-down devices,
- the CMFB capacitor array.

Each finger sits on a separate diffusion with one contact column on either side. Gate contacts face
down and source and drain contacts face up, and each drops on met1 to a met2 bus in the channel
below or above its row. A net that appears in more than one channel gets one met3 track, placed as
near the mean of its terminals as the other tracks allow. Each row has a tap strip under its gate
contacts (ptap to vss in the NMOS rows, ntap to avdd in the PMOS rows), and the four PMOS rows
share one n-well. The ports and the internal nets cmfb and vbn are labelled on their met2 bus in
the top cell, so that a testbench can still probe them under a layout fault.

Matching
--------

- The input pair is ABBA four times (xinp, xinn), with a dummy finger at each end, so both
  devices share one centroid.
- The 26 sink fingers are spread over two rows. Each xsinkp finger faces an xsinkn finger at the
  same distance from the centre line, the xdiode fingers sit on the line, and each row ends in a
  dummy on both sides.
- The xtopp and xtopn fingers are crossed over the two mirror rows and have the same centroid. The
  tail fingers fill the rest of those rows, which end in dummies.
- The cascode rows are mirrored about the centre line, with each net of the positive half swapped
  for its negative twin (outp for outn, foldp for foldn, and so on). Devices that serve both halves
  sit in the middle. Fingers right of the line have their source and drain columns mirrored too.
- Dummies have gate, source and drain on their supply, so LVS drops them.

Capacitor array
---------------

The 36 units are 2 x 2 um cap_mim_m3_1, in 12 columns of 3. Each column has a separate met3
bottom plate and a met4 strip over its top plates, and holds a single capacitor. The
six columns left of the centre line hold the positive side (refresh, sense, refresh, refresh,
sense, refresh), so that its 6 sense and 12 refresh units share a centroid, and the six on the
right are their mirror image for the negative side.

The plates are 1.3 um apart. The kit's KLayout deck asks for 1.2 um between bottom plates
(capm.2b), and Magic keeps 1.34 um between a MIM and any met3 that is not its plate (capm.11),
which the plate spacing plus the 0.14 um plate margin meets. The top plates drop to met3 1.4 um
below the array for the same reason.

Verification
------------

The figures below come from ``signoff run signoff/ota.toml`` on the extracted layout. The open-loop
testbench (``benches/ota_open_loop.sp``) holds the p1 phase, biases ibias with 0.5 uA, closes the
differential loop at DC through 1e12 H and reads the gain at 1 Hz. A stand-in for the settled CMFB
drives cmfb through 1 Gohm, because the switched-capacitor CMFB has no DC path in a held phase.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck
     - 0 violations
   * - DRC, Magic full rules
     - 0 violations
   * - LVS
     - 45 devices and 13 ports match
   * - Extracted wiring
     - 636 fF in total, capacitance only
   * - Open-loop DC gain, tt
     - 69.06 dB
   * - Open-loop DC gain, ss_cold
     - 68.52 dB (limit 66 dB)
   * - Open-loop DC gain, ff_hot
     - 69.14 dB
   * - Planted fault
     - caught by LVS

The extracted and schematic gains agree to 0.001 dB, since wiring capacitance does not act at
1 Hz. Antenna and density rules were not run.

The wiring on the internal nodes is far above the old estimates, mostly from the long drain and
source columns of the input pair and from the met2 buses.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring (fF)
   * - tail
     - 91
   * - cmfb
     - 69
   * - foldp, foldn
     - 67, 61
   * - outp, outn
     - 29, 26

With the extracted OTA in place of the schematic, the stability bench gives phase margins of
89.5 degrees for the gain stage, 71.6 and 71.5 degrees for the two integrators and 71.0 degrees
for the common-mode loop, the worst of tt, ss_cold and ff_hot. The integrators lose about 10
degrees against the schematic, through the fold nodes.

Run times on this machine:

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - ``layout/ota.py``
     - 0.6 s
   * - ``signoff extract signoff/ota.toml ota``
     - 2.9 to 3.3 s
   * - ``signoff run signoff/ota.toml``, planted fault included
     - 16 to 20 s, of which DRC takes 11 to 14 s

Planted fault
-------------

``tests/faults/ota_layout_missing_unit.patch`` leaves the top unit of one negative-side sense
column out of the array, a slip that keeps the layout DRC-clean. LVS reports xcsensen with 20 um²
of MIM in the layout against 24 um² in the schematic.

Picture
-------

``doc/ota_layout.png`` is written by
``$PYTHON_EXE layout/ota.py build/layout/ota.gds --png doc/ota_layout.png``.

Gain network layout
===================

The gain network (Cin, Cf, the leak array, its switches and gating, and the reset switches of
``spice/gain_network.spice``) is drawn by ``layout/gain_network.py``, which writes
``build/layout/gain_network.gds`` with top cell ``gain_network``. ``make layout`` runs it after the
OTA and then ``signoff extract signoff/gain_network.toml gain_network``. Both scripts take their
layers and drawing helpers from ``layout/drawing.py``. Devices are drawn from layers as in the
OTA, and the gating cells are the kit's sky130_fd_sc_hd cells, placed from the kit's GDS.

.. image:: gain_network_layout.png
   :width: 60%

Floorplan
---------

The block is 181.9 x 247.3 um (44,983 um²). A switch band runs across the middle, with a MIM field
above and below it:

- Each field half holds 22 rows of 55 units of 2 x 2 um. A row shares one met3 bottom plate and
  one met4 strip over its top plates, and the rows are 3.48 um apart, which leaves the 1.2 um
  between bottom plates that the kit asks for.
- P rows take their top plates left on met5 to the sump bus and their bottom plates right on met2,
  to the inp bus (met3) or the outn bus (met2). N rows do the same the other way round, so no
  bus crosses another on its own layer.
- The band's centre line carries the two leak rows, P below and N above. Outside each leak row
  sit its ring row of dummies and then the switch slices: one slice for each leak unit, on the
  same 3.48 um pitch, directly under it.
- A slice holds the unit's four transmission gates as one NMOS and one PMOS diffusion with four
  1/0.15 um gates each, in the order outn, bot, leakbottom, clear, vcm, clear, leaktop, top, sump.
  The two clear gates share one poly contact. The unit's plates drop straight onto its own
  leaktop and leakbottom risers, and the buses of each bit join its units in the strap channel.
- Neighbouring leak units alternate the side of their top riser, so a top riser faces a top riser
  and a bottom riser a bottom one, and a vss riser runs between each unit's own top and bottom
  risers. The strap buses run, from the band's centre outward, avdd, the four bottom buses, vcm,
  the four top buses, sum, vss and out, so no bottom riser crosses the summing-node bus. Wiring
  between a unit's top and bottom nets adds to its leak capacitance whenever the unit is
  connected, and these three measures cut it at code 8 from 21.5 to about 8.6 fF (design notes,
  high-pass corner of the drawn gain network).
- The reset switches sit at the left end of each slice row as two 1 um fingers with a 2 um long
  middle diffusion.
- The 27 gating cells and 12 tap cells fill two rows left of the slices, on a shared VGND rail.
  The gate signals reach both halves of the band on met4 tracks.

Each slice row has an ntap strip to avdd and a ptap strip to vss along its whole length. A vss
strap runs between neighbouring slices. The ports are labelled on their buses in the top cell,
and so are leaktopp0 to leaktopp3 and leaktopn0 to leaktopn3. lk1b and lk2b drive nothing in the
network, so their labels sit on short met2 stubs of their own.

Matching
--------

- Counted outward from the band, the lower field half holds N, P, N, P... rows and the upper half
  P, N, P, N..., with Cf in the first two rows on either side. The leak row of either side is half
  a row from the centre line, and each bit is symmetric about the vertical axis (bit 0 at the
  centre, bit 1 at ±1, bit 2 at ±2 and ±3, bit 3 at ±4 to ±7 slice pitches). Cin, Cf and every
  leak bit of the P side therefore share one centroid at (0, -1.74 um), and those of the N side
  one at (0, +1.74 um). The interleaved rows cancel gradients between the two sides as well.
- Every Cin and Cf row is the same 55-unit row with the same exits, so the wiring between the
  plates of a row (about 0.53 fF a unit, mostly met4 over the gaps between units) comes in the same proportion
  as the units, and Cin/Cf stays at 10.
- Each field half is ringed by dummy rows and columns, and the leak rows by a ring row on their
  outer side and a column of end dummies. Every dummy has both plates on vss, so LVS drops it
  (346 units in all).
- The two halves of the band are mirror images about the centre line. The field is symmetric
  about the block's centre with P and N swapped, since the side buses change sides with the side.
- The switches and wiring are the same for every leak unit. The extracted wiring capacitance on
  the top plate is 9.4, 10.3, 9.2 and 8.4 fF per unit for bits 0 to 3, and on the bottom plate
  8.7, 9.5, 8.8 and 8.2 fF.

Coupling between a summing node and its own output adds to Cf, so two details keep it small. The
vss strap between slices takes the coupling from one slice's sump column to the next slice's outn
column, and the long middle diffusion of the reset switch moves its sump strap away from its outn
straps. Together they take the band's share from 10.3 fF to 3.3 fF.

Unit choice
-----------

Cin and Cf are built from the same 2 x 2 um unit as the leak array, so every ratio keeps
1/w + 1/l = 1 um⁻¹ and no strips were used. The extracted netlist carries every unit and every
switch finger as an instance of its own, which is what a mismatch run needs. It costs simulation
time: in a 40 us window of the whole-circuit gain testbench at tt, the extracted network took 19
to 26% more CPU time than the schematic, and merging the MIM units into one instance per
capacitor won back about half of that. Strips of 1.1 x 11 um would cut the MIM instances by a
factor of three, but 110 Cu is not a whole number of such strips (about 3.0 Cu each), and they
would not touch the switch fingers.

Verification
------------

The figures below come from ``signoff run signoff/gain_network.toml`` on the extracted layout. The
testbench ``benches/gain_network_ratio.sp`` closes both sides around an ideal differential
amplifier of gain 1e6, with the reset switches open and the leak array idle at code 0, and reads
the differential gain at 10 kHz.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck
     - 0 violations
   * - DRC, Magic full rules
     - 0 violations
   * - LVS
     - 360 devices and 20 ports match, dummies dropped
   * - Extracted wiring
     - 3,956 fF in total, capacitance only
   * - Cin/Cf, tt
     - 9.971
   * - Cin/Cf, ss_cold
     - 9.976
   * - Cin/Cf, ff_hot
     - 9.965 (limits 9.9 and 10.1)
   * - Planted fault
     - caught by LVS

The schematic gives 10.000. The 0.3% below it comes from couplings to the summing node that are
not in proportion to the units:

.. list-table::
   :header-rows: 1

   * - Coupling to sump (the same to sumn with P and N swapped)
     - Extracted (fF)
   * - inp, in parallel with Cin
     - 588.3
   * - outn, in parallel with Cf
     - 62.0
   * - inn, across from the other side
     - 13.1
   * - outp, across from the other side
     - 1.3
   * - sumn
     - 302.4
   * - vss
     - 118.4

Only the couplings to driven nodes (the inputs and the outputs) enter Cin/Cf. The summing node's
capacitance to vss, to the other summing node and to the switch junctions does not, because the
bench amplifier holds both summing nodes at the same potential. With the real OTA, that capacitance
lowers the feedback factor and enters the gain row through the OTA's finite gain. The wiring alone
gives about 0.7 pF a side in differential mode, counting the sump to sumn coupling twice.

Run times on this machine:

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - ``layout/gain_network.py``
     - 0.5 s
   * - ``signoff extract signoff/gain_network.toml gain_network``
     - 4.6 to 6.3 s
   * - ``signoff run signoff/gain_network.toml``, planted fault included
     - 15 to 24 s, of which DRC takes 9 to 16 s

Antenna and density rules were not run.

Planted fault
-------------

``tests/faults/gain_network_layout_floating_top.patch`` leaves out the top-plate strap of the
outermost bit-3 leak unit on either side, as if that position were a ring dummy. The layout stays
DRC-clean, and LVS finds the unit's top plate on a net of its own, with bit 3 switching seven units
against eight in the schematic.

Picture
-------

``doc/gain_network_layout.png`` is written by
``$PYTHON_EXE layout/gain_network.py build/layout/gain_network.gds --png doc/gain_network_layout.png``.
