The arlo cell library
=====================

The ``arlo`` package draws SKY130 analog cells in Magic with seven generators: ``device``, ``guard``, ``mirror``, ``pair``, ``triode``, ``resistor`` and ``mimcap``. Each generator is one procedure in one file of ``generators/``, takes its parameters as a Tcl dict, and writes exactly one cell to ``build/mag/CELL.mag``. The view writer (``arlo::write_views``) reads the same dict in separate code and writes the xschem symbol and schematic to ``build/xschem/``, which xschem netlists headless into ``build/netlist/CELL.spice`` for LVS and simulation.

A cell's name is a readable part followed by six hexadecimal digits, the CRC-32 of the normalised parameter dict (lengths in nm, the generator's name included) without the keys that stand at their defaults, so that a key added to a generator later does not rename the cells drawn before it. The readable part gives the generator, the device type and the main sizes (``mirror_n_w2l4_u2_r1x4_ss1xs2``), but net names may contain the characters that separate its fields, so only the checksum tells two cells apart. The name is in lower case, because ngspice in the HSPICE-compatible mode that ``signoff`` runs it in matches subcircuit names by case. Equal names therefore mean equal cells, with one exception that the tools catch: both build tools stop with an error when two entries of one build give the same name with different parameters, and build a cell listed twice with equal parameters once.

The package is loaded inside Magic::

   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc script.tcl

with ``lappend auto_path generators; package require arlo`` in the script, after which ``arlo::mirror {device nfet_01v8_lvt w 2 l 4 ratio {1 4} units 2 sources {S1 S2}}`` returns the name of the cell it wrote. A generator may be called from a block's own layout script. It saves the loaded cell, the units, the snap and the box before it draws, and restores them when it has written its cell or failed, so the block script carries on where it was. A cell that is already placed in another cell in memory cannot be deleted by Magic, and being of the same name it is the same cell, so it is written again as it stands.

Conventions
-----------

Lengths are given in um and are converted to integer nanometres, so a value must lie on the 5 nm grid (0.35 and 0.69 are accepted, 0.352 is refused). Only ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` may be drawn as MOS devices, with or without the ``sky130_fd_pr__`` prefix. L must be at least 0.35 um and at most 20 um, because the lvt models are binned up to 20.2 um and ngspice finds no model for a longer device. A finger W must be at least 0.42 um, the narrowest model bin, and at most 100 um.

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

Ports, in symbol and layout order: ``D``, ``G``, ``S`` and the bulk net. The readable part of the name is ``device_n_w2l1_f4_d`` for an nfet of 2 um fingers, L = 1 um, four fingers and dummies, with ``_b`` and the net added for a bulk other than VSS or VDD. A pfet body named ``D``, ``G`` or ``S`` is refused.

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

The netlists are written in xschem's simulation format, which gives each kit device both ``m`` and ``mult`` equal to its copy count. The kit divides a device's threshold offset by the square root of W L mult, so ``mult`` makes the copies of an entry average their offsets as separate devices do. xschem's LVS format writes ``m`` alone, and then every copy of an entry shares one random draw, which overstates the entry's mismatch by the square root of its copy count. The same netlists serve LVS: ``signoff``'s LVS passed on all 11 gallery cells with them, and in a separate run netgen 1.5.321 with the kit's set-up file (``sky130A_setup.tcl``) read the simulation-format netlist of ``mirror_n_w2l1_u2_r1x1_d2512a`` beside Magic's extraction of its layout, counted 16 devices on each side (so ``m`` and ``mult`` did not multiply twice) and reported that the circuits match uniquely.

Ports, in symbol and layout order: ``G``, then ``D2`` and so on for each entry that is not the diode, then each source net that differs from the bulk net, then the bulk net. The readable part of the name lists the unit size, the units, the ratio and the sources (``mirror_n_w2l4_u2_r1x4_ss1xs2``), with ``_gN`` added when entry N is the diode and ``_dr`` for a driven mirror.

pair
----

An interdigitated pair of two devices, A and B, as one row of unit devices, one finger each. The default order is ABBA repeated, so that both devices have their centroid at the middle of the row. ABAB may be asked for where a block needs it, and leaves A one unit pitch to the left of B. The units of each device alternate their orientation (source left, then source right), and a dummy unit at each end ties its gate, source and drain to the bulk net. The drains and sources run on metal2 tracks under the row and the two gates on tracks over it, each brought to a metal1 pin at the right of the array.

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
   * - ``units``
     - 2
     - units of each device, at most 64; even for ABBA
   * - ``pattern``
     - ``abba``
     - ``abba`` or ``abab``
   * - ``sources``
     - ``common``
     - ``common`` (one source net ``S``) or ``split`` (``SA`` and ``SB``)
   * - ``dummies``
     - 1
     - a dummy unit at each end of the row
   * - ``bulk``
     - VSS or VDD
     - net of the guard ring, body and dummies; VSS for an nfet, VDD or another positive rail for a pfet

Ports, in symbol and layout order: ``DA``, ``DB``, ``GA``, ``GB``, then ``S`` or ``SA`` and ``SB``, then the bulk net. An odd unit count with ABBA is refused, as is a pfet body named like a port. ``tests/pair.magic.test`` extracts written cells and finds both centroids at one point for ABBA, and A one unit pitch left of B for ABAB, with the sign following the order in which the two devices are read.

triode
------

A resistor of long MOS devices in triode. Each string is one strip of diffusion from end ``A`` on the left to end ``B`` on the right, crossed by ``series`` gates that stand one poly space (0.21 um) apart with no contact between them, so that each gate extracts as its own device. The ``parallel`` strings are stacked at the diff spacing and every gate column crosses all of them. A poly strap joins the gate columns to a metal1 pad at the right, and a metal1 bus at each end carries that end's pin. Poly is painted only off the diffusion, because Magic reads poly on diffusion as a standard-threshold device.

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
   * - ``series``
     - 1
     - units in each string, at most 16
   * - ``parallel``
     - 1
     - strings between ``A`` and ``B``, at most 16
   * - ``dummies``
     - 0
     - 1 adds a dummy gate of the unit's size at both ends of every string, its gate on the bulk net
   * - ``bulk``
     - VSS or VDD
     - net of the guard ring and body; VSS for an nfet, VDD or another positive rail for a pfet

Ports, in symbol and layout order: ``A``, ``B``, ``G`` and the bulk net. A pfet body named ``A``, ``B`` or ``G`` is refused. The schematic writes every unit of a string as its own device, because LVS merges parallel MOS devices but not series ones, and names the inner nets by string and unit (``2_3`` joins units 3 and 4 of string 2), which no port name can take because it begins with a digit. Magic reports a device missing a terminal for each dummy, because both its sides are on one net, as it does for the dummies of ``device``.

resistor
--------

A ``res_xhigh_po`` resistor, straight or as segments side by side. Each segment is a straight body (Magic's ``xpolyres``) with a head of ``xpolycontact`` at each end, 2.16 um long, the least that the rules allow, carrying mcons under metal1. Segments are 0.21 um apart (poly.2) and are joined on metal1 at alternate ends, so each segment is a kit resistor of its own, as in the schematic. A bent body was not used, because Magic's extracted length of a bend depends on how it counts the corner squares. A p-tap ring on VSS surrounds the resistor 0.48 um away (poly.9), and the substrate under the resistor is its body terminal. The kit's L reaches 80 nm into each head, so the body is drawn 0.16 um shorter than ``length`` and the extracted L equals ``length``.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - ``w``
     - required
     - body width in um, one of the kit's widths 0.35, 0.69, 1.41, 2.85 and 5.73
   * - ``length``
     - required
     - L of one segment in um, from 0.51 to 100
   * - ``segments``
     - 1
     - segments in series, at most 32

Ports, in symbol and layout order: ``P`` (the first segment's lower head), ``M`` (the last segment's free head) and ``VSS``. A segment under 0.51 um is refused, because its body would be under 0.35 um long and break the width rule of the resistor implant (P+ poly.1a), which holds in both directions. The schematic writes one ``res_xhigh_po`` a segment, in series through the inner nets ``N1``, ``N2`` and so on, each with its body on VSS.

``signoff``'s LVS merges series resistors and compares W, read from the width bin that Magic names, and L within 1 %. netgen's kit setup does not compare W for this device, and signoff's LVS does not compare the body terminal: a schematic with the body on ``M`` passed, while one with L = 21 um or W = 0.69 um for the 20 um, 1.41 um resistor failed. A body off VSS is therefore held by the generator, which always draws the ring on VSS, and by ``tests/resistor.magic.test``, which reads the body net of every extracted segment.

mimcap
------

An array of ``cap_mim_m3_1`` units, each a square capm plate of side ``w``, in columns and rows on one metal3 bottom plate that reaches 0.5 um beyond the outer plates. Each plate carries a via3 array over its whole area under a metal4 square, and 1 um metal4 straps join neighbouring units along rows and columns, so both plates are strapped across the whole array. Magic's own generator joins only columns. The plates are 1.1 um apart, wider than the 0.84 um of capm.2a, because a metal4 strap between two wide plates must be 1.2 um long to meet met4.5a. The array has no MOS device and no ring, and its abutment box keeps 0.705 um around the bottom plate, which with a neighbour's 0.135 um gives the 1.34 um of capm.11 between a plate and unrelated metal3.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - ``w``
     - required
     - side of one unit in um, 2 to 30, the range of the kit's own generator
   * - ``columns``, ``rows``
     - 1
     - units across and up, each at most 16
   * - ``dummies``
     - 0
     - 1 adds a ring of dummy units around the array at its own pitch

Ports, in symbol and layout order: ``TOP`` (the top plates, on metal4, the kit symbol's ``c0``) and ``BOT`` (the bottom plate, on metal3). Both pins lie on the lower border. A dummy's top plate is tied through via3 to the bottom plate outside the ring, so a dummy adds nothing between the ports and LVS drops it as a shorted device.

Gallery
-------

``cells/library.tcl`` lists the gallery. Cells marked ``block`` are those that blocks will use, and their symbols and schematics are committed in ``xschem/`` and compared with the built ones by ``[[rebuilt]]``.

.. list-table::
   :header-rows: 1

   * - cell
     - generator
     - use
   * - ``device_n_w1l0p5_f1_027eb0``
     - device
     - block
   * - ``device_n_w2l1_f4_d_de26da``
     - device
     - gallery
   * - ``device_p_w2l0p5_f1_bvr_470ff8``
     - device
     - block
   * - ``device_p_w2l1_f4_d_f5ba53``
     - device
     - gallery
   * - ``guard_p_6x4_w0p41_vss_c_ddfa66``
     - guard
     - gallery
   * - ``guard_n_6x4_w0p41_vdd_c_8f62d4``
     - guard
     - gallery
   * - ``mirror_n_w2l4_u2_r1x4_ss1xs2_1f6848``
     - mirror (the PTDC pair)
     - block
   * - ``mirror_n_w2l1_u2_r1x1_d2512a``
     - mirror
     - gallery
   * - ``mirror_p_w2l4_u2_r1x1_svdd_8d28f4``
     - mirror
     - block
   * - ``mirror_p_w2l4_u2_r1x1x2_svdd_5205d5``
     - mirror (reference and summing)
     - block
   * - ``mirror_n_w1l1_u2_r1x1x1x1x1x1x1_c53f03``
     - mirror (seven entries)
     - gallery
   * - ``pair_n_w2l1_u2_abba_c_dc4a91``
     - pair
     - gallery
   * - ``pair_n_w4l2_u4_abba_s_56e2af``
     - pair
     - gallery
   * - ``pair_p_w2l1_u2_abba_c_8c1ede``
     - pair
     - gallery
   * - ``pair_p_w1l0p5_u3_abab_c_281508``
     - pair
     - gallery
   * - ``resistor_w1p41_l20_c04048``
     - resistor
     - gallery
   * - ``resistor_w0p35_l10_s4_4ce3a7``
     - resistor
     - gallery
   * - ``resistor_w0p69_l4_s3_21290d``
     - resistor
     - gallery
   * - ``resistor_w2p85_l8_s2_373e0e``
     - resistor
     - gallery
   * - ``resistor_w5p73_l12_2060f5``
     - resistor
     - gallery
   * - ``mimcap_w7_1x1_dbc236``
     - mimcap
     - gallery
   * - ``mimcap_w7_4x5_832a1b``
     - mimcap
     - gallery
   * - ``mimcap_w4_3x3_d_9607e9``
     - mimcap
     - gallery
   * - ``mimcap_w2_2x1_2a834e``
     - mimcap
     - gallery
   * - ``triode_n_w1l8_s1p1_a55555``
     - triode
     - gallery
   * - ``triode_n_w0p42l8_s4p1_129132``
     - triode
     - gallery
   * - ``triode_n_w0p42l8_s1p4_a839cc``
     - triode
     - gallery
   * - ``triode_p_w1l4_s2p2_d_7b9849``
     - triode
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
     - 3.08
     - 1.82
   * - 1:1 nfet, L 1 um, D2
     - 19.53
     - 7.53
     - 11.3
     - 7.36
   * - 1:1 pfet, L 4 um, D2
     - 6.53
     - 2.51
     - 3.77
     - 1.87
   * - 1:1:2 pfet, L 4 um, D2 (ratio 1)
     - 6.53
     - 2.51
     - 3.77
     - 2.27
   * - 1:1:2 pfet, L 4 um, D3 (ratio 2)
     - 6.53
     - 2.18
     - 3.26
     - 1.78
   * - seven entries, W 1 um, L 1 um, D2
     - 16.64
     - 9.08
     - 13.62
     - 10.21
   * - seven entries, D4
     - 16.64
     - 9.08
     - 13.62
     - 9.27
   * - seven entries, D7
     - 16.64
     - 9.08
     - 13.62
     - 9.31

The gm/ID and hand figures are from ``tclsh cells/benches/mirror_hand.tcl 1.08``, and the sample sigmas from the ``signoff run signoff/library.toml`` named above. The nfet figures lie within 13 % of the hand figure. The pfet figures lie at 0.7 to 0.9 times it, as the plan's own measurement leads one to expect: at a fixed current density the kit's pfet varied as 11.6 to 13.8 mV um for a pair of devices, against 15.4 mV um from its threshold term ("arlo-cells architecture", Starting figures).

``tests/mirror_mismatch.test`` checks the netlist form against the layout. It runs 200 copies of the 1:1 nfet mirror in one operating point, each copy drawing its own offsets, on the schematic netlist, on the Magic extraction of its layout (devices only, in four runs of 50 copies), and on the schematic netlist with ``mult`` removed. Each run of ngspice gets its seed as ``.option seed`` in the deck (11 for the schematic runs, 11 to 14 for the four layout runs), because ngspice 45 ignores ``set rndseed`` in ``.spiceinit`` when it draws the kit's offsets: before this was found, two runs of one deck gave different offsets and a clean-clone CI run failed the ``m``-alone case once. ``tclsh tests/mirror_mismatch.test`` on the seeded decks gave 7.94 % (schematic), 7.55 % (layout) and 11.24 % (``m`` alone) against a hand figure of 7.53 %, the same in two runs. The test also runs ten copies twice with one seed, which must give equal offsets, and once with another seed, which must not. The schematic must lie within 25 % of the layout, both within 30 % of the hand figure, and the netlist with ``m`` alone must fail both comparisons.

Pair bench
----------

``cells/benches/pair_offset.sp`` connects each device of every gallery pair as a diode, feeds both the same current (1 uA a unit) with the sources on the rail, and prints the input offset, the gate voltage of A less that of B for an nfet pair and the source-gate voltage of A less that of B for a pfet pair. The pairs are extracted with wire resistance. The offset of the layout alone must lie within ±0.025 mV at tt, ss and ff, and the sigma of the offset over 30 fixed-seed mismatch samples at tt and 1.08 V within 1.5 times the hand sigma, which is the card's threshold coefficient over the square root of one device's gate area, times the square root of 2.

.. list-table::
   :header-rows: 1

   * - pair
     - offset of the layout (mV)
     - hand sigma (mV)
     - limit (mV)
     - sigma of 30 samples (mV)
   * - nfet W 2 L 1, 2 units, ABBA
     - -0.0009
     - 3.86
     - 5.79
     - 5.15
   * - nfet W 4 L 2, 4 units, ABBA, split sources
     - -0.0026
     - 1.36
     - 2.05
     - 1.12
   * - pfet W 2 L 1, 2 units, ABBA
     - -0.0009
     - 7.70
     - 11.55
     - 7.31
   * - pfet W 1 L 0.5, 3 units, ABAB
     - 0.0020
     - 12.57
     - 18.86
     - 10.49

The figures are from the ``signoff run signoff/library.toml`` in which the pair rows were first met, with the offsets of the layout the largest over tt, ss and ff. ``tests/pair_bench.test`` runs the deck on stand-ins whose device A has its gate 10 mV below its pin, which must read +10 mV for the nfet pairs and -10 mV for the pfet pairs, and on the schematic netlists, which must read within 1 uV of zero. The short pfet pair reads -9.51 mV, because A's drain also sits 10 mV away from B's and its output conductance is 5 % of its gm, so its case stands as a listed miss against the ±0.2 mV window and a second case holds it at -9.48 mV, the figure that the output conductance gives.

Triode bench
------------

``cells/benches/triode_value.sp`` holds each gallery triode with its gate at the supply (nfets) or at ground (pfets), applies 10 mV across it at the body's rail, and prints its resistance and its box slope from -25 to 100 C, (R(100) - R(-25)) / (R(27) x 125 C), from operating points at the three temperatures. The hand resistance is one bare kit unit at the same bias at tt and 27 C, times series over parallel, and the hand slope is the unit's own. Each resistance limit widens the hand figure by its corner spread (the threshold shift over the gate drive and the kit's 45 nm active-width shift over the effective width) plus 10 points for mobility, contacts and wiring. Each slope limit widens the hand slope by the change of its threshold term at the ss and ff thresholds plus 300 ppm/C. The slope is positive because the fall of mobility with temperature outweighs the fall of the threshold.

.. list-table::
   :header-rows: 1

   * - array
     - hand R (kohm)
     - R at tt, ss, ff (kohm)
     - limit (kohm)
     - hand slope (ppm/C)
     - slope at tt, ss, ff (ppm/C)
     - limit (ppm/C)
   * - nfet W 1 L 8
     - 44.19
     - 44.19, 48.25, 40.62
     - 35.4 to 53.0
     - 4423
     - 4423, 4379, 4465
     - 4050 to 4800
   * - nfet W 0.42 L 8, 4 in series
     - 445.9
     - 445.9, 527.0, 383.2
     - 312 to 580
     - 4372
     - 4374, 4327, 4415
     - 4000 to 4750
   * - nfet W 0.42 L 8, 4 in parallel
     - 27.87
     - 27.87, 32.94, 23.95
     - 19.5 to 36.2
     - 4372
     - 4372, 4325, 4413
     - 4000 to 4750
   * - pfet W 1 L 4, 2 strings of 2, dummies
     - 84.62
     - 84.69, 97.56, 75.39
     - 59.2 to 110
     - 1327
     - 1326, 1077, 1476
     - 650 to 1900

The figures at tt, ss and ff are from the ``signoff run signoff/library.toml`` in which the triode, resistor and MIM rows were first met, on the extracted netlists at 1.2 V. The hand figures are from ngspice runs of single kit devices at tt. ``tests/triode.magic.test`` extracts the four arrays with Magic and runs the deck on them at tt: each resistance must lie within 3 % of its hand figure, the series string must read 16 times the parallel one, and each slope must lie within 3 % of the unit's slope from three separate runs, so that a factor of 2, swapped counts or a temperature that did not change shows.

Resistor bench
--------------

``cells/benches/resistor_value.sp`` feeds 100 nA into ``P`` of each gallery resistor with ``M`` and the ring at ground, so at most 30 mV stands across a cell and the voltage coefficients move it by under 0.01 %. It prints each resistance against its drawn value, which for one segment is the kit's formula at typical parameters, with W and L in um:

   R = 2000 (L - 0.0592) / We + 2 x 188.2 / (We + 1.41), where We = W - 0.056 - 0.0672 max(0.69 - W, 0)

The limit is ±0.5 % at tt, ss and ff. That catches an extracted length 0.5 % off, a segment missing or added and a wrong width bin, while the five gallery resistors read -0.0006 to -0.0014 % at all three corners in the run named under the triode bench. The library's corners set no resistor corner, and the kit's ss and ff keep the resistors' typical values. ngspice 45 drops the temperature coefficients of the body, because its value depends on its own voltage, so only the heads follow temperature in simulation. ``tests/resistor.magic.test`` extracts the three-segment 0.69 um resistor and the 20 um, 1.41 um resistor with Magic and simulates them, and each must lie within 2 % of its hand value, 37,847 and 29,591 ohm. The deck is also run on stand-ins whose known errors (+9.98, -25, -50 and 0 %) must show.

MIM bench
---------

``cells/benches/mimcap_value.sp`` drives each gallery array's ``TOP`` with 1 V of ac at 1 MHz and reads the current in a 0 V source on ``BOT``, which over 2 pi f is the capacitance between the ports. The drawn value of a unit is ca (w + dw)^2 with ca = 2 fF/um2 and dw = 0.15 um from the kit's nominal parameters, which is the plate area times 2 fF/um2 plus 0.3 fF/um times w + l as the perimeter term and 0.045 fF (102.2 fF for a 7 um unit).

The schematic netlists read the drawn value to 1e-13 %. The extracted netlists read 4.86 % (one 7 um unit), 5.37 % (4 by 5 units of 7 um), 7.90 % (3 by 3 units of 4 um in a dummy ring) and 7.26 % (two 2 um units) high, the same at tt, ss and ff, in the run named under the triode bench. Most of this is not in silicon: Magic counts the metal4 over each plate as wiring to the bottom plate, as if the plate were not between them, which is 3.1 % of a 2 um unit and 3.9 % of a 7 um unit. The limits are 3 to 10 %. A figure under 3 % means a unit or part of a plate is missing from the extraction, and straps, fringe and the ring add 1 to 4 % on top. A block that takes its capacitance from the extracted netlist reads about 5 % more on its MIM loads than silicon will hold, and the clock's trim range must cover it. ``tests/mimcap.magic.test`` extracts the ring array and two 2 um units with Magic and simulates them without wiring, each within 2 % of its hand value (310.0 and 18.49 fF), and runs the deck on stand-ins with known errors. A capacitor line without a value should give no figure, but ngspice 45 skips such a line with a warning and goes on, so that case stands as a listed miss.

Random parameter sweep
----------------------

``make sweep SEED=n COUNT=k`` draws k valid parameter sets for each generator from the seed (a set that the generator refuses is drawn again, at most 200 times), builds them under ``build/sweep/``, runs ``signoff``'s drawn checks (drc, lvs and pex) on them and prints each failing cell with its parameters and the share of cells that pass all three. It is a score of the generators and not a gate, and CI does not run it. The draws stay within the sizes that a block would use (for example mirrors of two to five entries, resistors of one to six segments), and guard rings are drawn with their gate capacitor, because LVS cannot judge a cell without a device. ``make sweep SEED=1 COUNT=5`` found 35 of 35 cells clean and ``make sweep SEED=2 COUNT=10`` 70 of 70, with the gallery of this manual. ``tests/sweep.test`` checks that a seed draws the same sets again, that every set is valid, and that a report without a cell or a check, or a garbled report, is an error.

Pictures
--------

``make pictures`` writes a PNG of one gallery cell of each generator into ``doc/pictures/`` with ``klayout -zz`` and the kit's layer colours (``tools/picture.py``), from GDS that Magic writes of the built layouts.

.. list-table::
   :header-rows: 1

   * - generator
     - picture
   * - device (``device_n_w2l1_f4_d_de26da``)
     - .. image:: pictures/device.png
          :width: 400px
   * - guard (``guard_n_6x4_w0p41_vdd_c_8f62d4``)
     - .. image:: pictures/guard.png
          :width: 400px
   * - mirror (``mirror_n_w2l4_u2_r1x4_ss1xs2_1f6848``)
     - .. image:: pictures/mirror.png
          :width: 400px
   * - pair (``pair_n_w4l2_u4_abba_s_56e2af``)
     - .. image:: pictures/pair.png
          :width: 400px
   * - triode (``triode_p_w1l4_s2p2_d_7b9849``)
     - .. image:: pictures/triode.png
          :width: 400px
   * - resistor (``resistor_w0p35_l10_s4_4ce3a7``)
     - .. image:: pictures/resistor.png
          :width: 400px
   * - mimcap (``mimcap_w4_3x3_d_9607e9``)
     - .. image:: pictures/mimcap.png
          :width: 400px
