# Extraction study

vorcc characterises the netlists that Magic extracts from the kit layouts, one flat subcircuit per cell in `build/extracted/CELL.spice`. Each netlist holds, net by net, the capacitance of Magic's C-only extraction of the same layout, spread over the pieces of the net, and the resistance of every layer except the diffusion and the diffusion contacts of devices whose models already hold that resistance. This page shows where the capacitance comes from, why Magic runs in a scratch folder, how the extracted resistance splits by layer, the one-transistor measurement behind the one setting that leaves resistance out, and the study netlists that leave out one layer class at a time.

## Running the extraction

`make -j extract` writes the seven netlists of `EXTRACT_CELLS`, and `make -j extract-study` writes the study netlists, the per-cell split reports and the drive-current figures. `make -j extract-check` runs the LVS and logic check of the default netlists. The `extract` target takes about 30 seconds with eight jobs, most of it in the 22 Magic reruns per cell that the split needs.

Each cell works in its own folder, so parallel jobs never share files.

| file | contents |
|---|---|
| `build/extract/CELL/CELL.spice` | Magic's own RC netlist, with `CELL.ext` (the C-only extraction), `CELL.res.ext` and `magic.log` |
| `build/extract/CELL/sensitivity/` | one rerun per layer class and direction, each with its scaled tech copy, and `manifest.json` |
| `build/extract/CELL/split.json` | every netlist resistor with its share per layer class |
| `build/extract/CELL/capacitance.txt` | the capacitance of every net of the default netlist against the C-only extraction |
| `build/extracted/CELL.spice` | the default netlist |
| `build/extracted/study/SETTING/CELL.spice` | the study netlists |
| `build/extract/study/split-CELL.txt` | the split report of a cell |
| `build/extract/study/drive_current.txt` | the one-transistor figures, with the decks in `drive/` |
| `build/extract/CELL/check/check.json` | the LVS and logic check of the default netlist |

`extract/magic_run.py` starts Magic with the kit's `sky130A.magicrc` on `extract/extract_cell.tcl`. The script loads the kit `.mag`, then runs `extract all`, `ext2sim labels on`, `ext2sim`, `extresist all`, and `ext2spice` with `lvs`, `cthresh 0` and `extresist on`. A run takes under a second per cell. The script exits with status 1 when a file is missing, because Magic reports a failed `extresist` only on the console.

`extract/finish_netlist.py` then writes the netlist. It orders the `.subckt` ports like the kit schematic and fails when a port name is missing or extra. Magic already writes all seven cells in the kit's order. It rebuilds the capacitors from the C-only extraction, as the next section describes, applies the layer setting, and sorts and renumbers the capacitors. `extract/capacitance.py` then checks every net of the written netlist against the C-only extraction and fails the extraction on a miss.

## Capacitance

Magic's resistive extraction writes too much capacitance on every net that it splits into pieces. When `extresist` reads the `.ext` file, it adds each coupling capacitor to the lumped capacitance of both of its nets, spreads that sum over the net's pieces and writes it in the `rnode` lines of the `.res.ext`. ext2spice writes those piece capacitances to the substrate, and writes the net's own substrate capacitance and the coupling capacitors as well. A net that keeps its own name (a port) therefore carries its coupling capacitance twice, once as coupling and once to the substrate. An inner net (`a_193_297#`) loses its name, and ext2spice drops its coupling capacitors and its own substrate capacitance, so its total is kept but its coupling is turned into capacitance to the substrate. The substrate net collects every extra piece capacitance.

The smallest run that shows it is inv_1, with `python3 extract/capacitance.py --cell sky130_fd_sc_hd__inv_1 --ext build/extract/sky130_fd_sc_hd__inv_1/sky130_fd_sc_hd__inv_1.ext --netlist build/extract/sky130_fd_sc_hd__inv_1/sky130_fd_sc_hd__inv_1.spice --resext build/extract/sky130_fd_sc_hd__inv_1/sky130_fd_sc_hd__inv_1.res.ext` on Magic's own netlist. On every net, the excess over the C-only extraction equals the net's coupling capacitance and the sum of its `rnode` capacitances, in fF.

| inv_1 net | to substrate | coupling | C-only | Magic's RC netlist | excess | `rnode` sum |
|---|---:|---:|---:|---:|---:|---:|
| Y | 0.09610 | 0.29280 | 0.38890 | 0.68169 | +0.29279 | 0.29280 |
| A | 0.13300 | 0.18606 | 0.31906 | 0.50512 | +0.18606 | 0.18606 |
| VGND | 0.24421 | 0.19474 | 0.43895 | 0.63369 | +0.19474 | 0.19474 |
| VPWR | 0.20582 | 0.27381 | 0.47963 | 0.75342 | +0.27379 | 0.27381 |
| VPB | 0.33898 | 0.14249 | 0.48146 | 0.62394 | +0.14248 | 0.14249 |
| VNB (substrate) | | | 1.01811 | 2.10800 | +1.08989 | 0 |

The `rnode` sum of every split net of the seven cells equals its coupling capacitance to five digits, while the net's own substrate capacitance is not in it. The `.ext` and the layout are not at fault. The node lines of the `.ext` hold only each net's capacitance to the substrate, and the device regions in them are not counted twice, because inv_1's Y holds 0.096 fF to the substrate in the `.ext` against 0.293 fF of extra piece capacitance.

The netlist is mended after Magic, in `extract/finish_netlist.py`. Every capacitor of Magic's netlist is replaced by the C-only extraction: each net's capacitance to the substrate is spread over its pieces in the proportions of the `rnode` capacitances that `extresist` wrote, and every coupling capacitor of the `.ext` is written once. A coupling capacitor sits on the piece that carries the net's own name, where ext2spice already places it on ports, and on an inner net on the piece with the largest share. One piece of one net (sdfrtp_1's D, −8.43 aF) comes out of `extresist` below zero, and it is given no share. The `rnode` proportions follow the geometry of the pieces, and no better split of a coupling capacitor over the pieces of two nets is available from Magic's files, which is a limit of this netlist.

The check in `extract/capacitance.py` sums, for every net, every capacitor that touches any of its pieces, and compares it with the net's capacitance to the substrate plus its coupling capacitors in the `.ext`. A net that misses by more than 1% or 0.01 fF, whichever is larger, fails the extraction and is named. Every default and study netlist of the seven cells passes it, and the default netlists match the C-only extraction on every net within 0.00001 fF. The table gives a221oi_1 net by net, from the extraction of commit 3fea3a7.

| a221oi_1 net | C-only (fF) | Magic's RC netlist (fF) | written netlist (fF) |
|---|---:|---:|---:|
| Y | 1.369 | 2.345 | 1.369 |
| A1 | 0.388 | 0.689 | 0.388 |
| A2 | 0.340 | 0.589 | 0.340 |
| B1 | 0.403 | 0.714 | 0.403 |
| B2 | 0.373 | 0.674 | 0.373 |
| C1 | 0.345 | 0.573 | 0.345 |
| VGND | 0.934 | 1.457 | 0.934 |
| VPWR | 0.954 | 1.252 | 0.954 |
| VPB | 0.992 | 1.275 | 0.992 |
| VNB (substrate) | 1.971 | 6.933 | 1.971 |
| a_109_297 | 0.368 | 0.368 | 0.368 |
| a_193_297 | 0.443 | 0.441 | 0.443 |
| a_204_47 | 0.010 | 0.010 | 0.010 |
| a_465_47 | 0.015 | 0.015 | 0.015 |

Over whole cells, the sum of all capacitors is as follows.

| cell | C-only (fF) | Magic's RC netlist (fF) | written netlist (fF) | coupling capacitors |
|---|---:|---:|---:|---:|
| a221oi_1 | 4.453 | 8.668 | 4.453 | 59 |
| mux2i_2 | 6.730 | 11.634 | 6.730 | 66 |
| fa_2 | 13.353 | 25.393 | 13.353 | 102 |
| ebufn_4 | 8.545 | 13.864 | 8.545 | 41 |
| sdfrtp_1 | 18.593 | 30.946 | 18.594 | 154 |
| clkbuf_8 | 6.615 | 11.259 | 6.615 | 15 |
| inv_1 | 1.563 | 2.653 | 1.563 | 10 |

With the capacitance conserved, a221oi_1's kit median on its refined default tables fell from 14.45% (whole run 794de08) to 7.55% (whole run 8e6da09), and clkbuf_8's went from 4.68% to 4.56%, so both cells are in the library. The later whole run bd6daf0, which changed only the output current vectors, gave the same NLDM tables and medians, and doc/results/first-cells.md gives it in full.

## The same netlist from any folder

Magic's output depended on the checkout's folder. `extresist` numbered the pieces of a net and placed its inner nodes differently when the strings that Magic held changed length, and it summed piece capacitances in an order set by memory addresses. In a scan of one rerun of a221oi_1 (the n-diffusion tech copy scaled by 1.1) over run folders of 15 to 102 characters, every folder of 88 characters or more moved the node `a_193_297.n0` from (492, 390) to (220, 392). The network was the same, but the layer split matches pieces by position and rightly refused it, so `make` failed for a checkout whose folder was deep enough. Within one folder, the working folder that the magic wrapper's shell exports as PWD and the jobserver name in MAKEFLAGS also changed the numbering, and the last digits of the piece capacitances changed from run to run.

`extract/magic_run.py` therefore gives Magic nothing that depends on the checkout or the run. It copies the script and the scaled tech copy under fixed names into a scratch folder `/tmp/vorcc-magic-XXXXXXXX`, whose path has the same length every time, starts Magic there with an environment of PATH, HOME and PDK_ROOT only and with address randomisation turned off (`setarch -R`), and moves Magic's files into the run folder. Four copies of the tree that became commit 3fea3a7, in folders of 10, 22, 31 and 140 characters and three to seven levels deep, then wrote byte-identical `.ext`, `.res.ext` and netlist files for all seven cells and all 154 reruns with `make -j2 extract` running in all four at once. The ctest `extract_any_folder` (`tests/extract/any_folder.py`) extracts a221oi_1 and clkbuf_8 in two checkouts, one 32 and one 174 characters long and five folders deeper, and fails unless the netlists and Magic's files are identical. On the extraction scripts of commit 2fe7fb9 it fails in the layer split of a221oi_1.

## Splitting the resistance by layer

Magic writes no layer on an extracted resistor, and `extresist` merges tile resistors of several layers into one. The split therefore measures each resistor's dependence on each layer. Every extracted resistance R is homogeneous of degree one in the sheet and contact resistances ρ of the tech file, so R = Σ ρ_k ∂R/∂ρ_k, and the share of class k is ρ_k ∂R/∂ρ_k. `extract/sensitivity.py` reruns Magic twice per class with that class scaled by 1 ± h in a scratch copy of `sky130A.tech`, and `extract/resistance_by_layer.py` takes the central difference of the two reruns. The step h is 0.1, and 0.2 for metal, because Magic reads the tech values as whole milliohms and m1 is 125 mΩ/sq.

The classes follow the resist and contact lines of the tech file's extract section. A line that belongs to no class fails the tech copy.

| class | tech lines | value |
|---|---|---|
| ndiff | `(*ndiff,nsd)` and the MV and resistor types | 120 Ω/sq |
| pdiff | `(*pdiff,*psd)` and the MV and resistor types | 197 Ω/sq |
| poly | `(allpolynonres)`, `rmp` and the poly resistors | 48.2 Ω/sq |
| li | `(allli)` | 12.8 Ω/sq |
| metal | m1 to m5 and rdl | 0.125 Ω/sq (m1) |
| well | pwell, dnwell, nwell, rpw | 4400 Ω/sq (pwell), 950 Ω/sq (nwell) |
| ndiff-contact | `ndc,nsc` and the other licon to n-diffusion | 185 Ω per contact |
| pdiff-contact | `pdc,psc` and the other licon to p-diffusion | 585 Ω per contact |
| poly-contact | `pc,xpc` | 152 Ω per contact |
| mcon | `mcon` | 9.3 Ω per contact |
| via | via1 to via4, the MiM and rdl contacts | 4.5 Ω (via1) |

Magic numbers the pieces of a net (`Y.t0`, `Y.n1`) in an order that changes between reruns. The split matches pieces by net name and position, and pieces at one position (the two ends of a contact, parallel li and m1 rails) by the arrangement whose resistors match the default run most closely. A rerun whose network differs from the default run fails the split.

The split fails on a resistor whose shares do not add up to its value within 0.01 Ω plus 0.2%, so a resistor that no class explains is never dropped. Across the seven cells the largest remainder used 63% of that limit. Resistors between two pieces of one port name are shorted by `ext2spice`. They are listed in the report but not counted.

Note these limits of the method. A resistor of a reduced mesh, such as the parallel li and m1 power rails, can carry a negative share (R0 of sdfrtp_1 holds −3.3 Ω of li in 353.6 Ω), because its value is a sensitivity and not a sum of segments. Removing a class from such a resistor is a first-order estimate. The tech file puts well taps (`nsd`, `psd`, `nsc`, `psc`) in the same lines as source and drain diffusion, so the split cannot tell them apart, but none of the seven layouts holds a tap (a unit test checks the layers of each `.mag`). The upper metal and rdl values are rounded in the scaled copies, which is harmless only because no cell uses them.

## Per-cell resistance split

The table gives the sum of each class's shares over the netlist resistors, in ohms. The sum adds resistors that sit in parallel or in different nets, so it measures where the resistance comes from, not a path.

| cell | resistors | total | ndiff | pdiff | ndiff-contact | pdiff-contact | poly | poly-contact | li | mcon | metal | via | well |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| a221oi_1 | 49 | 17332 | 373 | 833 | 925 | 2925 | 2013 | 760 | 678 | 18 | 1 | 0 | 8806 |
| mux2i_2 | 124 | 30913 | 609 | 1312 | 1943 | 6435 | 3594 | 912 | 1437 | 66 | 3 | 0 | 14602 |
| fa_2 | 297 | 52107 | 1348 | 1370 | 2683 | 7898 | 7742 | 1904 | 2576 | 383 | 22 | 0 | 26181 |
| ebufn_4 | 161 | 34013 | 601 | 832 | 2220 | 5119 | 4909 | 1064 | 1236 | 106 | 5 | 0 | 17922 |
| sdfrtp_1 | 324 | 75480 | 1690 | 2481 | 3145 | 10433 | 13402 | 3040 | 4037 | 463 | 22 | 0 | 36768 |
| clkbuf_8 | 185 | 28867 | 801 | 699 | 2035 | 4388 | 4104 | 1064 | 1161 | 166 | 2 | 0 | 14447 |
| inv_1 | 11 | 3335 | 78 | 53 | 185 | 391 | 389 | 152 | 115 | 8 | 0 | 0 | 1963 |

The wells hold about half of each cell's resistance (47% to 59%), in the body connections from each device to the VPB and VNB ports. Outside the wells the largest resistors mostly sit on PMOS diffusion nodes, where the p-diffusion contact dominates. In sdfrtp_1 a 2 kΩ poly line on RESET_B comes first.

| cell | resistor | nodes | ohm | split (ohm) |
|---|---|---|---:|---|
| a221oi_1 | R48 | a_109_297.n0 to a_109_297.t1 | 1209 | pdiff-contact 878, pdiff 269, li 63 |
| a221oi_1 | R43 | a_193_297.n0 to a_193_297.n1 | 951 | pdiff-contact 878, li 74 |
| a221oi_1 | R5 | VPWR.n0 to VPWR.t1 | 845 | pdiff-contact 585, pdiff 239, li 18, mcon 3 |
| mux2i_2 | R107 | a_361_297.n0 to a_361_297.n1 | 1350 | pdiff-contact 1170, li 180 |
| mux2i_2 | R112 | a_193_297.n0 to a_193_297.n1 | 1346 | pdiff-contact 1170, li 176 |
| mux2i_2 | R15 | Y.n1 to Y.t0 | 919 | pdiff-contact 585, pdiff 269, li 65 |
| fa_2 | R263 | a_473_371.t0 to a_473_371.n0 | 1285 | pdiff-contact 1170, li 73, pdiff 42 |
| fa_2 | R260 | a_829_369.n0 to a_829_369.n1 | 1259 | pdiff-contact 1170, li 89 |
| fa_2 | R277 | a_1086_47.n2 to a_1086_47.n1 | 709 | pdiff-contact 585, li 124 |
| ebufn_4 | R127 | a_320_309.n5 to a_320_309.t4 | 863 | pdiff-contact 585, pdiff 216, li 62 |
| ebufn_4 | R46 | VPWR.n5 to VPWR.n4 | 604 | pdiff-contact 585, li 16, mcon 3 |
| ebufn_4 | R117 | a_320_309.n0 to a_320_309.n5 | 600 | pdiff-contact 585, li 15 |
| sdfrtp_1 | R82 | RESET_B.n2 to RESET_B.t2 | 2026 | poly 2026 |
| sdfrtp_1 | R268 | a_1191_413.n0 to a_1191_413.t2 | 1324 | pdiff-contact 1170, li 90, pdiff 63 |
| sdfrtp_1 | R310 | a_299_66.n0 to a_299_66.t3 | 1109 | poly 728, li 229, poly-contact 152 |
| clkbuf_8 | R72 | VPWR.n9 to VPWR.t5 | 788 | pdiff-contact 585, pdiff 175, li 26, mcon 2 |
| clkbuf_8 | R73 | VPWR.n4 to VPWR.n3 | 610 | pdiff-contact 585, li 25 |
| clkbuf_8 | R74 | VPWR.n13 to VPWR.n6 | 610 | pdiff-contact 585, li 25 |
| inv_1 | R5 | VPWR to VPWR.t0 | 265 | pdiff-contact 195, li 39, pdiff 27, mcon 4 |
| inv_1 | R1 | Y.n0 to Y.t1 | 236 | pdiff-contact 195, pdiff 27, li 14 |
| inv_1 | R6 | A.n0 to A.t1 | 231 | poly 231 |

Some inner PMOS nodes carry 877.5 Ω or 1170 Ω of p-diffusion contact in one resistor, 1.5 and 2 times the 585 Ω of one contact. This was not traced further in Magic.

## One-transistor drive current

The device models hold series resistance of their own in two terms. The model wrappers in `models_fet.spice` default to nrs = nrd = 0.14/w, and since neither the kit schematics nor Magic's netlists set nrs or nrd, every instance carries an external resistor rsh × nrs at source and drain, with rsh = 89.1/w + 443.5 Ω/sq (nfet_01v8) and 361/w + 1489 Ω/sq (pfet_01v8_hvt). The models also carry rdsw with rdsmod = 0, a bias-dependent resistance inside the drain current equation. The 0.14 µm of nrs × w is the gate edge to contact centre distance, which is 0.135 µm on both sides of both inv_1 devices as drawn.

`extract/drive_current.py` takes the one nfet_01v8 (w = 0.65, l = 0.15) and the one pfet_01v8_hvt (w = 1, l = 0.15) of inv_1 as the kit schematic gives them. It drives the gate to 1.8 V against the source at its rail, and the drain to 1.8 V (saturation) or to 0.05 V from the source (linear). The models are the tt files of `libs.tech/combined/continuous` at 25 °C. It adds, one class at a time, the class's part of Magic's resistance from each device terminal to its port, on source, drain, gate and bulk. It also removes the model's own terms, the external one by nrs = nrd = 0 on the instance and the internal one by a copy of `models_fet.spice` with every rdsw set to 0, written to a scratch folder outside the repository and deleted after the run.

Magic's resistance from each terminal of inv_1 to its port splits as follows, in ohms.

| device | terminal | total | diffusion | diffusion contact | li | mcon | other |
|---|---|---:|---:|---:|---:|---:|---|
| nfet | source (VGND) | 167.0 | 39.1 | 92.7 | 31.0 | 4.1 | metal 0.1 |
| nfet | drain (Y) | 152.9 | 39.3 | 92.5 | 21.1 | 0 | |
| nfet | gate (A) | 316.9 | | | 6.7 | | poly 158.3, poly contact 152.0 |
| nfet | bulk (VNB) | 1612.5 | | | | | well 1612.5 |
| pfet | source (VPWR) | 264.9 | 26.6 | 195.4 | 38.9 | 4.0 | metal 0.1 |
| pfet | drain (Y) | 236.5 | 26.6 | 195.2 | 14.7 | 0 | |
| pfet | gate (A) | 389.2 | | | 6.7 | | poly 230.6, poly contact 152.0 |
| pfet | bulk (VPB) | 350.9 | | | | | well 350.9 |

The model alone gives Idsat = 296.15 µA and Idlin = 34.460 µA on the nfet, and 133.73 µA and 11.641 µA on the pfet. The table gives the change of each circuit against the model alone.

| circuit | nfet Idsat | nfet Idlin | pfet Idsat | pfet Idlin |
|---|---:|---:|---:|---:|
| model with diffusion in series | −1.64% | −5.04% | −0.66% | −1.21% |
| model with diffusion contact in series | −3.80% | −11.16% | −4.65% | −8.26% |
| model with li in series | −1.27% | −3.42% | −0.91% | −1.23% |
| model with mcon in series | −0.16% | −0.28% | −0.09% | −0.09% |
| model with metal in series | −0.00% | −0.00% | −0.00% | −0.00% |
| model with poly in series (gate) | 0.00% | 0.00% | 0.00% | 0.00% |
| model with poly contact in series (gate) | 0.00% | 0.00% | 0.00% | 0.00% |
| model with well in series (bulk) | 0.00% | 0.00% | 0.00% | 0.00% |
| model with every class in series | −6.59% | −17.85% | −6.15% | −10.38% |
| model with diffusion and diffusion contact | −5.32% | −15.18% | −5.25% | −9.28% |
| model with nrs = nrd = 0 | +5.66% | +20.29% | +6.98% | +13.53% |
| model with nrs = nrd = 0, diffusion and diffusion contact in series | −0.29% | −0.91% | +0.94% | +1.74% |
| model with nrs = nrd = 0, every class in series | −1.71% | −4.53% | −0.09% | +0.37% |
| model with rdsw = 0 | +3.68% | +7.48% | +8.71% | +14.10% |
| model with rdsw = 0 and nrs = nrd = 0 | +9.87% | +31.22% | +17.49% | +32.03% |

The model's own terms follow from the card that ngspice reports (bins nshort_model.40 and phighvt_model.40), and the table sets each calculation beside its measurement.

| term | nfet_01v8, w = 0.65 | pfet_01v8_hvt, w = 1 |
|---|---|---|
| external, rsh × nrs per side | 580.577 × 0.2154 = 125.0 Ω | 1850 × 0.14 = 259.0 Ω |
| linear Ron without it, two sides | 1451.0 − 1206.2 = 244.8 Ω | 4295.0 − 3783.1 = 511.9 Ω |
| internal, rdsw / Weff | 65.968 Ω·µm / 0.6063 µm = 108.8 Ω | 531.92 Ω·µm / 0.9813 µm = 542.1 Ω |
| linear Ron without it | 1451.0 − 1350.0 = 101.0 Ω | 4295.0 − 3764.3 = 530.7 Ω |
| Magic's diffusion and diffusion contact per side | 131.8 Ω | 221.9 Ω |

Weff is w less twice wint (21.9 nm and 9.4 nm). The internal term also falls by 1/(1 + prwg Vgsteff), about 3% at full drive, and a change of linear Ron is not exactly a series resistance, so the calculated figures agree with the measured ones within 8% (nfet) and 2% (pfet). sky130_fd_pr__special_nfet_01v8, which sdfrtp_1 uses, defaults to nrs = nrd = 0 with rsh = 1 Ω/sq, and removing its external term changes neither Idsat nor Ron at w = 0.36.

The measurement answers the question in two parts. The model's external term covers the diffusion from the gate edge to the contact centre and, by its size, the contact too (the diffusion sheet alone over 0.135 µm would be 25 Ω on the nfet). Magic's diffusion and diffusion contact resistances start at the gate edge and end at the li side of the contact, the same path. Put in place of the model's term, they give the model's own drive current within 0.3% (nfet) and 0.9% (pfet) in saturation and 0.9% and 1.7% in the linear region. Kept together with the model's term, they lower Idsat by 5.3%, so the path is counted twice. The internal rdsw term sits under the gate edge, where Magic extracts nothing, so no layer duplicates it.

Li, mcon and metal lie beyond the contact, where the model holds nothing. Poly and the poly contact sit in the gate path, and the models use rgatemod = 0, so they hold no gate resistance. Well resistance sits in the body path, which the models' rbodymod = 1 network covers only inside the device. The DC measurement cannot see gate or body resistance, so it shows no duplicate for these layers, and they stay.

## Decision per layer

| class | default | measured reason |
|---|---|---|
| ndiff | left out on held-model nets | the model's rsh × nrs holds the same path, and swapping it for Magic's diffusion and contact moves Idsat by −0.29% |
| ndiff-contact | left out on held-model nets | part of the same path as ndiff |
| pdiff | left out on held-model nets | the model's rsh × nrs holds the same path, and swapping it moves Idsat by +0.94% |
| pdiff-contact | left out on held-model nets | part of the same path as pdiff |
| poly | kept | gate path, no gate resistance in the model (rgatemod = 0), no DC effect |
| poly-contact | kept | as poly |
| li | kept | beyond the contact, where the model holds nothing (Idsat −1.27% nfet, −0.91% pfet) |
| mcon | kept | beyond the contact (Idsat −0.16% and −0.09%) |
| metal | kept | beyond the contact (Idsat change below 0.01%) |
| via | kept | no via in the seven cells |
| well | kept | body path, no DC effect, no duplicate shown |

The setting applies net by net. The held models are nfet_01v8 and pfet_01v8_hvt, and a net keeps its diffusion and contact resistance when any diffusion terminal on it belongs to another model. This keeps 5333 Ω on six nets of sdfrtp_1 that reach its special_nfet_01v8 devices, including the parts that belong to ordinary devices on those nets. The setting with its measurement stands as `EXTRACT_LEAVE_OUT` and `EXTRACT_HELD_MODELS` in `extract/extract.mk`.

| cell | resistance left out (Ω) | share of Magic's resistance | resistors removed | clamped below zero |
|---|---:|---:|---:|---:|
| a221oi_1 | 5056 | 29% | 12 of 49 | 0 |
| mux2i_2 | 10298 | 33% | 32 of 124 | 0 |
| fa_2 | 13299 | 26% | 51 of 297 | 0 |
| ebufn_4 | 8771 | 26% | 40 of 161 | 0 |
| sdfrtp_1 | 12412 | 16% | 29 of 324 | 1 |
| clkbuf_8 | 7923 | 27% | 36 of 185 | 0 |
| inv_1 | 707 | 21% | 0 of 11 | 0 |

Note two limits of the default. Magic's diffusion share is not confined to the 0.14 µm that the model counts (39.1 Ω at the inv_1 nfet source, against 24.9 Ω for the sheet over 0.135 µm), and the default leaves all of it out. Stacked devices whose shared diffusion has no contact still get the model's full rsh × nrs on both sides, contact included.

## Study settings

Each study netlist starts from Magic's own RC netlist and removes one class's share from every resistor, in a post step of `extract/finish_netlist.py`. A resistor left with nothing is shorted by merging its nodes, and a merged group takes the name of its port or net. The post step was chosen because it keeps every capacitor as the capacitance step wrote it. The other way, a tech copy with the class's resistance near zero, would change the `rnode` proportions, because `extresist` spreads a net's capacitance over its pieces by resistance. For a221oi_1 with p-diffusion at 2 mΩ/sq, 1.47 fF of the 8.67 fF in Magic's own RC netlist moved between pieces (measured on commit 744405a, before the capacitance was taken from the C-only extraction).

The setting `all-layers` keeps all of Magic's resistance, and `without-CLASS` leaves out one class. Every setting carries the capacitance of the C-only extraction. The kit median column comes from `JOBS=6 extract/kit_median_study.sh sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__a221oi_1` on the netlists of commit 3fea3a7 (2026-12-20, 16 minutes): each setting characterised on the kit's grid with no refinement, compared with the kit by signoff's reference check. Cells that vorcc does not characterise yet have no figure. The figures were taken after the layer decision and played no part in it. doc/results/first-cells.md gives the medians of the refined default tables.

| setting | cell | resistors | extracted R kept (ohm) | kit median (default tables) |
|---|---|---:|---:|---|
| default | a221oi_1 | 37 | 12276 | 7.57% |
| default | mux2i_2 | 92 | 20615 | not characterised yet |
| default | fa_2 | 246 | 38808 | not characterised yet |
| default | ebufn_4 | 121 | 25241 | not characterised yet |
| default | sdfrtp_1 | 295 | 63068 | not characterised yet |
| default | clkbuf_8 | 149 | 20944 | 4.89% |
| default | inv_1 | 11 | 2628 | not characterised yet |
| all-layers | a221oi_1 | 49 | 17332 | 16.83% |
| all-layers | mux2i_2 | 124 | 30913 | not characterised yet |
| all-layers | fa_2 | 297 | 52107 | not characterised yet |
| all-layers | ebufn_4 | 161 | 34013 | not characterised yet |
| all-layers | sdfrtp_1 | 324 | 75480 | not characterised yet |
| all-layers | clkbuf_8 | 185 | 28867 | 4.86% |
| all-layers | inv_1 | 11 | 3335 | not characterised yet |
| without-ndiff | a221oi_1 | 45 | 16959 | 15.06% |
| without-ndiff | mux2i_2 | 110 | 30304 | not characterised yet |
| without-ndiff | fa_2 | 272 | 50759 | not characterised yet |
| without-ndiff | ebufn_4 | 145 | 33412 | not characterised yet |
| without-ndiff | sdfrtp_1 | 304 | 73791 | not characterised yet |
| without-ndiff | clkbuf_8 | 167 | 28066 | 4.57% |
| without-ndiff | inv_1 | 11 | 3257 | not characterised yet |
| without-pdiff | a221oi_1 | 43 | 16499 | 16.16% |
| without-pdiff | mux2i_2 | 110 | 29602 | not characterised yet |
| without-pdiff | fa_2 | 272 | 50736 | not characterised yet |
| without-pdiff | ebufn_4 | 145 | 33181 | not characterised yet |
| without-pdiff | sdfrtp_1 | 301 | 73000 | not characterised yet |
| without-pdiff | clkbuf_8 | 167 | 28169 | 4.59% |
| without-pdiff | inv_1 | 11 | 3282 | not characterised yet |
| without-ndiff-contact | a221oi_1 | 49 | 16407 | 12.31% |
| without-ndiff-contact | mux2i_2 | 123 | 28971 | not characterised yet |
| without-ndiff-contact | fa_2 | 297 | 49424 | not characterised yet |
| without-ndiff-contact | ebufn_4 | 157 | 31793 | not characterised yet |
| without-ndiff-contact | sdfrtp_1 | 324 | 72335 | not characterised yet |
| without-ndiff-contact | clkbuf_8 | 185 | 26832 | 4.20% |
| without-ndiff-contact | inv_1 | 11 | 3150 | not characterised yet |
| without-pdiff-contact | a221oi_1 | 49 | 14407 | 11.53% |
| without-pdiff-contact | mux2i_2 | 123 | 24478 | not characterised yet |
| without-pdiff-contact | fa_2 | 296 | 44209 | not characterised yet |
| without-pdiff-contact | ebufn_4 | 157 | 28894 | not characterised yet |
| without-pdiff-contact | sdfrtp_1 | 323 | 65047 | not characterised yet |
| without-pdiff-contact | clkbuf_8 | 185 | 24479 | 4.57% |
| without-pdiff-contact | inv_1 | 11 | 2944 | not characterised yet |
| without-poly | a221oi_1 | 39 | 15319 | 16.78% |
| without-poly | mux2i_2 | 97 | 27319 | not characterised yet |
| without-poly | fa_2 | 261 | 44365 | not characterised yet |
| without-poly | ebufn_4 | 128 | 29104 | not characterised yet |
| without-poly | sdfrtp_1 | 293 | 62078 | not characterised yet |
| without-poly | clkbuf_8 | 151 | 24764 | 4.76% |
| without-poly | inv_1 | 9 | 2946 | not characterised yet |
| without-poly-contact | a221oi_1 | 49 | 16572 | 16.77% |
| without-poly-contact | mux2i_2 | 122 | 30001 | not characterised yet |
| without-poly-contact | fa_2 | 292 | 50202 | not characterised yet |
| without-poly-contact | ebufn_4 | 158 | 32949 | not characterised yet |
| without-poly-contact | sdfrtp_1 | 322 | 72440 | not characterised yet |
| without-poly-contact | clkbuf_8 | 180 | 27803 | 4.71% |
| without-poly-contact | inv_1 | 11 | 3183 | not characterised yet |
| without-li | a221oi_1 | 47 | 16654 | 15.83% |
| without-li | mux2i_2 | 109 | 29477 | not characterised yet |
| without-li | fa_2 | 249 | 49512 | not characterised yet |
| without-li | ebufn_4 | 137 | 32777 | not characterised yet |
| without-li | sdfrtp_1 | 266 | 71443 | not characterised yet |
| without-li | clkbuf_8 | 155 | 27706 | 3.96% |
| without-li | inv_1 | 9 | 3220 | not characterised yet |
| without-mcon | a221oi_1 | 49 | 17314 | 16.70% |
| without-mcon | mux2i_2 | 120 | 30848 | not characterised yet |
| without-mcon | fa_2 | 265 | 51725 | not characterised yet |
| without-mcon | ebufn_4 | 153 | 33907 | not characterised yet |
| without-mcon | sdfrtp_1 | 284 | 75018 | not characterised yet |
| without-mcon | clkbuf_8 | 167 | 28702 | 4.75% |
| without-mcon | inv_1 | 11 | 3327 | not characterised yet |
| without-metal | a221oi_1 | 48 | 17331 | 16.82% |
| without-metal | mux2i_2 | 120 | 30910 | not characterised yet |
| without-metal | fa_2 | 245 | 52057 | not characterised yet |
| without-metal | ebufn_4 | 153 | 34008 | not characterised yet |
| without-metal | sdfrtp_1 | 276 | 75459 | not characterised yet |
| without-metal | clkbuf_8 | 169 | 28865 | 4.82% |
| without-metal | inv_1 | 11 | 3335 | not characterised yet |
| without-via | a221oi_1 | 49 | 17332 | 16.83% |
| without-via | mux2i_2 | 124 | 30913 | not characterised yet |
| without-via | fa_2 | 297 | 52107 | not characterised yet |
| without-via | ebufn_4 | 161 | 34013 | not characterised yet |
| without-via | sdfrtp_1 | 324 | 75480 | not characterised yet |
| without-via | clkbuf_8 | 185 | 28867 | 4.86% |
| without-via | inv_1 | 11 | 3335 | not characterised yet |
| without-well | a221oi_1 | 39 | 8526 | 16.76% |
| without-well | mux2i_2 | 106 | 16311 | not characterised yet |
| without-well | fa_2 | 265 | 25925 | not characterised yet |
| without-well | ebufn_4 | 141 | 16091 | not characterised yet |
| without-well | sdfrtp_1 | 288 | 38713 | not characterised yet |
| without-well | clkbuf_8 | 165 | 14420 | 4.60% |
| without-well | inv_1 | 9 | 1372 | not characterised yet |

## Checks

`extract/check_extracted.py` checks a netlist two ways. For LVS it shorts every resistor, drops every capacitor and runs `netgen -batch lvs` with the kit's `sky130A_setup.tcl` against the cell's subcircuit in the kit schematic. For logic it simulates the extracted netlist and the kit schematic in ngspice with the same stimulus and compares the output levels at each sample (low below 20% of the supply, high above 80%, otherwise undriven). Combinational cells step through every input vector in Gray code, 2 ns apart. sdfrtp_1 runs 40 clock cycles of 4 ns with reset held in the first cycle and the other inputs from a fixed-seed LFSR. Outputs carry 5 fF and 100 kΩ to half the supply, so a disabled ebufn_4 output reads as undriven in both netlists.

| cell | LVS | logic samples | output toggles | result |
|---|---|---:|---:|---|
| a221oi_1 | Circuits match uniquely | 32 | 9 | pass |
| mux2i_2 | Circuits match uniquely | 8 | 4 | pass |
| fa_2 | Circuits match uniquely | 8 | 11 | pass |
| ebufn_4 | Circuits match uniquely | 4 | 2 | pass |
| sdfrtp_1 | Circuits match uniquely | 40 | 14 | pass |
| clkbuf_8 | Circuits match uniquely | 2 | 1 | pass |
| inv_1 | Circuits match uniquely | 2 | 1 | pass |

The table holds the default netlists, from `make -j8 extract-check` on the netlists of commit 3fea3a7 (2026-12-20). The twelve study settings of all seven cells passed the same check on 2026-12-19, run with the same script outside make on the netlists of that day, and were not checked again after the capacitance was rebuilt. The simulations include the five files of `libs.tech/combined/continuous` for tt. sdfrtp_1 also needs `sky130_fd_pr__special_nfet_01v8__tt.pm3.spice` and its `__mismatch.corner.spice` from `libs.ref/sky130_fd_pr/spice`, because the combined set does not define that device, and so does any deck that simulates sdfrtp_1.

## Reproducing the figures

The resistance split, the drive-current figures and the LVS and logic checks were first made on 2026-12-19 from commit 744405a, with the study's own files in `extract/` and `tests/extract/` not yet committed (an uncommitted tree). On 2026-12-20 the extraction, the split and the drive current were run again on commit 3fea3a7, with Magic in its scratch folder and the capacitance taken from the C-only extraction, and every resistance share and drive-current figure on this page came out the same. The capacitance tables and the kit medians come from that run. The tools were Magic 8.3.629, netgen 1.5.321 and ngspice 45 with the sky130A kit in `/opt/pdk`.

```
make -j8 extract extract-study extract-check
python3 extract/resistance_by_layer.py build/extract/sky130_fd_sc_hd__a221oi_1/sensitivity/manifest.json
python3 extract/capacitance.py --cell sky130_fd_sc_hd__inv_1 --ext build/extract/sky130_fd_sc_hd__inv_1/sky130_fd_sc_hd__inv_1.ext \
  --netlist build/extract/sky130_fd_sc_hd__inv_1/sky130_fd_sc_hd__inv_1.spice \
  --resext build/extract/sky130_fd_sc_hd__inv_1/sky130_fd_sc_hd__inv_1.res.ext
python3 extract/drive_current.py --split build/extract/sky130_fd_sc_hd__inv_1/split.json \
  --schematic $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
  --models $PDK_ROOT/sky130A/libs.tech/combined/continuous \
  --mag $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.mag \
  --term-check sky130_fd_pr__special_nfet_01v8=0.36,0.15 \
  --extra-models $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice \
                 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice \
  --decks build/extract/study/drive --json build/extract/study/drive_current.json
JOBS=6 extract/kit_median_study.sh sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__a221oi_1
python3 -m unittest discover -s tests/extract
```

The second and fourth commands repeat what the make targets run, for one cell and for the drive current. The third runs the capacitance check on Magic's own inv_1 netlist, which no target does, and exits with status 1, because Magic's own netlist misses the C-only extraction, and prints the table of the capacitance section. The pieces that moved in the p-diffusion run above came from one Magic run of a221oi_1 with a tech copy whose pdiff lines were scaled by 1e-5, compared with the default run by summing the capacitance on each pair of nodes. The comparison was a one-off script that is not kept, and it has no make target. The tech copy and the run are made as follows, with SCRATCH any folder.

```
python3 extract/layer_classes.py --tech $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech --scale pdiff=1e-5 \
  --out SCRATCH/sky130A.tech
python3 extract/magic_run.py --cell sky130_fd_sc_hd__a221oi_1 --dir SCRATCH/run --tech SCRATCH/sky130A.tech \
  --magicrc $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc --script extract/extract_cell.tcl --log SCRATCH/magic.log
```
