The arlo cell library
=====================

The ``arlo`` package draws SKY130 analog cells in Magic. Each generator is one procedure in one file of ``generators/``, takes its parameters as a Tcl dict, and writes exactly one cell to ``build/mag/CELL.mag``. The view writer (``arlo::write_views``) reads the same dict in separate code and writes the xschem symbol and schematic to ``build/xschem/``, which xschem netlists headless into ``build/netlist/CELL.spice`` for LVS and simulation.

A cell's name is a readable part followed by six hexadecimal digits, the CRC-32 of the whole normalised parameter dict (defaults filled in, lengths in nm, the generator's name included). The readable part gives the generator, the device type and the main sizes (``mirror_n_w2l4_u2_r1x4_sS1xS2``), but net names may contain the characters that separate its fields, so only the checksum tells two cells apart. Equal names therefore mean equal cells, with one exception that the tools catch: both build tools stop with an error when two entries of one build give the same name with different parameters, and build a cell listed twice with equal parameters once.

The package is loaded inside Magic::

   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc script.tcl

with ``lappend auto_path generators; package require arlo`` in the script, after which ``arlo::mirror {device nfet_01v8_lvt w 2 l 4 ratio {1 4} units 2 sources {S1 S2}}`` returns the name of the cell it wrote. A generator may be called from a block's own layout script. It saves the loaded cell, the units, the snap and the box before it draws, and restores them when it has written its cell or failed, so the block script carries on where it was. A cell that is already placed in another cell in memory cannot be deleted by Magic, and being of the same name it is the same cell, so it is written again as it stands.

Conventions
-----------

Lengths are given in um and are converted to integer nanometres, so a value must lie on the 5 nm grid (0.35 and 0.69 are accepted, 0.352 is refused). Only ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` may be drawn as MOS devices, with or without the ``sky130_fd_pr__`` prefix. L must be at least 0.35 um and a finger W at least 0.42 um, which is the narrowest model bin. Both are limited to 100 um.

Every MOS cell sits inside a guard ring drawn by the guard ring code: a p-tap ring around nfets and an n-well with an n-tap ring around pfets. The substrate is VSS, so an nfet's body and a p ring are always on VSS. A pfet's body and an n ring are on VDD by default, or on a positive rail named by ``bulk`` (such as VR for the clock's ring), which must not be VSS or the name of another port of the cell. The bulk net is a port of every MOS cell.

A bad parameter raises a Tcl error with error code ``ARLO PARAM generator key`` and a message that names the parameter, such as ``arlo mirror: parameter 'ratio' is 1:1:1:1:1:1 with 1 units each, so 6 entries have an odd unit count and cannot share a centroid (at most one may be odd)``. No cell is written in that case. Every generator refuses an unknown key, a key given twice, a missing required key, and a value that is not of the key's kind (a length, a whole number, a net name, a list or a box).

Placement
---------

Every cell is drawn with the lower left corner of its abutment box (Magic's ``FIXED_BBOX`` property) at the origin, and Magic's ``getcell`` places a cell by that box. The box keeps a margin around the drawing that is half of what a neighbour needs: 0.635 um around an n-well, half the 1.27 um n-well spacing, and 0.135 um around a p-tap ring, half the 0.27 um diff/tap spacing. Cells may therefore be placed with their abutment boxes touching, in any order and on any rail. Two n-wells on different rails, such as a pfet cell on VR beside one on VDD, are then 1.27 um apart and do not merge, and a p-tap ring stays clear of a neighbour's well and taps. Abutment boxes must not overlap. ``tests/layout.magic.test`` abuts a pfet device on VR to a pfet mirror on VDD, and an nfet cell to a pfet cell on either side, and runs Magic's full DRC and an extraction of each pair.

device
------

One MOS transistor as a row of fingers with shared diffusion. Source and drain columns alternate from the left, the gates are joined by a poly strap to a pad at the right, the sources by a metal1 bus below the row and the drains by one above it.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - ``device``
     - required
     - ``nfet_01v8_lvt`` or ``pfet_01v8_lvt``
   * - ``w``
     - required
     - width of one finger in um
   * - ``l``
     - required
     - gate length in um
   * - ``fingers``
     - 1
     - number of fingers, at most 64
   * - ``dummies``
     - 0
     - 1 adds a dummy finger at each end, its gate tied to the bulk net and its diffusion shared with the end source or drain column
   * - ``bulk``
     - VSS or VDD
     - net of the guard ring and body; VSS for an nfet, VDD or another positive rail for a pfet

Ports, in symbol and layout order: ``D``, ``G``, ``S`` and the bulk net. The readable part of the name is ``device_n_w2l1_f4_d`` for an nfet of 2 um fingers, L = 1 um, four fingers and dummies, with ``_bNET`` added for a bulk other than VSS or VDD. A pfet body named ``D``, ``G`` or ``S`` is refused.

guard
-----

A closed ring of tap around a box given in um. A p ring is p-tap (psd) on the substrate, an n ring is n-tap (nsd) inside an n-well that reaches 0.18 um beyond the tap. The tap carries a local-interconnect ring and a metal1 ring, each contacted along its whole length at the minimum contact pitch, and the ring's net is a metal1 pin on its lower side. The MOS generators call the same code for their own rings.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - ``kind``
     - required
     - ``p`` or ``n``
   * - ``box``
     - required
     - inner box ``{x0 y0 x1 y1}`` in um; only its size counts, because the cell is drawn from the origin
   * - ``width``
     - 0.41
     - ring width in um; 0.41 um is the least that holds a contact with its enclosure, and narrower is refused
   * - ``net``
     - VSS or VDD
     - the ring's net; VSS for a p ring, VDD or another positive rail for an n ring
   * - ``cap``
     - 0
     - 1 places a MOS gate capacitor (W = 1 um, L = 0.5 um, source and drain tied to the ring) inside the ring, with its gate as port ``T``; the box must then be at least 2 by 3 um

The box must be at least 0.27 um wide, so that the ring's sides keep the diff/tap spacing, and at least 0.55 um high, so that each upright side holds an mcon with its spacing to the corners. Ports, in symbol and layout order: ``T`` (with ``cap 1``) and the ring's net, which may not be ``T``.

A standalone ring holds no device, and LVS and extraction cannot judge a cell without one, so the gallery rings are drawn with ``cap 1``.

Guard ring check
----------------

Extraction and LVS see a tap as a wire and cannot tell a missing or open ring, so ``checks/guard.tcl`` (``make check-guards``) checks every built cell. Each MOS device must lie inside a ring of the right kind, and each ring must be closed in tap, li and metal1, contacted with no gap over 1 um along each side (from its first to its last corner), and carry the label of exactly one net. That net must be VSS for a p ring. For an n ring it must be VDD or VR, or a net given with ``-nwell-nets``, and the n ring must lie inside an n-well. A flat file does not say which rail its cell was drawn for, so VR is accepted on any cell. The bulk port's connection is held by LVS.

A cell that uses subcells is read with them. Each ``use`` is found beside the file that names it (or in the folder that the use line gives), its rectangles are placed by its ``transform``, and its labels keep their instance path (``x1/VDD``), of which the last part names the net. A block is therefore checked as a whole, and a ring removed or opened in one of its cells fails it there too. Arrays of subcells are refused. Two planted faults, a ring removed and a ring opened by one contact pitch, must fail the check, and both are run by ``signoff run signoff/library.toml``.

mirror
------

A ratioed current mirror drawn as a common-centroid array of unit devices, one finger per unit. Entry 1 of the ratio is the diode by default. Each entry has its own drain net and source net, so a 1:4 pair with split sources can be drawn as one array.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - ``device``
     - required
     - ``nfet_01v8_lvt`` or ``pfet_01v8_lvt``
   * - ``w``, ``l``
     - required
     - size of one unit in um
   * - ``ratio``
     - required
     - list of whole numbers, one per entry (``{1 1 2}``), at most 16 entries
   * - ``units``
     - 1
     - units per step of the ratio, so an entry of ratio r holds r times ``units`` devices; at most 512 driven units in all
   * - ``sources``
     - every entry on net ``S``
     - one source net per entry
   * - ``diode``
     - 1
     - the entry whose drain is the gate
   * - ``dummies``
     - 1
     - a dummy column at each end and a dummy row above and below, tied to the bulk net
   * - ``bulk``
     - VSS or VDD
     - net of the guard ring, body and dummies; VSS for an nfet, VDD or another positive rail for a pfet

Placement follows the unit counts. When every entry has an even count, the units are spread over two rows, the second being the first turned by 180 degrees about the array centre (a seven-entry mirror of two units is ABCDEFG over GFEDCBA). When exactly one entry has an odd count, a single row is drawn as a palindrome about the centre. Either way every entry has its centroid at the array centre. More than one odd count cannot be placed and is refused, as are fewer than two entries, a ``sources`` list of the wrong length, a ``diode`` index outside 1 to the number of entries, a source net named like a gate or drain port, and a pfet body named ``G`` or like a drain. A source may be the body net, as the pfet mirrors with sources on VDD are.

The schematic writes each entry as copies (``mult``) of one unit finger, as the layout draws it, and the dummies as copies of one finger on the bulk net. A single kit device of several fingers is a different device to the kit's models: in an ngspice run of the mirror bench on the earlier schematic form, the 1:1 mirror drawn as W = 4 um, nf = 2, L = 1 um failed the BSIM4 parameter check (a negative pclm in the selected bin) and the run stopped. LVS merges the copies, so it compares each entry's total width.

The netlists are written in xschem's simulation format, which gives each kit device both ``m`` and ``mult`` equal to its copy count. The kit divides a device's threshold offset by the square root of W L mult, so ``mult`` makes the copies of an entry average their offsets as separate devices do. xschem's LVS format writes ``m`` alone, and then every copy of an entry shares one random draw, which overstates the entry's mismatch by the square root of its copy count. The same netlists serve LVS: ``signoff``'s LVS passed on all 11 gallery cells with them, and in a separate run netgen 1.5.321 with the kit's set-up file (``sky130A_setup.tcl``) read the simulation-format netlist of ``mirror_n_w2l1_u2_r1x1_04e446`` beside Magic's extraction of its layout, counted 16 devices on each side (so ``m`` and ``mult`` did not multiply twice) and reported that the circuits match uniquely.

Ports, in symbol and layout order: ``G``, then ``D2`` and so on for each entry that is not the diode, then each source net that differs from the bulk net, then the bulk net. The readable part of the name lists the unit size, the units, the ratio and the sources (``mirror_n_w2l4_u2_r1x4_sS1xS2``), with ``_gN`` added when entry N is the diode.

Gallery
-------

``cells/library.tcl`` lists the gallery. Cells marked ``block`` are those that blocks will use, and their symbols and schematics are committed in ``xschem/`` and compared with the built ones by ``[[rebuilt]]``.

.. list-table::
   :header-rows: 1

   * - cell
     - generator
     - use
   * - ``device_n_w1l0p5_f1_e54859``
     - device
     - block
   * - ``device_n_w2l1_f4_d_de26da``
     - device
     - gallery
   * - ``device_p_w2l0p5_f1_bVR_1709fd``
     - device
     - block
   * - ``device_p_w2l1_f4_d_f5ba53``
     - device
     - gallery
   * - ``guard_p_6x4_w0p41_VSS_c_6cc1b2``
     - guard
     - gallery
   * - ``guard_n_6x4_w0p41_VDD_c_1e3915``
     - guard
     - gallery
   * - ``mirror_n_w2l4_u2_r1x4_sS1xS2_5cc936``
     - mirror (the PTDC pair)
     - block
   * - ``mirror_n_w2l1_u2_r1x1_04e446``
     - mirror
     - gallery
   * - ``mirror_p_w2l4_u2_r1x1_sVDD_bc5804``
     - mirror
     - block
   * - ``mirror_p_w2l4_u2_r1x1x2_sVDD_2c0528``
     - mirror (reference and summing)
     - block
   * - ``mirror_n_w1l1_u2_r1x1x1x1x1x1x1_65a2a6``
     - mirror (seven entries)
     - gallery

``signoff/library.toml`` signs off every gallery cell with the kit's DRC decks and Magic's full rule set, LVS with pins and device sizes, and extraction. Its corners (tt, ss and ff at 1.2 V and 27 C) and bench limits are the library's own, in ``signoff/library.limits.toml``.

Mirror bench
------------

``cells/benches/mirror_ratio.sp`` feeds 2 uA into the diode of every gallery mirror and measures each output current on the extracted netlists (with wire resistance for the 1:4 and 1:1 nfet mirrors, whose ``[[cell]]`` entries ask for it). The ratio error is the output current over the ratio times the input current, minus one. With each output held at the diode's own gate voltage, only the layout (placement, dummies and wiring) and mismatch can make the copies differ, so the systematic error must lie within ±0.5 % at tt, ss and ff. The 1:4 and 1:1 nfet outputs are also held at half the supply, where channel-length modulation adds to the error, under a stretch limit of ±3 %.

In ``signoff run signoff/library.toml`` after the mismatch rows were added, the matched-drain error was -0.050 to -0.051 % for the 1:4 mirror and under 1e-4 % for the 1:1 mirror at all three corners, and under 1e-9 % for the pfet and seven-entry mirrors, whose netlists carry no wire resistance. At half the supply it was 0.10 to 0.49 % for the 1:4 mirror (L = 4 um) and 1.60 to 2.93 % for the 1:1 mirror (L = 1 um), the largest at ff in each case.

``tests/mirror_bench.test`` runs the same deck at tt on stand-in netlists, so that a swapped sense or a wrong factor in any figure shows. Outputs holding 3 of 4 units, 11 copies against 10, 15 against 20 and 9 against 10 must read -25, +10, -25 and -10 %, each within 0.5 %. The schematic netlists of all five mirrors, a second simulation beside the extracted one, must read within 0.01 % of zero at matched drains, and a missing cell, a garbled device line or a missing netlist file must give no figure and the reason ngspice gave.

Mismatch at 1.08 V
------------------

Each mirror output has a row for the sigma of its ratio error over 30 fixed-seed mismatch samples at tt, 27 C and 1.08 V, the lowest supply of the blocks, on the extracted netlist. A block's own Monte Carlo runs can then be read against the same cell figures at the same supply. The hand sigma is the threshold offset of the diode entry and of the output entry, each the kit card's coefficient (5.456 mV um for the nfet, 10.89 mV um for the pfet) over the square root of W L times the entry's unit count, taken together and multiplied by the diode unit's gm/ID. ``cells/benches/mirror_hand.tcl`` takes gm/ID from an operating point of the schematic netlist at 1.08 V and prints the hand figures. Each limit is 1.5 times the hand figure, because a sigma taken from 30 samples stays under 1.5 times the true sigma with 99 % confidence (chi-square with 29 degrees of freedom). The limits are in ``signoff/library.limits.toml``.

.. list-table::
   :header-rows: 1

   * - mirror and output
     - gm/ID (/V)
     - hand sigma (%)
     - limit (%)
     - sigma of 30 samples (%)
   * - 1:4 nfet, L 4 um, D2
     - 13.47
     - 2.05
     - 3.1
     - 1.82
   * - 1:1 nfet, L 1 um, D2
     - 19.53
     - 7.53
     - 11.3
     - 7.36
   * - 1:1 pfet, L 4 um, D2
     - 6.53
     - 2.51
     - 3.8
     - 1.87
   * - 1:1:2 pfet, L 4 um, D2 (ratio 1)
     - 6.53
     - 2.51
     - 3.8
     - 2.27
   * - 1:1:2 pfet, L 4 um, D3 (ratio 2)
     - 6.53
     - 2.18
     - 3.3
     - 1.78
   * - seven entries, W 1 um, L 1 um, D2
     - 16.64
     - 9.08
     - 13.6
     - 10.21
   * - seven entries, D4
     - 16.64
     - 9.08
     - 13.6
     - 9.27
   * - seven entries, D7
     - 16.64
     - 9.08
     - 13.6
     - 9.31

The gm/ID and hand figures are from ``tclsh cells/benches/mirror_hand.tcl 1.08``, and the sample sigmas from the ``signoff run signoff/library.toml`` named above. The nfet figures lie within 13 % of the hand figure. The pfet figures lie at 0.7 to 0.9 times it, as the plan's own measurement leads one to expect: at a fixed current density the kit's pfet varied as 11.6 to 13.8 mV um for a pair of devices, against 15.4 mV um from its threshold term ("arlo-cells architecture", Starting figures).

``tests/mirror_mismatch.test`` checks the netlist form against the layout. It runs 200 copies of the 1:1 nfet mirror in one operating point, each copy drawing its own offsets, on the schematic netlist, on the Magic extraction of its layout (devices only, in four runs of 50 copies), and on the schematic netlist with ``mult`` removed. In the run made for this section the sigmas were 7.24 % (schematic), 7.43 % (layout) and 10.67 % (``m`` alone) against a hand figure of 7.53 %. The schematic must lie within 25 % of the layout, both within 30 % of the hand figure, and the netlist with ``m`` alone must fail both comparisons.
