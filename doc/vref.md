# Hybrid BJT-CMOS picowatt reference (vref)

The reference gives about 0.67 V to 0.76 V from a supply of 1.5 V to 5.0 V and draws 0.024 nA to 0.851 nA at 27 °C over the five corners. A zero-Vgs nfet_g5v0d10v5 (M3) sets the bias current, which flows through three diode-connected stack devices (M4 to M6) of the same unit and the pnp D1. Each stack device adds a PTAT drop against D1's CTAT Vbe. Two native cascodes (M1, M2) hold M3's drain above its source, so that the bias does not follow the supply. A replica pwell beside each of M3's and the stack's pwells copies that pwell's leakage, and a sink mirror for each takes the copy back out of VREF, `n1`, `n2` and `n3`, where the real pwell injects it.

The figures below are from the extracted layout with the well overlay measured on the drawn layout (pw2nd), and from the schematic with the same overlay.

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | 1.5 V to 5.0 V |
| VREF | output | the reference; no load beyond a gate |
| VSS | ground | substrate and the pnp collector |

## Devices

| device | kind | size | connection |
|---|---|---|---|
| M1 | nfet_05v0_nvt | W 400 µm, L 1 µm, nf 20 | drain VDD, gate `nc2`, source `nc1`, body VSS |
| M2 | nfet_05v0_nvt | W 400 µm, L 1 µm, nf 20 | drain `nc1`, gate VREF, source `nc2`, body VSS |
| M3 | nfet_g5v0d10v5 | 132 units of W 4 µm, L 0.5 µm (33 fingers, 4 rows) | drain `nc2`, gate, source and body VREF; pwell on VREF, tub on `nc1` |
| M4, M5, M6 | nfet_g5v0d10v5 | W 120 µm, L 0.5 µm, nf 30 each | diode-connected from VREF to `n3`, each body on its source; tub on `nc1` |
| D1 | pnp_05v5 | W3p40L3p40 | emitter `n3`, base and collector VSS |
| MS3A, MS3B | nfet_g5v0d10v5 | 4 units each of W 10 µm, L 4 µm | MS3A diode-connected on `r3`, MS3B drains VREF with its gate on `r3`; sources and bodies VSS |
| MS4A to MS6B | nfet_g5v0d10v5 | 2 units each of W 20 µm, L 3 µm | inputs diode-connected on `r4` to `r6`, outputs drain `n1` to `n3`; sources and bodies VSS |
| MS3D to MS6D | nfet_g5v0d10v5 | 4 units (MS3D) and 2 units (MS4D to MS6D) of each pair's size | dummies, every terminal on VSS |

The replica pwells hold no device. Each sits in the shared tub on `nc1` with the area and perimeter of its real pwell, and its tap is `r3` (M3's) or `r4` to `r6` (M4 to M6's). They are part of the well overlay, not of the schematic. The sizes come from `sizing/vref.params`, and the leakage study explains the choice of tubs and the sink sizes. The sinks are sized for a copy error of 4.85% (VREF pair) and 9.67% (stack pairs) at 3σ, taken from tt, ff and sf, where the TC row can be met (leakage study, section Copy accuracy of the sinks). The ratio of M3 to the stack (132 units against 30) was searched again for the box from -20 °C to 125 °C at the five corners with both diode models of the pwells and kept (leakage study, section Box sizing (attempt 6)).

## Layout

![Layout of the reference](vref_layout.png)

`cells/vref/vref.tcl` draws the block with the `errwell` primitives only, from `sizing/vref.params`, and `make layout` writes `build/gds/vref.gds`. The picture is generated from that GDS by `tools/layout_png.py` (`make picture`).

- M3 and the stack are one `nstack` in one tub on `nc1`, each device in its own pwell with its body on its source. M3 is four rows of 33 fingers (W 4 µm, L 0.5 µm) whose neighbours share their strips, and M4 to M6 are one row of 30 fingers each.
- The replica pwells (`r3` to `r6`) stand right of their real pwells in the same tub, in a grid of two columns, so that the tub's deep nwell is about square (63.5 µm by 65.2 µm). Each replica pwell has its real pwell's size (section Well overlay).
- M1 and M2 are a `mirror` in `pair` mode, two rows of 20 units of W 20 µm L 1 µm, with a native dummy at each row's end fully on VSS.
- D1 is the centre of a 3 by 3 `pnparray`, its eight dummies with every terminal on VSS.
- The four sink pairs are `mirror`s on the substrate, each a common-centroid pair with a dummy at each row's end in its own ptap ring. The VREF pair lies in two rows with a tap strip between them, and each stack pair in one row (ABBA).
- The tub stands over the natives in the left column, and D1 with the four sink pairs forms the right column. The cells' rings, all ptap on VSS, stand 1 µm apart.
- `errwell::route` joins the nets on metal4 columns and twelve metal5 tracks at 3.2 µm pitch over the upper half of the cells, whose own wiring stops at metal3, so the block has no routing channel. VDD, VREF and VSS are ports, and `n1`, `n2`, `n3`, `nc1`, `nc2` and `r3` to `r6` are labelled on their tracks, so the benches probe the extracted netlist by the same names.
- A ptap ring on VSS surrounds the block.

`signoff run signoff/vref.toml` (2026-12-25, drawn overlay) finds the layout clean in the kit's DRC decks, LVS matches the schematic, the committed well overlay equals the one built from the layout, and the extraction holds 1813 fF of wiring capacitance (before the new floorplan, 2443 fF). The extraction is C only, because signoff refuses Magic's RC extraction of this layout (`plan:tool:vref_rc` in `signoff/pending`). Magic's resistance extraction misplaces the emitters of pnps whose three pins all lie on VSS, as D1's dummies do, and in signoff's extraction two of them land on a node that no resistor reaches. No strap on the dummies changes that. Our own RC extraction, `tools/vref_rc.tcl`, finds 60619 resistors on the redrawn layout, and at 125 °C and 3.3 V no net drops more than 3.3 µV between two of its nodes at any corner. `make rc` therefore joins every net into one node and writes `build/extracted/vref_reduced.spice`. On it idd at tt equals the C-only figure and VREF stays within 0.02 mV of it at every point that both solve, psrr at tt rises from 23.24 dB to 26.02 dB, and tc and line print no figure on either netlist, because the walks lose the same points as signoff's (RC extraction run of 2026-12-25, `sizing/vref_rc.out`). signoff takes that netlist through its `extracted` key, but Magic's RC extraction holds about twice the C-only capacitance (3821 fF against 1813 fF), all of the difference to VSS, so the configuration stays C only until the capacitance is understood. The planted fault `pwell_tub`, a metal1 bar from M5's pwell tap to the tub's ntap ring, is caught by LVS.

The block is 16315 µm² (signoff run of 2026-12-25) against the 12000 µm² area row, down from 33643 µm² with the first sinks. The tub, the natives and D1 alone take 8655 µm², and with the four sink pairs the cells take about 12300 µm² before any ring or gap, so the row is out of reach with these sizes. The leakage study, section Floorplan for the area row, records the three floorplans tried and the figures of each.

## Well overlay

Magic extracts no device for the junctions of an isolated pwell, so the benches add them from `cells/vref/wells.spice`. `tools/wells.tcl` reads `build/gds/vref.gds` in Magic, flattens it and finds each tub and each isolated pwell in it. A tub is a deep nwell with the nwell that overlaps it, because the tub meets the substrate at that nwell's outer edge. Its isolated pwells are the parts of the deep nwell that no nwell covers, since the kit's GDS has no layer of its own for them. Each pwell and tub must hold a tap, and Magic names its net from the tap (`getnode` on the tap's centre, with only the top cell's labels kept). The script then writes one held pw2nd from each pwell's net to its tub's net and one ps2dn from the substrate to each tub, with area in µm² and perimeter in µm, the kit's extraction units. Port nets take the bench's node names (`vref`, `vss`) and inner nets go through the instance (`xdut.n1`), and the overlay must pass the overlay check against the schematic before it is written.

`make layout` builds `build/vref/wells.spice` with the GDS, and the `[[rebuilt]]` entry of `signoff/vref.toml` holds the committed copy to it, so a layout change that moves a well fails sign-off until the copy is renewed. The copy says in its first line that the script generated it. The planted fault `tub_margin` widens the margin inside each tub of `nstack` from 0.9 µm to 1.4 µm, so the tub grows to 4377.78 µm² and 264.68 µm while LVS still matches, and sign-off catches it by the rebuilt check (`signoff run signoff/vref.toml --only faults`, 2026-12-25).

| pwell or tub | net | drawn area (µm²) | drawn perimeter (µm) | planned area (µm²) | planned perimeter (µm) |
|---|---|---|---|---|---|
| M3's pwell | VREF | 889.911 | 119.340 | 889.9 | 119.3 |
| M3's replica | `r3` | 889.911 | 119.340 | 889.9 | 119.3 |
| M4 to M6's pwells | `n1` to `n3` | 234.900 each | 71.400 each | 234.9 | 71.4 |
| M4 to M6's replicas | `r4` to `r6` | 234.900 each | 71.400 each | 234.9 | 71.4 |
| shared tub | `nc1` | 4246.440 | 260.680 | 4246 | 260.7 |

The drawn values are those of `tools/wells.tcl` on the layout of 2026-12-25, and the planned ones come from `sizing/vref.params` by the sizing's own rules. Every replica equals its real pwell on the drawn geometry. The tub's deep nwell alone is 4142.8 µm² and 257.5 µm, and the 0.4 µm of nwell beyond it makes up the difference. The planned overlay printed four digits, so the largest difference, 0.44 µm² of the tub, is its rounding.

`tests/test_wells.tcl` runs the script on a test layout with a rectangular pwell of 70 µm² and 34 µm, an L-shaped one of 165 µm² and 70 µm and a tub of 1256.64 µm² and 143.2 µm, and gets exactly these. It refuses a pwell without a tap, a pwell that reaches the deep nwell's edge, a tap on a net that no DUT device touches, an overlay that names `xdut.vref`, and a missing, garbled or truncated GDS. `tests/test_wells_hand.tcl` holds the built overlay's held currents at 125 °C and 1.0 V of reverse bias to js·area + jsw·perimeter of the kit's cards with their temperature law: 32.37 nA against 32.38 nA for the eight pwells and 18.82 nA against 18.82 nA for the tub.

The benches' guard windows were measured again with this overlay (`tclsh sizing/vref_size.tcl --windows --overlay cells/vref/wells.spice`, console `sizing/vref_windows.out`). At 125 °C no voltage moved in its fourth decimal, and the supply current rose by 1.1 pA (57.4427 nA to 57.4438 nA at fs). The sizing's walk at ss lost its points at -20 °C and -5 °C with the drawn overlay, so the ss windows from -20 °C to -5 °C are now carried on from 0 °C. V(n3) at ss and -20 °C moved from 0.4314 V to 0.4365 V that way, within the 30 mV window.

## Guard rings

Extraction holds no substrate coupling, so `tools/ringcheck.tcl` confirms that every flagged device sits inside its own closed ring. It reads the expected innermost ring of each device from `cells/vref/rings.tcl`, a table kept apart from the ring cells, and never reads the rings' own cells or properties. The check flattens `build/gds/vref.gds` in Magic, finds each device by its own geometry, merges the tap diffusion and contacts of the expected kind into rectangles and looks for the smallest loop of them that lies within the table's distance of the device and encloses it. Magic names the loop's net from a tap, and a ptap loop off every tub counts as the substrate net, VSS, because LVS joins every substrate tap. A larger ring, such as the block's, does not fit within the distance and never stands in.

| device | found by | ring | within |
|---|---|---|---|
| D1 and its array | the nine pnp bases as one box, ptap nearer than 1.0 µm left out as the kit devices' collector rings | ptap on VSS | 3.0 µm |
| M1 and M2 | the native gates | ptap on VSS | 8.0 µm |
| shared tub | its pwells, by the tub's tap net `nc1` | ntap on `nc1` | 2.0 µm |
| M3 to M6 | the gates in the pwell on VREF, `n1`, `n2` and `n3` | ptap on the same net | 2.0 µm |
| replica pwells | the pwell on `r3` to `r6`, 1.2 µm inside its edge | ptap on the same net | 2.0 µm |
| sink mirrors | the gates whose central gate is on `r3` to `r6` | ptap on VSS | 6.0 µm |

The mirrors' rings stand beyond their bus channels, up to 6.5 µm from the nearest gate on that side, so their distances are wider. `make ringcheck` on the clean layout (2026-12-25) printed PASS for all 15 devices: D1's array ring at 1.77 µm, the natives' and the sinks' rings at 0.88 µm, the tub's ntap ring at 0.90 µm, each device pwell's ring at 0.84 µm and each replica's at 0.25 µm from the inset box, each the nearest side.

The planted faults `ring_pnparray` and `ring_natives` delete the pnp array's ring and the natives' ring in a copy of the layout script. `signoff run signoff/vref.toml --only faults` (2026-12-25) showed both caught by the check's lines `FAIL D1: no closed ptap ring from 1.0 um to 3.0 um` and `FAIL M1_M2: no closed ptap ring within 8.0 um`. `tests/test_ringcheck.tcl` runs the check on small layouts, where a gap of one contact pitch in a side or at a corner, an ntap ring in place of a ptap one, a ring on another net and a device inside a distant ring only all fail, two devices of which one has no ring give one failure in either order of the table, and an undrawn device, a missing or garbled table and a missing layout fail. Two ptap rings on the bare substrate are one node through it, so a ring labelled with another net inside a VSS ring is named VSS and passes (`tests/test_ringcheck_nested.tcl`, listed in `tests/misses`).

## Figures on the extracted layout

`signoff run signoff/vref.toml` on the extracted netlist with the drawn overlay and its windows (2026-12-25, the layout of the section Layout), beside `signoff sim signoff/vref.toml tc line idd startup mc psrr --schematic` of the same day:

| corner | tc_ppm | | line_pct_v | | idd_na 27 °C | | idd_na 125 °C | | psrr100_db | |
|---|---|---|---|---|---|---|---|---|---|---|
| | extracted | schematic | extracted | schematic | extracted | schematic | extracted | schematic | extracted | schematic |
| tt | no figure | no figure | no figure | 0.00447 | 0.123 | 0.122 | 75.2 | 73.8 | 23.24 | 27.68 |
| ss | no figure | 262.1 | no figure | 0.00389 | 0.053 | 0.054 | 64.1 | 63.1 | no figure | 20.92 |
| ff | 99.36 | 93.20 | no figure | 0.00533 | 0.305 | 0.290 | 98.2 | 95.2 | 36.94 | 41.03 |
| sf | no figure | 67.22 | 0.00490 | 0.00476 | 0.851 | 0.765 | 151.2 | 142.2 | 49.52 | 53.02 |
| fs | no figure | no figure | no figure | 0.00498 | 0.024 | 0.024 | 58.5 | 57.4 | 20.70 | 20.48 |

| row | limit | extracted | schematic | state |
|---|---|---|---|---|
| tc | 150 ppm/°C, -20 °C to 125 °C | 99.36 ppm/°C at ff, no figure elsewhere | 93.20 at ff, 67.22 at sf, 262.1 at ss | unmet |
| line | 1 %/V, 1.5 V to 5.0 V | 0.00490 %/V at sf, no figure elsewhere | 0.00533 %/V at ff | unmet |
| idd | 1 nA at 27 °C | 0.851 nA at sf | 0.765 nA at sf | met |
| startup | 300 ms at ss, 1.5 V | 58.58 ms | 49.56 ms | met |
| spread | sigma/mean 0.0166666 at tt | 0.00225 | 0.00257 | met on mismatch alone; process not drawn |
| area | 12000 µm² | 16315 µm² | | unmet |
| tc150 (stretch) | 150 ppm/°C, -20 °C to 150 °C | 84.75 ppm/°C at ff, no figure elsewhere | 79.49 at ff, 63.52 at sf, 401.3 at ss | unmet |
| idd125 (stretch) | 20 nA at 125 °C | 58.5 to 151.2 nA | 57.4 to 142.2 nA | unmet |
| psrr (stretch) | 40 dB at 100 Hz | 20.70 dB at fs to 49.52 dB at sf, no figure at ss | 20.48 dB to 53.02 dB | unmet |

With the sinks of the copy accuracy the extracted netlist prints tc at ff for the first time. It loses these points:

- tc at tt loses 25 °C, -15 °C and -20 °C, at ss 30 °C, -15 °C and -20 °C, at sf -5 °C and at fs -5 °C to -20 °C, each with no operating point.
- line at tt, ss and ff has no operating point at its first point, 27 °C and 3.3 V, although the idd bench solves that same point at each of these corners in the same run. At fs the walk settles in one of two states about 0.5 mV apart and changes between them near 2.4 V, where the smaller gmin moves VREF by 0.556 mV.
- psrr at ss has no operating point.
- On the schematic tc at tt loses -20 °C, where the walk has solved every point from 150 °C down to -15 °C, and fs loses -15 °C and -20 °C.

The earlier layout with the first sinks printed line at ff (0.00625 %/V) and fs (0.0191 %/V, from a step of the same two-state kind that passed its guard) and psrr at ss (22.69 dB), and no tc at any corner. The three floorplans drawn with the new sinks all lose line at ff and fs and all print tc at ff, while the old sinks on the new floorplan printed line at ff, so these changes follow the sinks and not the floorplan (leakage study, section Floorplan for the area row). Every point lost is one where Newton finds no operating point or a guard catches two solutions, which we take to be the simulator's floor at a few picoamperes (section Numerics of the walk). That is not proven, and the rows stay open in `signoff/pending`.

On the extracted netlist the walk loses more points than on the schematic. The extracted netlist holds each finger as a device of its own, 132 for M3 alone, where the schematic holds one instance with m, and its junction areas are Magic's, so the solver meets a different matrix at the same picoamperes. Where points pass, the figures stay close to the schematic's. The supply current at sf and 27 °C is 11% higher than on the schematic and stays under the 1 nA row, and its cause was not traced.

## Figures on the schematic

The schematic's figures are those of the section Figures on the extracted layout. At tt the curve is concave: VREF is 0.7156 V at 27 °C, about 0.7045 V at -15 °C and peaks near 40 °C, so the cold end sets the box. The leakage study, section Replica compensation (attempt 5), gives the sizing run's figures and what limits each corner, and its section Copy accuracy of the sinks the sizing walk's figures with the present sinks (138.2 ppm/°C at tt over the points that pass).

`doc/vref_tc.svg` is drawn by `tools/vref_tc_plot.tcl` from the tc runs of `signoff run signoff/vref.toml` on the extracted netlist (2026-12-25, the layout of the section Layout). It shows VREF against temperature at the five corners, each corner's box over the points that passed their guards from -20 °C to 125 °C, and a cross for each point lost. Only ff keeps every point, and its box is the printed 99.36 ppm/°C (10.7 mV, 0.7299 V to 0.7406 V). Over the points drawn the other boxes span 9.4 mV at tt (0.7066 V to 0.7160 V), 11.6 mV at ss, 7.7 mV at sf and 29.6 mV at fs.

![VREF against temperature on the extracted netlist](vref_tc.svg)

The start-up study, section Start-up with the replica compensation, ran start-up with the first sinks at every corner at 27 °C and at 125 °C and 1.5 V. Every run settles on its guarded operating point, the slowest at fs, 27 °C and 5.0 V in 223.1 ms, and start-up at ss, 27 °C and 1.5 V is 76.8 ms, against 11.7 ms before the compensation. At -20 °C a start after a 1 ms ramp to 1.5 V does not settle within 300 ms at tt, ss or fs, nor at ff with a gate load on VREF. The run at ss ends 7.3% under its point. fs has an operating point there (0.6500 V before the compensation), although the compensated run printed no figure. The start-up study names the runs behind these cases.

## Spread

`signoff run signoff/vref.toml` drew 40 mismatch samples at tt on the compensated schematic, sigma/mean 0.00257 against 0.0166666, and 40 on the extracted netlist (2026-12-25), sigma/mean 0.00266 with the planned overlay and 0.00265 with the drawn one on the layout of the first sinks, and 0.00225 on the present layout (signoff run of 2026-12-25). The spread study (Spread of the reference over mismatch and process) drew 40 samples at each corner of the design of attempts 1 to 4 and was not run again. It found sigma/mean of 0.00289 to 0.00326 over the corners and, with each corner's shift taken as 3σ of process, 5.99% of the mean at sf, over the row's 5%. Sign-off draws mismatch only, and the kit's library draws no process variation of the 5 V devices, so the row's process part has not been drawn on this design (`plan:study:mismatch`).

## Supply rejection

The supply reaches VREF through the tub junctions. M3 and the stack share one tub on `nc1` (M1's source), which follows the supply through the natives. VREF's resistance to ground is the stack's, 1/(gm+gds) for M4, M5 and M6 and 1/(gm+gpi+go) for D1, 1479 MΩ at tt and 27 °C, and with M3's pwell junction on `nc1` 2πfCR at 100 Hz is 0.96, so VREF sees the tub's ripple through a divider near its corner. `tests/test_psrr_hand.tcl` builds the estimate from the kit's pw2nd junction card with the overlay's areas and perimeters, the stack's small-signal values and the tub nets' phasors. It gives 0.0422 (27.49 dB) against the bench's 0.0399 (27.98 dB) at tt, within the test's 15%, and halving or doubling either the capacitance or the resistance moves the estimate by 29% to 30%, outside it. The estimate leaves out the replica pwells, whose ripple reaches VREF only through the sinks' gates. Rejection is worst at ss and fs, where the bias is lowest.

## Benches

Every deck of the reference includes `benches/vref_dut.spice`, which holds the block between its VDD and VSS ammeters, the held diodes and the well overlay, and the solver settings. The including deck drives the node `supply`. The decks `benches/tc.spice`, `line.spice`, `idd.spice`, `mc.spice` and `psrr.spice` differ only in the points they ask for and in what follows the walk. They share `benches/vref_walk.spice`, which feeds the DUT from {vdd} and holds the walk of operating points. The supply source stands ahead of the DUT's include there, because with the source after the DUT tc at ss and -20 °C failed its gmin guard by 0.114 mV. tc walks from 27 °C up to 150 °C and from 27 °C down to -20 °C in 5 °C steps. line walks from 3.3 V up to 5.0 V and down to 1.5 V in 0.1 V steps at the corner's temperature. idd solves one point at the corner's temperature and supply. Each point is seeded at all ten nets of the block (VREF, `n1` to `n3`, `nc1`, `nc2` and the replica nets `r3` to `r6`) from the last point that solved, and a point whose operating point failed seeds nothing and has no second point. The walk prints the replica nets on a `replica` line beside each point. Cold points no longer settle in a transient first (section Numerics of the walk).

Every printed point is guarded by `benches/vref_figures.tcl`, which runs after the deck as its post script, because only a post script is told the corner. A bench prints no figure when any point fails one of these:

- V(n3) and the drops of M4, M5 and M6 lie within 30 mV of the sizing's values for that corner and temperature (written into `sizing/vref.params` by `tclsh sizing/vref_size.tcl --windows --overlay cells/vref/wells.spice`, console in `sizing/vref_windows.out`).
- The VDD and VSS ammeters agree within 1%.
- A second operating point at gmin 1e-22, seeded from the first, moves VREF by under 0.1 mV and the supply current by under 1%.
- ngspice reported no error. The transient fallback after failed gmin and source stepping is switched off (`optran 1 1 1 0 0 0`), so such a point fails.
- The points cover the bench's grid, each once, at the corner's supply or temperature.

The decks state reltol 1e-4, vntol 1e-5 and abstol 1e-16 A, beside gmin 1e-18 from `signoff/vref.toml`. At fs and -20 °C the bias is 0.24 pA. Newton from a settled seed did not converge there with reltol 1e-5 or abstol 1e-18, and with reltol 1e-4 and abstol 1e-16 every point of the five corners converged and passed its guards. The supply current at fs and -20 °C is resolved only in steps of 1.8 fA (0.74% of it), about the double-precision step of the currents at the supply node, so the balance there (0.49%) and the gmin step of the current (0.74%) sit close to their 1% limits. The first crossing runs met that floor: tc at fs at 1.5 V and 5.0 V and line at -20 °C at ss and fs printed no figure, each for a gmin step of VREF over 0.1 mV or an imbalance over 1% below -10 °C. The schematic with no overlay at all scatters as much there, and so does ngspice's KLU solver, so the floor is the models' at sub-picoampere currents, not the overlay's.

Seeded at the jump state of the design review (VREF 2.79 V, 0.70 V on each stack device), the idd deck at fs converges to the real point at -20 °C, -10 °C and 0 °C. The test case for that state therefore plants it in the walk's printed point, where the windows alone refuse it.

`benches/mc.spice` solves one point at 27 °C and prints `vref`, and sign-off draws its mismatch samples. `benches/psrr.spice` solves the walk's point, runs an ac sweep about it with 1 V on the supply and prints `psrr100_db`, the rejection at 100 Hz. `benches/startup.spice` ramps the supply from 0 V to {vdd} in 1 ms (the parameter `ramp`) with no initial condition on the DUT. Its final value is an unseeded operating point at the same supply, guarded as every point of the walk, and the transient runs 600 ms past the ramp at abstol 1e-15 A, because transients with the held overlay stopped at 1e-16. `settle_ms` is the time after which VREF stays within 1% of the final value, whether it arrives from below or from above. When VREF never settles the bench prints the stop time, and a transient that stops early prints no figure.

`tests/test_benches.tcl` holds these guards: each window, the balance and both gmin limits just past and just inside, a point held at 0 V, a missing and a garbled netlist. It also compares figures at tt with a second calculation: line_pct_v with a `.dc` sweep of the supply (0.00443 against 0.00452 %/V), and idd_na with the sum of D1's, the natives' body, the sinks' and the tub's currents into VSS (0.122075 against 0.12208 nA at 27 °C, 73.7954 against 73.795 nA at 125 °C). The checks that read a tc run (gaps in the walk, the planted jump state, tc_ppm against a box TC sorted by hand and against the sizing run) moved to `tests/test_benches_tc.tcl`, beside a point seeded after a planted failed point (`tests/faults/walk_lost_point.patch`, VREF at 35 °C within 5 µV of the clean walk's) and the replica nets at -20 °C at tt (1.06 fA in the r4 replica pwell, `r4` to `r6` 41.5 mV). The file is listed in `tests/misses`, because at fs the schematic loses -15 °C and -20 °C and the planted jump state is then refused by ngspice's error, not by its windows (test run of 2026-12-25). tc_ppm at tt, 142.16, equals the box TC sorted by hand from the swept values and is within 1% of the sizing run's 141. For start-up it holds a still-rising VREF (601 ms printed), a late overshoot (450.95 ms), a stopped transient, the 1% band just past and just inside on both sides, excursions in either order and garbled records, and it compares settle_ms at ss and 1.5 V with ngspice's own last crossings of the band (76.8107 against 76.8136 ms). psrr100_db is held to the ac line it comes from, and `tests/test_psrr_hand.tcl` compares it with a hand estimate (section Supply rejection).

## Numerics of the walk

Every point that the walk loses on the extracted netlist is lost to the simulator's resolution, not to the circuit. The runs below are hand runs on the extracted netlist of 2026-12-25 with the drawn overlay, unless another run is named.

- Each of the extracted block's 399 devices is a finger of its own, with the kit's drain and source resistances (rsh·nrd, about 3 Ω to 16 Ω a finger) and a body network of 50 Ω resistors (rbodymod 1). The main nets therefore carry 2 S to 40 S on the diagonal of the circuit matrix (ngspice's `mdump` at fs and 5 °C), against 1e-13 S to 1e-10 S of small-signal conductance at the bias. ngspice solves each Newton step for the node voltages themselves in double precision, so the currents at those nets are known only to about 1e-14 A to 1e-13 A.
- The walk's supply and ground currents show that floor. Along the tc walk at tt and at fs they differ by 1e-14 A to 1.3e-13 A, of either sign, at every temperature from 150 °C to -20 °C. Where the supply current is under about 10 pA that is more than the 1% balance (ss at 0 °C and 5 °C, fs from 15 °C down, tt at -15 °C in these runs).
- At fs and 5 °C, with no overlay at all and every net seeded, ngspice's Sparse solver gives VREF 0.65097 V with 2.661 pA from the supply and 2.561 pA into ground, and KLU gives 0.65839 V with 2.655 pA and 2.682 pA. Neither moves with vntol (1e-9 to 1e-5), with pivrel (0.01 to 0.99) or with seeds 3 mV off (0.65095 V to 0.65106 V). On the schematic, with one instance a device, the same point gives 0.658216 V and 0.65818 V with both balances within 0.09%. With every finger's nrd and nrs set to 0 in a copy of the extracted netlist, the two solvers still differ by 2.4 mV, so the body networks add to the drain and source resistances.
- The replica nets `r3` to `r6` carry femtoamperes (1.06 fA in the r4 replica pwell at tt and -20 °C on the schematic, `tests/test_benches_tc.tcl`) through about 1e-13 S. At tt and -10 °C, seeded at every net from a converged run, Newton ends in a two-step cycle in which `r4` alternates between 45.71 mV and 45.90 mV and VREF wanders by 0.1 mV, so no vntol under 1e-3 V accepts the point. The cycle is the same with abstol of 1e-18 A or 1e-20 A (abstol does not enter the iteration), with device bypass, with each held diode's ammeter on its cathode and with the tub diode held like the pwell diodes. One sink alone (14 units of W 10 µm L 4 µm with its mirror output at 0.62 V) fed 1 fA at tt and -10 °C does not converge either, and its output current reads in steps of 1.11e-15 A.
- Seeds were one cause of the earlier walk's losses: a failed point seeded the next from its 1e3 sentinels, and the 50 s settling transient then started from 1e3 V. The walk now seeds all ten nets from the last point that solved. With seeds of every net the settling transient no longer changed which points solve (the same points were lost with and without it at all five corners at vntol 1e-9 and 1e-5), and the walk takes a third of the time without it, so it was dropped.
- vntol moved from 1e-9 V to 1e-5 V, a tenth of the 0.1 mV gmin guard and under 0.1% of the 15 mV that the tc row allows over 145 °C. On the schematic vntol 1e-9 lost the smaller-gmin point at -5 °C at tt, ff and sf and more below, and 1e-5 solves every point at tt, ff and sf. vntol 1e-4 stopped Newton early at 30 °C at ff and sf (the smaller gmin moved VREF by 0.12 mV) and 1e-3 by 0.3 mV to 0.4 mV at most hot points, so neither was taken.

`tclsh sizing/vref_tolerance.tcl` runs the tc and line walks at the five corners on the schematic and the extracted netlist with vntol 1e-9 and with the decks' 1e-5, lists VREF and the supply current under both at every point that both solved, and the points each lost. Its limits are a fifth of the guards, 20 µV and 0.2%. The run of 2026-12-25 (`sizing/vref_tolerance.out`) is within them for line at every corner on the schematic and at tt, ss, ff and sf extracted, and for tc at ff and sf on the schematic and at ss and sf extracted. It is over for tc on the schematic at tt (22 µV at -20 °C, where the supply current is 2.3 pA), ss (60 µV at -15 °C) and fs (110 µV at -10 °C), for tc extracted at tt (45 µV at 0 °C), ff (36 µV at 10 °C) and fs (55 µV at 20 °C), and for line extracted at fs (51 µV at 1.5 V). Each of these is a point where the supply current is a few picoamperes or less, and two hand runs on the extracted netlist whose vntol differed only between 1e-9 and 1e-6, where reltol sets the tolerance of every net above 10 mV, differed as much (60 µV at ss and 0 °C, 48 µV at tt and 0 °C and at sf and 27 °C). The study's check stays open in `signoff/pending` (`plan:check:tolerance`).

The points still lost are all the simulator's: each lies where the supply current is a few picoamperes, and no point that solved failed its V(n3) or drop windows. The table below is of the layout with the first sinks; the points that the present layout loses are listed in section Figures on the extracted layout.

| corner | extracted, tc | extracted, line | schematic, tc |
|---|---|---|---|
| tt | 5 °C, -10 °C to -20 °C; 0 °C at the smaller gmin | 3.8 V; 2.5 V at the smaller gmin | none |
| ss | 5 °C at the smaller gmin; 0 °C balance; -5 °C to -20 °C | 1.9 V; 4.2 V gmin step 0.156 mV | -20 °C |
| ff | -10 °C to -20 °C | none | none |
| sf | -5 °C, -15 °C, -20 °C | none | none |
| fs | 5 °C to -20 °C | none | -15 °C, -20 °C |

The table is the tolerance study's run with the decks' setting (`sizing/vref_tolerance.out`, 2026-12-25). `signoff run signoff/vref.toml` of 2026-12-25 lost the same tc and line points on the extracted netlist, and `signoff sim signoff/vref.toml tc --schematic` of the same day the same tc points on the schematic. Because signoff voids a run in which ngspice reported any error, one lost point leaves its bench without a figure at that corner.

## Datasheet and spec runner

The rows and limits of the locked table also stand in the CACE datasheet `cace/vref.yaml`, whose testbenches include the same decks and whose post script runs `benches/vref_figures.tcl` on each run's log. The spec runner `tools/specrun.tcl` reads that datasheet and runs the decks on plain ngspice. `tests/test_specrun.tcl` compares its idd at tt with signoff's for the same bench, and `tests/test_specrun_tc.tcl` compares its tc at tt on the schematic with signoff's (142.16 against 142.16 ppm/°C, test run of 2026-12-25).

On the schematic the runner also checks the current through D1. D1's emitter current must equal the current that M3 drives into VREF plus the wells' currents into VREF, n1, n2 and n3, less the sinks' drain currents out of them, within 1%. M3's current counts its drain junction, which leaks 1.0 nA into VREF at 125 °C at every corner, and each sink's current counts its drain junction. In the idd runs of `tests/test_specrun.tcl` (2026-12-24) the largest imbalance at the five corners was 0.0015%.

## Not measured yet

The extraction with wire resistance (C only, `plan:tool:vref_rc`), the crossings, tc at any corner on the extracted netlist and at ss and fs on the schematic, and line at tt and ss on the extracted netlist, each for points that the simulator cannot resolve (section Numerics of the walk). The leakage study gives the tc bench's runs with the pw2dn overlay, on the schematic and on the extracted netlist, where neither model prints a figure. CACE does not judge the spread row, because it has no sigma/mean calculation. The committed guard windows are the pw2nd overlay's, and the pw2dn ones are written into copies of the tree by the studies that need them. The planted wide-stack fault is caught on the schematic only (`tests/test_wide_stack.tcl`), because the extracted netlist meets the TC row at no corner. Each stands as a row in `signoff/pending`.
