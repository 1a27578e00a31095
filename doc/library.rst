The arlo cell library
=====================

The ``arlo`` package draws SKY130 analog cells in Magic. Each generator is one procedure in one file of ``generators/``, takes its parameters as a Tcl dict, and writes exactly one cell to ``build/mag/CELL.mag``. The view writer (``arlo::write_views``) reads the same dict in separate code and writes the xschem symbol and schematic to ``build/xschem/``, which xschem netlists headless into ``build/netlist/CELL.spice`` for LVS and simulation. The cell name encodes the generator and its parameters, so two cells of equal name are equal.

The package is loaded inside Magic::

   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc script.tcl

with ``lappend auto_path generators; package require arlo`` in the script, after which ``arlo::mirror {device nfet_01v8_lvt w 2 l 4 ratio {1 4} units 2 sources {S1 S2}}`` returns the name of the cell it wrote.

Conventions
-----------

Lengths are given in um and are converted to integer nanometres, so a value must lie on the 5 nm grid (0.35 and 0.69 are accepted, 0.352 is refused). Only ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` may be drawn as MOS devices, with or without the ``sky130_fd_pr__`` prefix. L must be at least 0.35 um and a finger W at least 0.42 um, which is the narrowest model bin. Both are limited to 100 um.

Every MOS cell sits inside a guard ring drawn by ``arlo::guard``: a p-tap ring tied to VSS around nfets, and an n-well with an n-tap ring tied to VDD, or to the ``bulk`` net, around pfets. The bulk net is a port of every MOS cell.

A bad parameter raises a Tcl error with error code ``ARLO PARAM generator key`` and a message that names the parameter, such as ``arlo mirror: parameter 'ratio' is 1:1:1:1:1:1 with 1 units each, so 6 entries have an odd unit count and cannot share a centroid (at most one may be odd)``. No cell is written in that case. Every generator refuses an unknown key, a missing required key, and a value that is not of the key's kind (a length, a whole number, a net name, a list or a box).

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
     - number of fingers
   * - ``dummies``
     - 0
     - 1 adds a dummy finger at each end, with its gate, source and drain on the bulk net
   * - ``bulk``
     - VSS or VDD
     - net of the guard ring and body

Ports, in symbol order: ``D``, ``G``, ``S`` and the bulk net. The cell is named ``device_n_w2l1_f4_d`` for an nfet of 2 um fingers, L = 1 um, four fingers and dummies, with ``_bNET`` added for a bulk other than the default.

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
     - inner box ``{x0 y0 x1 y1}`` in um
   * - ``width``
     - 0.41
     - ring width in um; 0.41 um is the least that holds a contact with its enclosure, and narrower is refused
   * - ``net``
     - VSS or VDD
     - the ring's net
   * - ``cap``
     - 0
     - 1 places a MOS gate capacitor (W = 1 um, L = 0.5 um, source and drain tied to the ring) inside the ring, with its gate as port ``T``; the box must then be at least 2 by 3 um

A standalone ring holds no device, and LVS and extraction cannot judge a cell without one, so the gallery rings are drawn with ``cap 1``. Extraction and LVS see a tap as a wire and cannot tell a missing or open ring, so ``checks/guard.tcl`` (``make check-guards``) checks every built cell: each MOS device lies inside a ring of the right kind, and each ring is closed, contacted along its length and tied to its supply label (VSS for p rings, VDD or the cell's bulk net for n rings). Two planted faults, a ring removed and a ring opened by one contact pitch, must fail it, and both are run by ``signoff run signoff/library.toml``.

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
     - list of whole numbers, one per entry (``{1 1 2}``)
   * - ``units``
     - 1
     - units per step of the ratio, so an entry of ratio r holds r times ``units`` devices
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
     - net of the guard ring, body and dummies

Placement follows the unit counts. When every entry has an even count, the units are spread over two rows, the second being the first turned by 180 degrees about the array centre (a seven-entry mirror of two units is ABCDEFG over GFEDCBA). When exactly one entry has an odd count, a single row is drawn as a palindrome about the centre. Either way every entry has its centroid at the array centre. More than one odd count cannot be placed and is refused, as are fewer than two entries, a ``sources`` list of the wrong length, a ``diode`` index past the last entry and a source net named like a gate or drain port.

The schematic writes each entry as copies (``mult``) of one unit finger, as the layout draws it, and the dummies as copies of one finger on the bulk net. A single kit device of several fingers is a different device to the kit's models: in an ngspice run of the mirror bench on the earlier schematic form, the 1:1 mirror drawn as W = 4 um, nf = 2, L = 1 um failed the BSIM4 parameter check (a negative pclm in the selected bin) and the run stopped. LVS merges the copies, so it compares each entry's total width.

Ports, in symbol order: ``G``, then ``D2`` and so on for each entry that is not the diode, then each source net that differs from the bulk net, then the bulk net. The cell name lists the unit size, the units, the ratio and the sources (``mirror_n_w2l4_u2_r1x4_sS1xS2``), with ``_gN`` added when entry N is the diode.

Gallery
-------

``cells/library.tcl`` lists the gallery. Cells marked ``block`` are those that blocks will use, and their symbols and schematics are committed in ``xschem/`` and compared with the built ones by ``[[rebuilt]]``.

.. list-table::
   :header-rows: 1

   * - cell
     - generator
     - use
   * - ``device_n_w1l0p5_f1``
     - device
     - block
   * - ``device_n_w2l1_f4_d``
     - device
     - gallery
   * - ``device_p_w2l0p5_f1_bVR``
     - device
     - block
   * - ``device_p_w2l1_f4_d``
     - device
     - gallery
   * - ``guard_p_6x4_w0p41_VSS_c``
     - guard
     - gallery
   * - ``guard_n_6x4_w0p41_VDD_c``
     - guard
     - gallery
   * - ``mirror_n_w2l4_u2_r1x4_sS1xS2``
     - mirror (the PTDC pair)
     - block
   * - ``mirror_n_w2l1_u2_r1x1``
     - mirror
     - gallery
   * - ``mirror_p_w2l4_u2_r1x1_sVDD``
     - mirror
     - block
   * - ``mirror_p_w2l4_u2_r1x1x2_sVDD``
     - mirror (reference and summing)
     - block
   * - ``mirror_n_w1l1_u2_r1x1x1x1x1x1x1``
     - mirror (seven entries)
     - gallery

``signoff/library.toml`` signs off every gallery cell with the kit's DRC decks and Magic's full rule set, LVS with pins and device sizes, and extraction. Its corners (tt, ss and ff at 1.2 V and 27 C) and bench limits are the library's own, in ``signoff/library.limits.toml``.

Mirror bench
------------

``cells/benches/mirror_ratio.sp`` feeds 2 uA into the diode of the split-source 1:4 nfet mirror and of the 1:1 nfet mirror (L = 1 um) and measures the output current on the netlist extracted with wire resistance. The systematic ratio error, the output current over the ratio times the input current, minus one, must lie within ±0.5 % when the output is held at the diode's own gate voltage, because at equal drain voltage only the layout (placement, dummies and wiring) can make the copies differ. With the output held at half the supply, channel-length modulation adds to the error, and a stretch limit of ±3 % applies.

In the ``signoff run signoff/library.toml`` of this issue, the matched-drain error was -0.050 to -0.051 % for the 1:4 mirror and under 1e-4 % for the 1:1 mirror at all three corners. At half the supply it was 0.10 to 0.49 % for the 1:4 mirror (L = 4 um) and 1.60 to 2.93 % for the 1:1 mirror (L = 1 um), the largest at ff in each case. Mismatch is not simulated by this bench.

``tests/mirror_bench.test`` runs the same deck at tt on other netlists, so that a swapped sense or a wrong factor in the measurement shows. A 1:4 stand-in that holds 3 of its 4 output units must read -25 % and a 1:1 stand-in with 11 output copies against 10 must read +10 %, each within 0.5 %. The schematic netlists of the two mirrors, a second simulation beside the extracted one, must read within 0.01 % of zero at matched drains, and a missing cell, a garbled device line or a missing netlist file must give no figure.
