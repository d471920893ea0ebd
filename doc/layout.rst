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
89.6 degrees for the gain stage, 61.4 and 72.0 degrees for the two integrators and 71.0 degrees
for the common-mode loop, the worst of tt, ss_cold and ff_hot (``make stability-views``,
doc/runs/stability_views.txt). The integrators lose 10 to 12 degrees against the schematic
(73.2 and 81.7 degrees), through the fold nodes.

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

The gain network (Cin, Cf, the leak array with its switches and gating, and the reset switches of
``spice/gain_network.spice``) is drawn by ``layout/gain_network.py``, which writes
``build/layout/gain_network.gds`` with top cell ``gain_network``. ``make layout`` runs it after the
OTA and then ``signoff extract signoff/gain_network.toml gain_network``. Both scripts take their
layers and drawing helpers from ``layout/drawing.py``. Devices are drawn from layers as in the
OTA, and the gating cells are the kit's sky130_fd_sc_hd cells, placed from the kit's GDS.

.. image:: gain_network_layout.png
   :width: 60%

Floorplan
---------

The block is 221.6 x 215.1 um (47,670 um²). A switch band runs across the middle, with a MIM
field above and below it:

- Each field half holds 22 rows of 2 x 2 um units, 69 (``ROW_UNITS``) a row in the lower half and
  68 in the upper half. A row shares one met3 bottom plate and one met4 strip over its top plates,
  and the rows are 3.48 um apart, which leaves the 1.2 um between bottom plates that the kit asks
  for.
- Each side has one Cf row and ten Cin rows in either half, so Cf is 69 + 68 = 137 units a side
  and Cin 1370, exactly ten times Cf. The high-pass corner is centred by the size of the leak
  unit rather than by Cf, because one unit of Cf moves the corner by about 0.7% and the
  transistors leave less than that at either end (Unit choice, below).
- ``UPPER_TRIM`` (1) is the number of units left out of every row of the upper half, and 0 gives
  whole rows. ``ROW_UNITS`` and ``UPPER_TRIM`` can be changed alone, since the ring and the side
  buses follow them, but xcfp/xcfn (2 x ``ROW_UNITS`` - ``UPPER_TRIM`` units) and xcinp/xcinn
  (ten times as many) in the schematic must be changed to match.
- A trimmed row stays centred on the vertical axis, so its units sit half a column pitch off
  those of the full rows, and each of its ends is 1.42 um further from the ring, which does not
  move.
- P rows take their top plates left on met5 to the sump bus and their bottom plates right on met2,
  to the inp bus (met3) or the outn bus (met2). N rows do the same the other way round, so no
  bus crosses another on its own layer.
- Each half of the band reads outward as follows: the ntap strip, the PMOS gate channel
  (clear0b to clear3b and rhpb), the PMOS row, the four top-plate buses, the NMOS row, the NMOS
  channel (connect0 to connect3, clear0 to clear3, rhp, then out, vss and sum) and the ptap strip.
  The ntap is tied straight to the avdd track and the ptap to the vss bus.
- The leak row of each side lies over its PMOS gate channel, 9.19 um from the centre line, with
  every unit in line with its own switch slice on the same 3.48 um pitch and 0.9 um from its PMOS
  row. Its ring row of 2 x 2 um dummies sits 3.72 um further in, which leaves the 1.2 um between
  bottom plates, and the strip between the two ring rows is empty.
- Each of the 15 units of a leak row has a met3 bottom plate of its own, and the plates are
  joined by a 0.4 um met3 neck along the row's inner edge. The plate is the output that the row
  leaks to (outn for P, outp for N) and reaches the out bus on a met3 riser just left of the
  slices, above the out column of the leftmost slice. The end dummies of the leak row sit
  0.72 um further out than the slice pitch to make room for that riser.
- A slice holds one PMOS diffusion with the clear device (leaktop, clearb, out) and one NMOS
  diffusion with the connect and clear devices (sum, connect, leaktop, clear, out), all
  0.42/0.15 um. The two rows turn their source and drain sides to each other, and their gate
  contacts face their own gate channel. Neighbouring slices are mirrored, so sum columns meet at
  one slice boundary and out columns at the other.
- The reset switches sit at the left end of the two rows as two 1 um fingers with a 2 um long
  middle diffusion. Each of their three columns runs straight from the PMOS across to the NMOS
  and on to its bus.
- The 19 gating cells and 9 tap cells fill two rows left of the slices, on a shared VGND rail.
  The gate signals reach both halves of the band on met4 tracks.

The ports are labelled on their buses in the top cell, and so are leaktopp0 to leaktopp3 and
leaktopn0 to leaktopn3 on the top-plate buses. The extraction gives these nets the schematic's
names, xleakp0_top to xleakp3_top and xleakn0_top to xleakn3_top.

Top-plate net
-------------

A unit's top plate swings between its output and its summing node at every leak event, so every
capacitance on it adds to the leak, and only the MIM part of it follows Cf over the corners. The
switches therefore sit right beside their own unit, and the net is kept short and the same for
every unit:

- The met4 over a leak unit is 1.4 x 1.4 um, just enough for its via3 array, so the MIM's own
  capm edge is the only part of the top plate near the bottom plate's rim.
- The top plate drops on a 0.34 um met4 strap straight from the unit to a via stack just beyond
  the PMOS row, about 1.8 um of met4 outside the MIM. Beyond the bottom plate's rim nothing on
  met3 lies under the strap, and the stack's met3 pad sits 1.34 um from the MIM, the least that
  the kit allows.
- The stack meets the met1 top column, which starts on the PMOS top contact and crosses the four
  top-plate buses to the NMOS top contact. Only the column's ends are 0.26 um wide, and it is
  0.14 um wide in between.
- Nothing else lies between the two rows. The sum and out columns step sideways to the slice
  boundary on the inner edge of their row and run outward there, 1.74 um from any top column,
  and the gate contacts drop to the channels on the far side of each row. The PMOS out column
  crosses the top-plate buses on its way to the NMOS channel.
- The top-plate buses are 0.14 um met2 on a 0.8 um pitch, in the order bit 3, bit 0, bit 1,
  bit 2 from the PMOS row. Bit 3's long bus thus runs beside bit 0's short one rather than beside
  bit 2's. Each bit's bus is drawn as long per unit as bit 3's, so bit 0 carries a short stub of
  its own and bits 1 and 2 a little more bus than they need. Every strap and every column has
  the same length, and only the via onto the bit's own bus moves.

Matching
--------

- Counted outward from the band, the lower field half holds N, P, N, P... rows and the upper half
  P, N, P, N..., with Cf in the first two rows on either side. The interleaved rows cancel
  gradients between the two sides as well.
- Every row is centred on the vertical axis, so Cin and Cf of both sides have their centroid at
  x = 0. In y the shorter upper rows pull the centroids down from where whole rows put them
  (-1.74 um for P and +1.74 um for N), by 0.23 um for Cf and 0.51 um for Cin:

  .. list-table::
     :header-rows: 1

     * - Side
       - Cf centroid (um)
       - Cin centroid (um)
     * - P
       - (0, -1.97)
       - (0, -2.25)
     * - N
       - (0, +1.51)
       - (0, +1.23)

  Cin and Cf of a side are thus 0.28 um apart in y, by the same amount and in the same direction
  on both sides. With ``UPPER_TRIM`` = 0 they share one centroid again.
- Each leak bit is symmetric about the vertical axis (bit 0 at the centre, bit 1 at ±1, bit 2 at
  ±2 and ±3, bit 3 at ±4 to ±7 slice pitches), so every leak bit of a side shares one centroid
  with the others and with Cin and Cf in x. In y the leak row lies 7.45 um further out than the centroid
  of Cin and Cf, which was the price of bringing the switches under the units.
- Within a field half every Cin and Cf row is the same row with the same exits, and Cin and Cf
  of a side both take half their rows from each half. The wiring between the plates of a row
  therefore comes in the same proportion as the units.
- Each field half is ringed by dummy rows and columns, and the leak rows by a ring row on their
  inner side and an end dummy at either end. Every dummy has both plates on vss, so LVS drops it.
- The two halves of the band are mirror images about the centre line, and the field is symmetric
  about the block's centre with P and N swapped, apart from the shorter rows of the upper half.

Coupling between a summing node and its own output adds to Cf. A vss bus runs between the sum and
out buses of each NMOS channel, and the long middle diffusion of the reset switch keeps its sum
column away from its out columns.

Unit choice
-----------

Cin and Cf are built from the 2 x 2 um unit. Each leak unit is 1.675 x 2.48 um, with 3.8% more
MIM than the unit and the same 1/w + 1/l = 1 um⁻¹ within 0.03%, so the kit's edge term moves Cl
and Cf alike over the cap corners. Its size centres the high-pass corner, since the top plate's
parasitic adds to the leak and a step of one unit of Cf is coarser than the margin that the
transistors leave. No strips were used.

The extracted netlist carries every unit and every switch finger as an instance of its own, which
is what a mismatch run needs. It costs simulation time, and ``layout/merge_extracted.py`` merges
the MIM units into one instance per capacitor, and the fingers of each device into one instance
with each node's own junction area and perimeter, for the whole-circuit benches.

Verification
------------

The figures below come from ``signoff run signoff/gain_network.toml -j 2`` at ``ROW_UNITS`` = 69
and ``UPPER_TRIM`` = 1 against the schematic's 137 and 1370 units, planted fault included. The testbench
``benches/gain_network_ratio.sp`` closes both sides around an ideal differential amplifier of
gain 1e6, with the reset switches open and the leak array idle at code 0 (every top plate held on
its output), and reads the differential gain at 10 kHz.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck
     - 0 violations
   * - DRC, Magic full rules
     - 0 violations
   * - LVS
     - 115 devices and 54 nets on either side, matched uniquely, dummies dropped
   * - Extracted wiring
     - 3,735 fF in total, capacitance only
   * - Cin/Cf, tt
     - 9.984
   * - Cin/Cf, ss_cold
     - 9.987
   * - Cin/Cf, ff_hot
     - 9.981 (limits 9.9 and 10.1)
   * - Planted fault
     - caught by LVS

The schematic gives 10.000.

The top-plate capacitance below is the sum of every extracted capacitor on a bit's top-plate net
in ``build/extracted/gain_network.spice`` (before merging), divided by the bit's units. It is the
wiring only, so the junctions and gate overlap of the three switches come on top. The P and N
sides agree to the last digit shown. The last column but one holds vss, avdd and the gate nets.

.. list-table::
   :header-rows: 1

   * - Bit (units)
     - To the summing node (fF a unit)
     - To the output (fF a unit)
     - To other bits (fF a unit)
     - To everything else (fF a unit)
     - Total (fF a unit)
   * - 0 (1)
     - 0.04
     - 0.72
     - 1.09
     - 0.59
     - 2.43
   * - 1 (2)
     - 0.04
     - 0.72
     - 1.00
     - 0.60
     - 2.36
   * - 2 (4)
     - 0.07
     - 0.74
     - 0.47
     - 0.78
     - 2.06
   * - 3 (8)
     - 0.04
     - 0.76
     - 0.19
     - 0.86
     - 1.85

The previous drawing, with the leak row at the centre line and an 11 um met4 riser from each unit
across the ring row and the PMOS gate channel, had 3.3 to 4.1 fF a unit. Of bit 3's 0.86 fF to
everything else, 0.50 fF goes to vss, 0.19 fF to avdd and 0.12 fF to clear3b. Much of the output
part is the MIM's own edge over the rim of its bottom plate, which a Cf unit carries as well (the
outn-to-sump wiring comes to about 0.55 fF per Cf unit). The bus that lies next to the NMOS row
(bit 2's) picks up 0.03 fF a unit more from the summing node than the others. Coupling between
the bits comes from neighbouring units, straps and columns 3.48 um apart and from neighbouring
buses, and at code 8 it counts as leak to the output.

The model testbench ``benches/model/gain_network.sp`` runs the merged extraction. A held bit's top
plate sits on the output in both of its copies, so coupling to a held bit lands in cl_over_cf and
not in cpt_over_cl. At tt:

.. list-table::
   :header-rows: 1

   * - Code
     - cl_over_cf
     - cl_over_cf per unit
     - cpt_over_cl
   * - 1
     - 0.00848
     - 0.00848
     - 0.145
   * - 2
     - 0.01683
     - 0.00842
     - 0.147
   * - 4
     - 0.03207
     - 0.00802
     - 0.171
   * - 8
     - 0.06274
     - 0.00784
     - 0.183
   * - 15
     - 0.11525
     - 0.00768
     - 0.180

Cf comes out at 1342 fF and csum_over_cf at 0.398. Over the corners, with ``make hp-corner``
(doc/runs/highpass_corner.txt), which runs the model bench and the transistor bench stage_corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - cl_over_cf, code 8
     - cpt_over_cl, code 8
     - f_hp, model (Hz)
     - f_hp, transistors (Hz)
   * - tt
     - 0.06274
     - 0.183
     - 249.01
     - 249.42
   * - ss_cold
     - 0.06236
     - 0.146
     - 239.57
     - 238.67
   * - ff_hot
     - 0.06319
     - 0.221
     - 258.95
     - 261.28

The model's corner spreads by a ratio of 1.081 from ss_cold to ff_hot and the transistors' by
1.095, against the 1.105 that the limits of 237.5 and 262.5 Hz allow. Nearly all of the model's
spread comes from cpt_over_cl (a ratio of 1.066), since cl_over_cf moves by only 1.3%, so what is
left is mostly the top plate's capacitance to ground (the three switches and the wiring above)
against a MIM that moves by +18% and -19%. Why the transistors spread more than the model was not
looked for. On the transistors the corner lies 0.49% above the lower limit at
ss_cold and 0.46% below the upper one at ff_hot, and in the model 0.87% and 1.35% inside.

Run times on this machine:

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - ``layout/gain_network.py``
     - 0.6 s
   * - ``signoff extract signoff/gain_network.toml gain_network``
     - 4 to 8 s
   * - ``signoff run signoff/gain_network.toml -j 2``, planted fault included
     - 26 s, of which DRC takes 15 s

Antenna and density rules were not run.

Planted fault
-------------

``tests/faults/gain_network_layout_floating_top.patch`` leaves out the met4 strap that drops the
top plate of the outermost bit-3 leak unit (position 7) onto its slice on either side. The layout
stays DRC-clean, and LVS finds each of the two units' top plates on a net of its own, with bit 3
joining seven units against eight in the schematic.

Picture
-------

``doc/gain_network_layout.png`` is written by
``$PYTHON_EXE layout/gain_network.py build/layout/gain_network.gds --png doc/gain_network_layout.png``.
