# arlo-cells

arlo-cells is a library of Magic layout generators for SKY130 analog cells at a 1.2 V supply, written in Tcl, together with the blocks built only from those cells. The seven generators draw a MOS device, a guard ring, a current mirror, an interdigitated pair, a triode-MOS resistor, a res_xhigh_po resistor and a MIM capacitor array. Every transistor is an nfet_01v8_lvt or pfet_01v8_lvt with L of at least 0.35 um, and the passives are res_xhigh_po and cap_mim_m3_1. The first block, clock4m, is a crystal-less 4 MHz clock whose frequency holds over temperature. It is drawn and measured at schematic level, and its layout is not built yet.

The generators are described in doc/library.rst, the clock in doc/clock4m.rst, and the findings of the design reviews with their tests in doc/design_review.rst.

## Commands

Set up and run the main job (every layout and netlist built from source, then `signoff run` on both configurations):

    .ci/setup && make signoff

Run the tests:

    .ci/setup && make test

`.ci/setup` installs, as root through apt-get, each Debian package whose command the project uses and cannot find (xschem, ngspice, KLayout, tclsh, make, patch and python3) and tcllib when its json package is missing, and fails when a tool is still missing. Magic, netgen and the `signoff` command must already be installed: Debian 13 serves neither Magic nor `signoff`, and its netgen-lvs package is 1.5.133, far older than the netgen 1.5.321 used here. The make targets need `PDK_ROOT` to name the folder that holds the sky130A kit.

| target | what it does |
|---|---|
| `make` | builds every layout listed in `cells/library.tcl` and `cells/clock4m.tcl` into `build/mag/`, every schematic and symbol (the clock4m reference and block from `blocks/clock4m/schematic.tcl`) into `build/xschem/` and their netlists into `build/netlist/`, and netlists each testbench of `blocks/*/benches/` into `build/benches/` |
| `make signoff` | `make`, then `signoff run` on signoff/library.toml and signoff/clock4m.toml |
| `make test` | the tcltests in `tests/`, ending on a line `N passed, N failed, N listed misses`; a listed miss is a failing case kept in `tests/misses` with its reason |
| `make check-guards` | the guard ring check on every built layout, blocks read through their subcells |
| `make committed-views` | rewrites the views in `xschem/` of the cells that blocks use |
| `make sweep SEED=n COUNT=k` | a score of the generators: k random valid parameter sets of each, built and put through signoff's drawn checks; not run by CI |
| `make pictures` | a PNG of one gallery cell of each generator in `doc/pictures/`, drawn with `klayout -zz` |
| `make reference` | the clock4m reference bench with `signoff sim` at every corner and passive crossing, on the schematic |
| `make sizing` | the hand sizing of clock4m (`blocks/clock4m/sizing.tcl`) from the committed device table, written to `build/sizing.txt` |
| `make characterise` | rewrites the device table `blocks/clock4m/devices.tcl` from ngspice runs of every device geometry, the resistor and the ring at each corner and temperature |
| `make drift-rtc` | the clock4m temperature bench at the five corners with every res_xhigh_po rewritten to carry the combined library's temperature coefficients; it fails when a run fails or misses a row, when a corner prints no drift, and when a drift is past the drift row |
| `make reference-rtc` | the reference bench in the same view |
| `make crosscheck` | the temperature bench at tt, its 27 C frequency and duty cycle compared with `tools/crossings.py` on the waveform of the same run |
| `make crossings` | the temperature bench at the passive crossings in both resistor views, each crossing's drift judged against the drift row; CI runs it |
| `make ring-bulk` | the supply sweep of the block with an ideal feed and the ring bulk on VR and on VDD; not run by CI |
| `make jitter` | the jitter bench alone at tt (CI runs it within `signoff run`) |
| `make mc200` | 200 fixed-seed mismatch samples at tt, 27 C, and their frequency yield within 3.8 to 4.2 MHz, which must reach 99 %; it fails until the trim exists, so CI does not run it |

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It judges what the project has built (DRC, LVS, extraction, the benches against the limits, the rebuilt views and the planted faults). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every item of the specification that is not met or not built yet, and no release is cut while that list holds a row.

`signoff/clock4m.limits.toml` is an equal copy of the locked specification. `signoff/library.limits.toml` holds the library's own corners and bench limits.

## Tools

Magic 8.3, netgen 1.5, xschem, ngspice 45, KLayout 0.30, tclsh 8.6 with tcltest and Python 3 are used from the machine, with the sky130A kit under `PDK_ROOT`. The plan names CACE 2.13 for the clock4m datasheet. It is not installed, and the datasheet is an open item; the benches keep their measurements in control-block files that a CACE template can include.
