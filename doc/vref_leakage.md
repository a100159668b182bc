# Reference leakage study

The reference now takes the well current back out where it enters. Each real pwell (M3's on VREF, and M4 to M6's on `n1`, `n2` and `n3`) has a replica pwell of the same drawn area and perimeter in the same tub, with no device in it and its tap on the replica net `r3` to `r6`. Each replica net feeds a diode-connected nfet_g5v0d10v5 on the substrate, and an equal device sinks the same current from the real pwell's node. M3 and the stack sit in one tub on `nc1`. This is attempt 5 on the TC row, in the section Replica compensation (attempt 5), and the search of the stack ratio for the box (attempt 6) kept its sizing. It meets the TC row on the schematic's sizing deck at tt, ff and sf with the pw2nd overlay, and it leaves ss and fs out of reach, where the cold points fail their guards. The sinks were then sized again from the corners where the row is met (section Copy accuracy of the sinks), and the block was drawn again for the area row in three attempts (section Floorplan for the area row). The best is 16315 µm², 1.36 times the row.

| device | size | notes |
|---|---|---|
| unit | W 4 µm, L 0.5 µm, nfet_g5v0d10v5 | every M3 to M6 finger |
| M3 | 33 fingers in each of 4 rows (132 units) | body and pwell on VREF, tub on `nc1` |
| M4 to M6 | 30 fingers each | body and pwell on the source, tub on `nc1` |
| M1, M2 | W 400 µm, L 1 µm, nf 20, nfet_05v0_nvt | on the substrate |
| D1 | pnp_05v5_W3p40L3p40 | |
| replica pwells | one beside each real pwell, equal area and perimeter | no device; taps on `r3` to `r6` |
| VREF sink pair (MS3A, MS3B) | 4 units each of W 10 µm, L 4 µm, in two rows with four dummies | input on `r3`, output on VREF |
| stack sink pairs (MS4 to MS6) | 2 units each of W 20 µm, L 3 µm, in one row with two dummies | inputs on `r4` to `r6`, outputs on `n1` to `n3` |

The sizes are in `sizing/vref.params`, and the schematic is generated from them. The planned well overlay `cells/vref/wells_planned.spice` gives M3's pwell and its replica 890 µm² and 119 µm of edge each, each stack pwell and replica 235 µm² and 71 µm, and the shared tub 4246 µm² and 261 µm to the substrate. The overlay measured on the drawn layout, `cells/vref/wells.spice`, agrees with it (section Drawn well overlay), and the benches use the drawn one.

Attempts 1 to 4 sized the same circuit without the compensation, with M3's tub on `nc2` and the stack's on `nc1`. Their figures stay below as the record (sections Figures without the compensation, Structures and Attempts).

## Replica compensation (attempt 5)

`tclsh sizing/vref_size.tcl` (the sizing run of 2026-12-24, console output `sizing/vref_size.out`) sizes the compensated structure in the steps of attempts 1 to 4 and two more. Every step is searched over the five corners.

1. M3 is sized for 85% to 100% of 0.8 nA at sf, 27 °C and 3.3 V with the pw2nd overlay, sinks included. It ends at 132 units and 0.765 nA at sf (0.122 nA at tt, 0.024 nA at fs).
2. Equation 2 of the hybrid reference paper gives a size ratio of 5.89 (m = 1.655, D1's slope -0.759 mV/K), and the devices alone keep 30 fingers per stack device (314 ppm/°C at fs, the fewest corners over the limit).
3. The natives are widened until M3 keeps 100 mV of Vds at 1.5 V at every corner at 27 °C and 125 °C, and 160 mV at 125 °C. W 400 µm (nf 20) gives 137.1 mV and 161.9 mV, both least at sf.
4. The sink pairs are sized (section Sink mirrors).
5. The stack is stepped again with both overlay models. A walk that fails its guards counts with the corners over the limit. 30 fingers has 5 such pairs (pw2nd fs failed), the fewest of the sizes from 23 to 90 fingers, and is kept.
6. The natives are checked again with the final stack and the larger tub (161.9 mV at sf and 125 °C).

M3's tub moved from `nc2` to `nc1`, so M3's pwell is reverse-biased by the Vds of M3 and M2 together and passes over 99.4% of the current of its replica at 125 °C (finding 15 of the design review). With the tub on `nc2`, trial decks of the sizing library on the committed sizes of attempts 1 to 4 with the compensation added (2026-12-24, not kept) gave 95.2% at fs, 125 °C and 3.3 V, and M3 had 133 mV at fs, 125 °C and 1.5 V with W 560 µm natives, 155 mV with W 1120 µm and 177 mV with W 2240 µm. With the tub on `nc1` M2 no longer carries the pwell and tub currents, and M3's Vds at 1.5 V and 125 °C rises to 160 mV or more with W 400 µm. M3 and the stack then share one tub, which has 261 µm of edge against 364 µm for two tubs.

### Figures

Sizing run, 3.3 V, devices with junctions. The effect is VREF at 125 °C less the value with the devices alone, which leave the sinks out because they have no current to copy.

| model | corner | VREF -20 °C | VREF 27 °C | VREF 125 °C | box TC (ppm/°C) | idd 27 °C (nA) | idd 125 °C (nA) | effect (mV) |
|---|---|---|---|---|---|---|---|---|
| devices alone | tt | 0.7013 | 0.7159 | 0.7093 | 147 | 0.115 | 21.47 | |
| devices alone | ss | 0.6708 | 0.6915 | 0.6861 | 220 | 0.047 | 10.74 | |
| devices alone | ff | 0.7297 | 0.7398 | 0.7324 | 96 | 0.283 | 42.92 | |
| devices alone | sf | 0.7557 | 0.7618 | 0.7535 | 75 | 0.758 | 89.87 | |
| devices alone | fs | 0.6377 | 0.6664 | 0.6637 | 328 | 0.017 | 5.12 | |
| pw2nd | tt | 0.7014 | 0.7156 | 0.7133 | 141 | 0.122 | 73.80 | +3.96 |
| pw2nd | ss | failed | | | | | | |
| pw2nd | ff | 0.7297 | 0.7395 | 0.7337 | 93 | 0.290 | 95.24 | +1.29 |
| pw2nd | sf | 0.7557 | 0.7617 | 0.7535 | 74 | 0.765 | 142.20 | -0.02 |
| pw2nd | fs | failed | | | | | | |
| pw2dn | tt | 0.7013 | 0.7157 | 0.6998 | 157 | 0.116 | 44.03 | -9.50 |
| pw2dn | ss | 0.6708 | 0.6912 | 0.6690 | 230 | 0.047 | 33.30 | -17.06 |
| pw2dn | ff | 0.7297 | 0.7396 | 0.7268 | 120 | 0.284 | 65.48 | -5.62 |
| pw2dn | sf | timed out | | | | | | |
| pw2dn | fs | failed | | | | | | |

"Failed" means that the walk's guards failed at some cold point: with pw2nd at ss at -20 °C and -15 °C, at fs at -20 °C to -5 °C, and with pw2dn at fs at -20 °C and -5 °C. Neither the seeded operating point converged nor did the settled transient stop drifting (10.8 mV in 20 s at fs with pw2nd). "Timed out" means that the walk ran past its 300 s limit. The walks with device junctions and no overlay timed out at every corner, so that row is missing. We have not found why.

Against the uncompensated sizing (section Figures without the compensation), the worst pw2nd figure falls from 2875 ppm/°C to 141 ppm/°C at tt, 93 ppm/°C at ff and 74 ppm/°C at sf, and the effect at 125 °C from +93.3 mV to +4.0 mV at tt. With pw2dn, whose well currents are about 14 times smaller, the sinks' own over-copy (below) outweighs them and the effect turns negative, -9.5 mV at tt and -17.1 mV at ss against +13.2 mV and +27.1 mV before. No corner that both runs measured is worse in TC than before, with either overlay (ss with pw2dn falls from 481 ppm/°C to 230 ppm/°C). The 5 mV budget is met with pw2nd at tt, ff and sf, but not with pw2dn at tt, ss and ff, and ss and fs with pw2nd have no figure. A walk to 125 °C alone gives them (section Budget on the extracted netlist): +9.68 mV at ss and +22.45 mV at fs on the schematic.

### Sink mirrors

This was the first sizing of the sinks, for 2% and 3% of copy error taken from fs. The sinks were later sized again from tt, ff and sf (section Copy accuracy of the sinks).

The copy error's sigma was measured on a pair of 4 units of W 10 µm L 4 µm, at tt and 125 °C, at the copied current and drain voltage of the walk, over the kit's mismatch section with seeds 1 to 100. It gave 1.61% for the VREF pair and 1.75% for the stack pairs. The gate area for 2% (VREF pair) and 3% (stack pairs) at 3σ follows from one over the square root of the area. Each W of 10 µm and 20 µm and each L of 2 µm to 12 µm was then checked at every corner:

- zero-Vgs current of one sink device at 27 °C, against 1% of that corner's bias. L 2 µm fails at ss (12.1% for the VREF pair), the others pass, the worst 0.67% at ss with L 3 µm.
- the sink's gate at 125 °C, at least 40 mV under the node it drains. The stack pairs fail at L 8 µm and 12 µm (33.9 mV and -14.6 mV at fs with W 10 µm).

Of the sizes that pass, the least footprint is kept. The chosen pair is drawn again over the same seeds and grows by two units until its own 3σ meets the limit, because the area law came from L 4 µm. The VREF pair went from 8 to 12 units of W 20 µm L 6 µm (3σ 2.28%, 2.03%, then 1.83%), and the stack pairs keep 14 units of W 10 µm L 4 µm (3σ 2.61%). Per device that is 1440 µm² and 560 µm² of gate, against about 700 µm² and 300 µm² by hand in the plan. Some 0.1 nA of copy error on the VREF pair at fs and 125 °C moves VREF by about 4 mV, which is why the error budget is this tight.

The compensation at 125 °C and 3.3 V with the pw2nd overlay (same run):

| corner | M3 Vds (mV) | M3 pwell / replica | VREF sink over-draw (nA) | stack sinks against their pwells |
|---|---|---|---|---|
| tt | 173.1 | 99.58% | +0.220 | +5.4%, +5.0%, +4.6% |
| ss | 175.3 | 99.51% | +0.194 | +3.9%, +3.5%, +3.0% |
| ff | 169.6 | 99.61% | +0.259 | +7.8%, +7.5%, +7.0% |
| sf | 162.2 | 99.59% | +0.334 | +13.0%, +12.6%, +12.2% |
| fs | 177.6 | 99.44% | +0.172 | +2.9%, +2.4%, +1.8% |

The over-draw is each sink's drain current, junction included, less the real pwell's current. The VREF sink's 0.17 nA to 0.33 nA is 0.4% (sf) to 3.4% (fs) of the supply current of the devices alone at 125 °C. The stack sinks copy 1.8% to 13% more than their pwells, a systematic error of the L 4 µm mirror between its input at about 0.2 V and its output at the node. `tests/test_replica_copy.tcl` holds every sink within 5% of its replica at tt and 125 °C, and the M4 sink at 5.3% fails it. That test is listed in `tests/misses`.

### Area

This estimate is of the first sinks. The drawn areas are in the section Floorplan for the area row.

The sizing estimates the block from the mirror primitive's footprint rules (held to the drawn `prim_mirror` and `prim_natpair` within 1% by `tests/test_replica.tcl`), the tub, the drawn pnp array and a packing factor of 1.2. The natives take 3455 µm², the shared tub 4784 µm², the pnp array 545 µm², the VREF sink pair 5662 µm² and the three stack sink pairs 8718 µm², for 27797 µm² in all. That is 2.3 times the 12000 µm² area row, and the sinks alone are over the row. The plan expected about 10000 µm² with about 3000 µm² of sink gate. The mismatch measured here needs about 6200 µm² of sink gate, and the single-finger units, their buses and the four dummies of each pair double it again.

### Benches on the compensated schematic

`signoff run signoff/vref.toml` on the compensated schematic (2026-12-24) measured these rows:

| row | figure | worst corner | state |
|---|---|---|---|
| tc | no figure at any corner | | a point failed at every corner |
| line | 0.00533 %/V | ff | met |
| idd | 0.765 nA | sf | met |
| startup | 76.81 ms | ss, 1.5 V | met |
| spread | 0.00257 | tt | met on mismatch alone; process not drawn |
| idd125 (stretch) | 142.2 nA | sf | unmet |
| psrr (stretch) | 23.71 dB | fs | unmet at tt, ss and fs |

The benches' walk and guards were not changed. The tc walk failed at these points:

| corner | failed points | box TC over the other points (ppm/°C) |
|---|---|---|
| tt | -5 °C: the second operating point at the smaller gmin did not converge | 142 |
| ss | -15 °C: the smaller-gmin point failed. -20 °C: no operating point | 171 |
| ff | -5 °C: the smaller-gmin point failed. -10 °C to -20 °C: no operating point | 56 |
| sf | -5 °C and -10 °C: the smaller-gmin point failed. -15 °C and -20 °C: no operating point | 74 |
| fs | -10 °C: the smaller gmin moved VREF by 0.111 mV. -15 °C and -20 °C: no operating point | 361 |

The last column reads the same run's log with the failed points left out, with the benches' own guards on the others. It is not a figure of the row, and it shows where the row would lie. At tt it would meet 150 ppm/°C, at fs it would not. The guard windows of ss and fs at the failed temperatures were carried on from the nearest guarded points of the sizing's walk (printed in `sizing/vref_size.out`), because that walk has no guarded point there.

A trial on the committed sizes of attempts 1 to 4 with the compensation added (2026-12-24, not kept) showed that the failing cold points do not come from the unseeded replica nets. Seeding `r3` to `r6` in a copy of the walk did not make the points at sf converge, and a reltol of 1e-3 in place of 1e-4 did. The benches state their own reltol, so this stays a failed point. A dummy device with every terminal on its replica net, tried first in each replica pwell, stopped the cold operating points from converging in the sizing deck, so the replica pwells hold no device.

### Cold-side slope

`tclsh sizing/vref_trace.tcl` (the trace run of 2026-12-24, console output `sizing/vref_trace.out`) walks the sizes of attempts 1 to 4 with the compensation added (`sizing/trace/before.params`) from 27 °C down to -20 °C at tt and fs, 3.3 V, with the devices alone and with the pw2nd overlay. It sets each stack drop beside its hand term m·VT·ln((I_k/S_k)/(I3/S3)), from the device currents and the unit's m at that temperature, and D1's Vbe beside its own slope at the 27 °C current plus VT·ln of the current's change. The walks with device junctions and no overlay ran for over 18 minutes at each corner and were stopped, so they give nothing.

| corner, model | VREF | each stack drop | its hand term | D1 Vbe | its hand term | D1's base current share |
|---|---|---|---|---|---|---|
| tt, devices alone, -20 °C to 27 °C | +17.0 | +13.5 | +10.4 | -23.6 | -39.7 | 20.8% at 27 °C, 64.0% at -20 °C |
| tt, pw2nd, -20 °C to 27 °C | +16.3 | +13.3 to +13.4 | +10.2 | -23.7 | -39.8 | 20.8%, 64.0% |
| fs, devices alone, -15 °C to 27 °C | +25.6 | +11.9 | +9.3 | -10.2 | -35.5 | 32.3% at 27 °C, 80.1% at -15 °C |
| fs, pw2nd, -15 °C to 27 °C | +20.9 | +10.7 to +11.1 | +8.1 to +8.5 | -11.3 | -36.3 | 32.4%, 79.8% |

(changes in mV from the cold end to 27 °C; at fs the point at -20 °C failed its guards, with the devices alone and with pw2nd.)

D1 departs most, by +16.1 mV at tt and +25.1 mV to +25.4 mV at fs. At these picoampere currents the pnp's base current is a fifth to a third of its emitter current at 27 °C and two thirds to four fifths when cold, so its Vbe follows an effective ideality of 1.19 (tt) to 1.30 (fs) instead of the slope that equation 2 assumes. Each stack drop departs by about +3 mV, which is the change of the unit's own diode-connected offset over the same span (+3.06 mV at tt, +2.74 mV at fs). At tt the overlay changes none of these terms by more than 0.7 mV, so the cold-side rise is the devices' and not leakage. At fs the pw2nd walk lost its points at -5 °C and -10 °C and its -15 °C point is a settled transient, and there the terms differ by up to 1.2 mV and the VREF rise by 4.7 mV.

The curvature is small: VREF bows 2.4 mV to 4.2 mV from the chord of the end points, almost all of it in D1. The piecewise-linear curvature correction of the floating millivolt reference paper (section Curvature-Correction Techniques) would act on that bow, not on the 16 mV to 25 mV tilt, so it is not the lever and stays in the next release. The lever is D1's bias point, whose ideality differs by corner (1.19 against 1.30), which is why the best tilt differs by corner as finding 19 of the design review expected. Running D1 at a higher current density or counting its measured slope in the sizing was not tried here.

### Robustness of the compensation

The compensated reference was run through the tc row of the datasheet with three changes of its well overlay. The pwells were modelled with pw2dn in place of pw2nd, the replica pwells were drawn 10% smaller and 10% larger than the real ones, and the kit's mismatch was applied. Every run used the schematic's netlist (`build/vref.spice`), the benches' own walk and guards, and the project's spec runner in a copy of the tree that differs only in the overlay and, for pw2dn, in the guard windows. The planned pw2nd overlay was run the same way as a reference.

The figures come from `tclsh sizing/vref_overlays.tcl`, run on 2026-12-24, whose console output is kept in `sizing/vref_overlays.out`. The run made 54 runs of the tc bench and the five pw2dn window walks of the sizing script, at most 4 ngspice runs at a time, in about 8 minutes. Every case of the study was run.

Only 2 of the 54 runs printed a figure, pw2dn at ff and at sf. Every other run lost at least one operating point, either at the bench's gmin or at the second, smaller gmin, and the runner then gives no figure. We therefore have no tracking error and no mismatch spread for the compensation. The planned overlay loses points at every corner as well, so this study cannot separate the effect of an overlay change from the cold points of the walk.

#### pw2dn overlay

The pwell rows use `held_pw2dn` and the shared tub keeps the kit's ps2dn. The guard windows are those of `tclsh sizing/vref_size.tcl --windows --model pw2dn`, written into the copy of the tree by the same run. That walk of the sizing script had no guarded point below 5 °C at ff and sf, so the windows from -20 °C to 0 °C at those corners are carried on linearly from 5 °C. Both pw2dn figures rest on these carried windows.

| corner | pw2nd (planned), tc_ppm | pw2nd, points lost | pw2dn, tc_ppm | pw2dn, points lost |
|---|---|---|---|---|
| tt | no figure | smaller gmin at -5 °C | no figure | smaller gmin at 5 °C and -10 °C |
| ss | no figure | operating point at -20 °C, smaller gmin at -15 °C | no figure | operating point at 25 °C and -20 °C, smaller gmin at 0 °C |
| ff | no figure | operating point at -10, -15 and -20 °C, smaller gmin at -5 °C | 120.5 | none |
| sf | no figure | operating point at -15 and -20 °C, smaller gmin at -5 and -10 °C | 106.4 | none |
| fs | no figure | operating point at -15 and -20 °C | no figure | operating point at 15 °C, smaller gmin at 25, 5 and -5 °C |

The two pw2dn figures meet the 150 ppm/°C row. The same runs give 195.9 ppm/°C (ff) and 157.3 ppm/°C (sf) to 150 °C. With pw2dn, ss and fs lose points at 25 °C and 15 °C, well above the cold end where lost points are expected.

#### Tracking of the replica pwells

Each replica row (`xwell_r3` to `xwell_r6`) had its area and perimeter scaled by 0.9 and by 1.1 in a copy of the overlay. The real pwells and the committed guard windows were left unchanged.

| corner | replicas × 0.9 | replicas × 1.0 (planned) | replicas × 1.1 |
|---|---|---|---|
| tt | no figure, operating point lost at -20 °C, smaller gmin at -10 and -15 °C | no figure, smaller gmin lost at -5 °C | no figure, operating point lost at -20 °C |
| fs | no figure, operating point lost at -15 and -20 °C | no figure, operating point lost at -15 and -20 °C | no figure, operating point lost at -15 and -20 °C |

#### Mismatch

Twenty samples were drawn at tt and at fs with the planned overlay, sample N with seed N and the corner's mismatch section, as the spec runner draws them. A copy of the datasheet gave the tc row 20 samples.

| corner | samples | printed a figure | mean and sigma of tc_ppm | warmest lost point |
|---|---|---|---|---|
| tt | 20 | 0 | none | -5 °C in 1 sample, -10 °C in 14, -15 °C in 5 |
| fs | 20 | 0 | none | -5 °C in 1 sample, -10 °C in 8, -15 °C in 11 |

Every sample lost its operating point at -20 °C. The lost points of each sample are listed below.

| corner | samples | points lost |
|---|---|---|
| tt | 1, 4, 8, 11, 13, 19 | operating point at -10, -15 and -20 °C |
| tt | 2, 3, 5, 7, 12, 18, 20 | operating point at -15 and -20 °C, smaller gmin at -10 °C |
| tt | 6 | operating point at -5 and -20 °C, smaller gmin at -15 °C |
| tt | 9, 10, 17 | operating point at -15 and -20 °C |
| tt | 14 | operating point at -10 and -20 °C, smaller gmin at -15 °C |
| tt | 15, 16 | operating point at -20 °C, smaller gmin at -15 °C |
| fs | 1, 2, 5, 9, 13, 19, 20 | operating point at -10, -15 and -20 °C |
| fs | 3, 4, 6, 8, 10, 11, 14, 15, 16, 17, 18 | operating point at -15 and -20 °C |
| fs | 7 | operating point at -5, -15 and -20 °C |
| fs | 12 | operating point at -15 and -20 °C, smaller gmin at -10 °C |

#### Notes on the runs

- A point whose operating point is lost prints 1e3 for every value, and the walk then seeds the next colder point with those values. The lost points below the warmest one in a run may therefore follow from it rather than from the circuit. The sizing decks do not seed from a failed point.
- The spec runner takes a netlist given with `--netlist` for an extracted one, so none of these runs checked the D1 balance.
- The replica nets `r3` to `r6` carry femtoamperes when cold and are not among the nets that the walk seeds.

Every tracking run kept its points at 125 °C, so VREF there gives the tracking error without a TC figure. Read from the same runs' logs with the benches' own guards (not figures of the row):

| corner | VREF at 125 °C, replicas × 0.9 / × 1.0 / × 1.1 | box TC over the guarded points, × 0.9 / × 1.0 / × 1.1 (ppm/°C) |
|---|---|---|
| tt | 0.7246 / 0.7133 / 0.7015 V | 147 / 142 / 135 |
| fs | 0.7271 / 0.6861 / 0.6369 V | 817 / 361 / 276 |

A 10% tracking error of the replicas moves VREF at 125 °C by about 11.5 mV at tt and 45 mV at fs, where the well current is about three times the bias. The TC columns leave out each run's own failed points, so they cover 33 to 35 temperatures and are only a guide. The mismatch samples lost more cold points than the nominal run, so their guarded-point TCs (tt mean 72 ppm/°C) are not comparable with it and are not given as a spread.

## Box sizing (attempt 6)

Equation 2 sets the ratio of M3 to the stack for zero slope at one temperature, but the TC row judges the box from -20 °C to 125 °C, and VREF is concave with a steep cold side. `tclsh sizing/vref_box.tcl` (the box sizing run of 2026-12-25, console output `sizing/vref_box.out`) searches the ratio on the walk instead. Its candidates are M3 of 30, 33 or 36 fingers in 4 rows (120, 132 or 144 units) against stack devices of 24 to 39 parallel units, 18 sizings in all. Each stack device keeps one series unit, because series units lower the stack's width over length and add PTAT slope, and the search showed the rows wanting less.

For each candidate the script draws the layout in a copy of the tree under `build/sizing/box/` and measures its well overlay, so that the pwells and their replicas follow the sizing. It writes the guard windows for pw2nd and for pw2dn on that overlay with `sizing/vref_size.tcl --windows`, then runs the spec runner on the candidate's schematic: the tc row with each diode model, and the idd and start-up rows with pw2nd. M3's headroom comes from the sizing script's walk at 1.5 V, 27 °C and 125 °C. A candidate is refused when the idd row (1 nA at every corner), the start-up row (300 ms at ss and 1.5 V) or the headroom rule (100 mV at 1.5 V, 160 mV at 125 °C) is broken or has no figure. Of the others, the rule takes the one that meets 150 ppm/°C at the most corners with both models, then the least worst TC over those corners. ss and fs add nothing to any count while they print nothing within the limit, so they cannot pull the ratio away from tt, ff and sf. The committed ratio is kept unless a candidate meets the row at more corners.

| M3 units, stack units | tt pw2nd / pw2dn | ss | ff | sf | fs | idd sf (nA) | start-up (ms) | M3 Vds 1.5 V / 125 °C (mV) | slope at 27 °C (µV/K) |
|---|---|---|---|---|---|---|---|---|---|
| 132, 30 | 142.2 / - | - / - | 93.3 / 120.5 | 74.2 / 106.7 | - / - | 0.765 | 76.8 | 137.1 / 161.9 | 64.4 |
| 132, 24 | - / - | - / - | - / 159.4 | - / 116.7 | - / - | 0.757 | 75.6 | 132.9 / 156.2 | - |
| 132, 27 | 182.4 / - | - / - | - / 120.7 | - / 79.0 | - / - | 0.761 | 76.3 | 135.1 / 159.2 | 114.8 |
| 132, 33 | 119.9 / - | 186.7 / - | - / 163.3 | 118.4 / 150.6 | - / - | 0.768 | 77.1 | 138.9 / 164.4 | 19.2 |
| 132, 36 | 111.9 / - | 166.5 / - | 140.7 / 204.9 | - / 195.3 | - / - | 0.771 | 77.1 | 140.6 / 166.6 | -21.6 |
| 132, 39 | 155.5 / - | - / - | - / 248.0 | 208.3 / 240.5 | - / - | 0.774 | 77.1 | 142.1 / 168.6 | -58.6 |
| 120, 24 | - / - | - / - | - / 127.7 | - / 84.5 | - / - | 0.696 | 79.2 | 137.3 / 162.2 | - |
| 120, 27 | - / - | 239.9 / - | - / 134.8 | - / 113.5 | - / - | 0.699 | 79.8 | 139.5 / 165.2 | - |
| 120, 30 | 122.2 / - | 188.9 / - | 105.8 / 181.2 | 125.0 / 161.9 | - / - | 0.702 | 80.2 | 141.5 / 167.9 | 17.0 |
| 120, 33 | 128.6 / - | - / - | - / 228.8 | 175.2 / 212.2 | - / 635.7 | 0.705 | 80.3 | 143.3 / 170.3 | -27.6 |
| 120, 36 | 174.6 / - | 151.1 / - | 201.2 / 275.2 | - / 261.6 | - / - | 0.708 | 80.2 | 145.0 / 172.5 | -67.8 |
| 120, 39 | 222.5 / 371.0 | - / - | - / 321.7 | 273.4 / 310.2 | - / 714.6 | 0.710 | 80.0 | 146.4 / 174.5 | -104.8 |
| 144, 24 | - / 242.8 | 439.5 / - | - / 194.6 | - / 153.9 | - / - | 0.818 | 72.4 | 128.8 / 150.8 | - |
| 144, 27 | - / 198.5 | 362.7 / - | - / 148.9 | - / 107.1 | - / - | 0.822 | 73.1 | 131.1 / 153.8 | - |
| 144, 30 | 169.1 / 165.1 | - / - | 115.1 / 115.3 | 74.6 / 74.7 | - / - | 0.826 | 73.7 | 133.1 / 156.5 | 107.0 |
| 144, 33 | 138.2 / 145.1 | 231.1 / - | - / 114.5 | 75.0 / 103.5 | - / - | 0.830 | 74.0 | 134.9 / 159.0 | 61.6 |
| 144, 36 | 117.5 / 181.3 | 182.2 / - | - / 152.3 | - / 142.8 | - / - | 0.833 | 74.3 | 136.6 / 161.2 | 20.0 |
| 144, 39 | 109.3 / 221.0 | 165.3 / - | - / 191.1 | 155.6 / 184.0 | - / - | 0.836 | 74.3 | 138.1 / 163.2 | -17.2 |

(tc in ppm/°C, pw2nd / pw2dn; "-" is a run that lost a point and printed no figure. The Vds columns are the least over the five corners.)

What the search found:

- The two diode models pull the ratio in opposite directions. With pw2dn the wells draw less and the hot end of VREF falls (0.6998 V at tt and 125 °C against 0.7133 V with pw2nd, section Figures), so pw2dn wants more PTAT slope and fewer stack units, and pw2nd wants more. At 132 units pw2nd at tt falls from 182.4 ppm/°C (27 stack units) to 111.9 ppm/°C (36), while pw2dn at ff rises from 120.7 to 204.9 ppm/°C.
- The committed sizing, 132 units against 30, meets the row with both models at ff (93.3 / 120.5) and sf (74.2 / 106.7), worst 120.5 ppm/°C. No candidate meets it at more corners, so it is kept, and the layout, the schematic and the overlay are unchanged.
- tt meets the row with both models only at 144 units against 33 (138.2 / 145.1 ppm/°C). That candidate leaves M3 159.0 mV at sf, 1.5 V and 125 °C, under the 160 mV floor, and its ff run with pw2nd lost a point. Widening the natives would restore the floor, and with a figure at ff it would meet tt, ff and sf. That was not tried.
- ss and fs print no figure within the limit with pw2dn at any candidate, as the devices alone predict (220 and 328 ppm/°C).
- Lost points decide many cells of the table: 98 of the 180 tc runs printed no figure, at ss and fs mostly but also at ff and sf, and which sizes lose a point does not follow the ratio. The count of corners is therefore as much the walk's as the circuit's.
- Check of the walk against a hand estimate: widening the stack from 30 to 33 units at 132 units of M3 lowers the slope at tt and 27 °C by 3·m·(k/q)·ln(33/30) = 40.79 µV/K with the unit's m of 1.655. The walk gives 45.20 µV/K, 1.11 times. The script fails past 0.35 of the estimate, so a factor of two or a swapped sense would stop it.

### Extracted netlist

The signoff run after the search (2026-12-25), on the kept sizing, prints no tc figure at any corner and loses the same points as before (Hybrid BJT-CMOS picowatt reference, section Numerics of the walk). `tclsh sizing/vref_overlays.tcl --cases reference,pw2dn --netlist build/extracted/vref.spice` (console `sizing/vref_overlays_extracted.out`, 2026-12-25) ran the tc row on the extracted netlist with the drawn overlay under each model:

| corner | pw2nd, points lost | pw2dn, points lost |
|---|---|---|
| tt | operating point at 5, -10, -15 and -20 °C, smaller gmin at 0 °C | none, but the balance fails at -15 °C (3.729 pA against 3.612 pA) and the smaller gmin moves VREF by 0.138 mV at -20 °C |
| ss | operating point at -5 to -20 °C, smaller gmin at 5 °C | operating point at 30, 5, -10, -15 and -20 °C |
| ff | operating point at -10, -15 and -20 °C | none, but the balance fails at -15 °C and -20 °C (1.3% and 1.1%) |
| sf | operating point at -5, -15 and -20 °C | operating point at -5 and -20 °C |
| fs | operating point at 5 °C to -20 °C | operating point at 25, -15 and -20 °C, smaller gmin at -10 °C |

Neither model prints a figure at any corner. With pw2dn every point at tt and ff converged, and only the guards at -15 °C and -20 °C, at 4 pA to 11 pA of supply current, stopped the figure. The pw2dn windows at ff and sf are carried on from 5 °C, because the sizing's walk lost its cold points there.

## Copy accuracy of the sinks

The sink pairs were first sized for 2% (VREF pair) and 3% (stack pairs) of copy error at 3σ. Those figures came from fs at 125 °C, where the wells carry about ten times the bias. The TC row is out of reach at ss and fs whatever the sinks do, so we now take the copy accuracy from tt, ff and sf, the corners where the row is met, and show ss and fs beside them. The figures below are from the sink sizing run of 2026-12-25 (`tclsh sizing/vref_sinks.tcl`, console output `sizing/vref_sinks.out`).

### Sensitivity

Each pair's sensitivity is the change of VREF at 125 °C and 3.3 V for a copy error of +1% on that pair alone. It is measured on the sizing's walk of the compensated schematic with the drawn overlay (`cells/vref/wells.spice`, pw2nd), with the pair's output device given 1.01 times its multiplier. The walk prints VREF to 1 µV, so the smallest figures (n3 at sf) are good to about 10%.

| corner | TC row | VREF at 27 °C (V) | VREF pair (mV/%) | `n1` pair | `n2` pair | `n3` pair |
|---|---|---|---|---|---|---|
| tt | met | 0.7156 | -0.808 | -0.203 | -0.123 | -0.044 |
| ff | met | 0.7395 | -0.408 | -0.104 | -0.063 | -0.022 |
| sf | met | 0.7617 | -0.198 | -0.053 | -0.032 | -0.011 |
| ss | out of reach | 0.6910 | -1.581 | -0.392 | -0.238 | -0.083 |
| fs | out of reach | 0.6654 | -3.118 | -0.767 | -0.463 | -0.159 |

A sink that copies more pulls its node down, and VREF falls with it. The pair on VREF counts four times as much as the `n1` pair, and the effect falls along the stack. Three checks hold the figures:

- a copy error of -1% gives the mirrored change within 3% at every corner and pair (the script fails past 25%).
- at tt, a test current of 1% of each sink's drain current taken out of its node moves VREF by the same amount within 1% (-0.809 mV against -0.808 mV on VREF).
- the sum of the four sensitivities, 1.18 mV/% at tt and 4.51 mV/% at fs, agrees with the tracking runs of section Robustness of the compensation, where a 10% error of every replica moved VREF by about 11.5 mV at tt and 45 mV at fs.

### Accuracy

The 3σ copy error of the four pairs, taken as independent and added by RSS, may move VREF at 125 °C by a third of the box: 150 ppm/°C × 145 K × VREF at 27 °C / 3, the same share as the 5 mV leakage budget. Because the gate area of a pair goes as 1/a², the least total area for an allowed error B gives each pair a 3σ accuracy a_k = B / sqrt(s_k · Σ s_j), where s are the sensitivities in mV/%. The three stack pairs share one accuracy, so each is taken at the worst stack sensitivity (`n1`). Each pair's accuracy is the least over tt, ff and sf.

| corner | allowed error (mV) | VREF pair allowed (%) | stack pairs allowed (%) | 3σ error with 4.85% and 9.67% (mV) |
|---|---|---|---|---|
| tt | 5.188 | 4.85 | 9.67 | 4.561 |
| ff | 5.362 | 9.89 | 19.59 | 2.311 |
| sf | 5.522 | 20.77 | 40.15 | 1.137 |
| ss | 5.010 | | | 8.893 (178% of the share, row out of reach) |
| fs | 4.824 | | | 17.494 (363% of the share, row out of reach) |

tt sets both: 4.85% for the VREF pair and 9.67% for the stack pairs, about 2.4 and 3.2 times the earlier bounds.

### Sizing

The sizing script's own sink sizing ran with these two bounds and its other rules unchanged: zero-Vgs current under 1% of the bias at 27 °C and every sink's gate 40 mV under its node at 125 °C, at every corner, and the least footprint of the sizes that pass. The chosen pair is drawn again over seeds 1 to 100 at tt and 125 °C.

| pair | size | 3σ copy error, 100 seeds | allowed | footprint |
|---|---|---|---|---|
| VREF (MS3A, MS3B) | 4 units each of W 10 µm, L 4 µm | 4.83% | 4.85% | 1204 µm² |
| stack (MS4 to MS6) | 2 units each of W 20 µm, L 3 µm | 5.55% | 9.67% | 1227 µm² each |

At two units the stack pairs are the smallest the common-centroid pattern allows, and the leak and gate rules set their size. With W 10 µm, L 2 µm passes 1.004% of the bias at ss and L 3 µm and longer leave the gate under 40 mV at fs (31.1 mV at L 3 µm). With W 20 µm, L 3 µm keeps 78.3 mV. The sinks' estimated footprint falls from 14380 µm² to 4885 µm², and the block's estimate from 27797 µm² to 16402 µm², still 1.4 times the area row. These estimates take every pair in two rows. With the stack pairs in one row, as the layout draws them, `vrefsize::area_estimate` gives 14922 µm², against 16315 µm² drawn.

Note that the VREF pair sits 0.4% under its bound. Its size is the reference pair of the sigma measurement, so the check repeats that measurement, and a sigma from 100 seeds is itself known to about 7%.

### Systematic copy error

The accuracy above covers mismatch only. The sinks also copy more than their replicas because the output sits at its node's voltage and the input at about 0.2 V. The smaller sinks roughly halve that error, and the sizing walk from -20 °C to 125 °C with the drawn overlay gives:

| corner | sinks | box TC (ppm/°C) | copy error at 125 °C, pairs 3 / 4 / 5 / 6 |
|---|---|---|---|
| tt | before | 140.9 | +2.3% / +5.3% / +5.0% / +4.5% |
| tt | chosen | 138.2 (-15 °C lost) | +1.9% / +3.5% / +3.1% / +2.5% |
| ff | before | 93.2 | +2.8% / +7.7% / +7.4% / +7.0% |
| ff | chosen | 92.3 | +2.2% / +4.5% / +4.1% / +3.6% |
| sf | before | 74.2 | +3.8% / +12.8% / +12.5% / +12.1% |
| sf | chosen | 67.2 | +2.7% / +6.4% / +6.1% / +5.6% |

With the chosen sinks the sizing walk at tt loses its point at -15 °C, because the settled transient still drifts by 0.27 mV there, over the 0.2 mV that the guard allows. The 138.2 ppm/°C at tt is therefore taken over the guarded points and is only a guide, and the script counts tt as unmet and exits with 2. Both walks at tt reach every point below 5 °C only through the settled transient.

The tc bench on the schematic with these sinks (`signoff sim signoff/vref.toml tc --schematic`, 2026-12-25) prints 93.2 ppm/°C at ff, 67.2 ppm/°C at sf and 262.1 ppm/°C at ss, and no figure at tt, where it loses the operating point at -20 °C, or at fs, where it loses -15 °C and -20 °C. Its other points at tt give 11.6 mV of spread from -15 °C to 125 °C, and the sizing walk's settled -20 °C point adds 2.8 mV more, about 138 ppm/°C in all. We therefore expect the row to hold at tt, but until the walk keeps -20 °C there it is met on the schematic at ff and sf only.

## Floorplan for the area row

The fixed parts of the block are the shared tub with M3, the stack and their replicas (67.3 µm by 69.0 µm, 4647 µm²), the natives (64.0 µm by 54.3 µm, 3475 µm²) and the pnp array (22.6 µm by 23.6 µm, 533 µm²), 8655 µm² in all. The replicas must stay equal to their real pwells (finding 22 of the design review), and the natives are sized for M3's headroom, so none of these can shrink without a new sizing. With the sinks of the section above drawn by the mirror primitive (the VREF pair in two rows, 39.5 µm by 30.5 µm, and each stack pair in one row, 30.9 µm by 26.4 µm, by the sizing's footprint rules), the cells alone take about 12300 µm², over the 12000 µm² row before any ring, gap or wiring. The area row is therefore out of reach with these sizes, and the attempts below look for the least area that keeps every figure.

Each attempt was drawn with the sinks of the section above, passed DRC and LVS, and was measured by `signoff run signoff/vref.toml --only drc,lvs,pex,spec` in a copy of the tree (2026-12-25). Attempt 3 is the committed layout, and its figures are those of the whole signoff run of the same day.

| attempt | floorplan | area (µm²) | idd at sf (nA) | start-up (ms) | spread | line (%/V) | tc (ppm/°C) |
|---|---|---|---|---|---|---|---|
| before | sinks of 2% and 3% in a right-hand column, channel of metal3 tracks above the cells, 3 µm gaps | 33643 | 0.851 | 90.13 | 0.00266 | ff 0.00625, sf 0.00475, fs 0.0191 | none |
| 1 | the same floorplan with the new sinks | 25841 | 0.851 | 59.08 | 0.00285 | sf 0.00483 | ff 100.3 |
| 2 | tub over natives on the left, D1 and the four sinks beside them, stack pairs in one row, channel of metal3 tracks, 3 µm gaps | 19967 | 0.851 | 58.50 | 0.00276 | sf 0.00475 | ff 100.7 |
| 3 | as 2, with the tracks on metal5 over the cells, 1 µm gaps between the cells' rings, and the block ring 1 µm off the cells | 16315 | 0.851 | 58.58 | 0.00225 | sf 0.00490 | ff 99.36 |

(spread as σ/mean of 40 samples at tt; line and tc at the corners that printed a figure; idd printed a figure at all five corners in every attempt.)

- Attempt 1 shows what the sinks alone give: 23% less area, with the right-hand column now half empty.
- Attempt 2 puts the sinks beside the tub and the natives, so the block is about as tall as those two cells. The stack pairs lie in one row each, because in two rows their column would be 220 µm tall. Two-row stack pairs in this floorplan measured 29051 µm².
- Attempt 3 removes the channel. The route primitive now takes `tracks metal5`, which runs the twelve tracks on metal5 at 3.2 µm pitch over the upper half of the cells, whose wiring stops at metal3, with a via4 landing on each metal4 column. The cells' own rings are all ptap on VSS, so they stand 1 µm apart. The ring check and both ring faults were run again on this spacing and still pass and fail as before.
- The right-hand column (D1, the VREF pair and the three stack pairs) is 137 µm tall against the left's 126 µm, so about 11 µm by 117 µm of the block above the tub holds only tracks. No arrangement of these five cells that we tried was shorter: the VREF pair in one row is 60 µm wide, and D1 beside any pair widens the column.

Two other ways to save area were weighed and not drawn:

- Folded natives. The natives' footprint by the sizing's footprint rules of the mirror primitive (`vrefsize::mirror_footprint`) for units of W 10 µm, 20 µm and 40 µm at the same W of 400 µm is 3908 µm², 3455 µm² and 3611 µm². Shorter units add dummies' and gaps' width, longer ones add joiners and taller buses, so the drawn W 20 µm is the least.
- Sinks sharing one ring. The VREF pair and the stack pairs have different units, and the mirror primitive draws one unit size with one shared gate (`mirror` mode) or two groups (`pair` mode), so only the three stack pairs could share a ring, and only with a new mode that gives each pair its own gate. In two rows they would carry seven buses a row, about 2100 µm² by hand against 2448 µm² for three one-row rings by the same rules, and the right-hand column would still be set by D1 and the VREF pair. The saving, about 350 µm², does not reach the row.

Every attempt keeps idd at all five corners, the start-up row and the mismatch part of the spread row. All three print tc at ff on the extracted netlist (about 100 ppm/°C), which no layout with the old sinks did, and all three lose line at ff and fs. At ff the line walk has no operating point at its first point, 27 °C and 3.3 V, while the idd bench solves the same point at ff in the same run (0.305 nA). At fs the walk settles in one of two states about 0.5 mV apart and changes state between 2.3 V and 2.8 V, where the smaller-gmin guard catches it (0.556 mV at 2.4 V in attempt 3). The figure of 0.0191 %/V before came from the same kind of step, 0.36 mV between 2.9 V and 3.0 V, which happened to pass the guard. The old sinks on the new floorplan, in a spec runner run of the same day, printed line at ff (0.00644 %/V) and sf and lost fs in the same way, so the loss at ff follows the sinks. We take both losses to be the simulator's (Hybrid BJT-CMOS picowatt reference, section Numerics of the walk), but that is not proven, and they stand in `signoff/pending`.

## Drawn well overlay

The well script measures the layout's wells (Hybrid BJT-CMOS picowatt reference, section Well overlay). Beside the planned overlay:

| well | drawn | planned |
|---|---|---|
| M3's pwell and its replica | 889.911 µm², 119.340 µm | 889.9 µm², 119.3 µm |
| each stack pwell and its replica | 234.900 µm², 71.400 µm | 234.9 µm², 71.4 µm |
| shared tub on `nc1` | 4246.440 µm², 260.680 µm | 4246 µm², 260.7 µm |

The sizing's rules for the pwell and tub boxes are the layout's own, so the only differences are the planned overlay's four printed digits. The windows run with the drawn overlay (`tclsh sizing/vref_size.tcl --windows --overlay cells/vref/wells.spice`, console `sizing/vref_windows.out`) and the same run with the planned overlay (written to a copy outside the tree) gave these figures of the chosen structure at fs, 125 °C and 3.3 V:

| figure at fs and 125 °C | planned overlay | drawn overlay |
|---|---|---|
| VREF | 0.6861 V | 0.6861 V |
| V(n3) | 0.3056 V | 0.3056 V |
| drops of M4, M5 and M6 | 0.1277 V, 0.1268 V, 0.1261 V | 0.1277 V, 0.1268 V, 0.1261 V |
| supply current | 57.4427 nA | 57.4438 nA |

The supply current rose by 1.1 pA, and no voltage moved in its fourth decimal. The other corners moved as little. The one change the drawn overlay made to the windows came from the cold side of the walk. At ss the sizing's walk lost its points at -20 °C and -5 °C, so the windows from -20 °C to -5 °C are carried on from 0 °C, and V(n3) at -20 °C moved from 0.4314 V to 0.4365 V.

### Budget on the extracted netlist

`tclsh sizing/vref_budget.tcl` (console `sizing/vref_budget.out`, 2026-12-25, with the sinks of the copy accuracy and the redrawn layout) walks from 27 °C up to 125 °C only, at 3.3 V, so ss and fs now have a figure. On the schematic the effect is VREF with device junctions and the drawn overlay less VREF with the devices alone, as in the section Figures. On the extracted netlist (C only, `build/extracted/vref.spice`) the reference is the same netlist with every ad, as, pd and ps removed and no overlay.

| corner | schematic, pw2nd / pw2dn (mV) | extracted, pw2nd / pw2dn (mV) | M3's Vds, extracted with pw2nd (mV) | with the first sinks, extracted (mV) |
|---|---|---|---|---|
| tt | +4.96 / +5.33 | +5.93 / +6.31 | 172.5 | +5.54 / -7.94 |
| ss | +10.93 / +12.23 | +12.23 / +13.57 | 175.4 | +11.70 / -16.16 |
| ff | +2.11 / +2.06 | +2.95 / +2.90 | 168.0 | +2.65 / -4.01 |
| sf | +0.74 / +0.47 | +1.52 / +1.28 | 159.1 | +1.27 / -1.98 |
| fs | +23.95 / +27.33 | +26.28 / +29.90 | 177.7 | +25.54 / -36.45 |

With the smaller sinks the two diode models now give nearly the same effect, as a compensation by the same junction should. With the first sinks pw2dn lowered VREF by 4 mV to 36 mV. Their drain junctions on VREF and on `n1` to `n3` were 6 and 3.5 times larger, and at 125 °C they leak into the substrate from the nodes whatever the wells carry, which pw2nd's larger replica currents partly hid. This reading was not checked by a run that removes only those junctions.

Every case's point at 125 °C passed the benches' guards. Six walks failed their 27 °C point (extracted with pw2nd at ss, extracted with pw2dn at ss, ff and fs, schematic with pw2dn at ss and fs), and their 125 °C points started from the sizing's seed values instead. With the first sinks the schematic's figures at tt, ff and sf equalled the sizing run's (section Figures) to the printed digits, which was the second calculation of this table; the sizing run was not repeated with the present sinks.

On the extracted netlist the budget of 5 mV is unmet at tt, ss and fs with either model and met at ff and sf. At fs the drawn overlay lifts VREF by 26.3 mV with pw2nd and 29.9 mV with pw2dn. The well current at fs and 125 °C is about ten times the bias (57.4 nA against 5.1 nA with the devices alone), so a copy error of a few percent between the sinks and the real pwells uses up the budget there, as the section Robustness of the compensation showed for a 10% replica error (45 mV at fs).

The extracted devices alone lie 0.8 mV to 4.9 mV under the schematic's at tt, ss, ff and fs, and 0.5 mV over at sf. Two causes were found in trial decks that the script does not run. The extracted netlist keeps the unbiased sinks, which the schematic's devices-alone deck leaves out (2.0 mV to 2.8 mV at tt, ss and fs), and it holds each finger as a device of W 4 µm, where the kit's corner terms depend on each instance's width (-0.9 mV at ss and -2.1 mV at fs with the schematic split into single fingers). Against a reference without the sinks the extracted effects at fs are +22.7 mV and -39.3 mV, so the verdicts stand.

## Sizing without the compensation

`sizing/vref_size.tcl` sized the structure of attempts 1 to 4 in five steps, each searched over all five corners. The figures of this section are from that sizing run, whose console output `sizing/vref_size.out` held before attempt 5.

1. M3 is sized so that the worst corner draws 85% to 100% of 0.8 nA at 27 °C and 3.3 V with the pw2nd overlay. sf is always the worst. The sizing run ends at 124 units and 0.730 nA at sf (0.113 nA at tt, 0.020 nA at fs).
2. The unit's zero-Vgs current and slope factor come from a unit deck, and D1's Vbe from a deck at the bias M3 gives at tt. The run measured m = 1.655 at tt and 27 °C (1.653 to 1.658 over the corners), Vbe = 437.0 mV at 27 °C, and a slope of -0.760 mV/K from -20 °C to 125 °C, against -1.24 mV/°C in the hybrid reference paper (another process). Equation 2 of that paper (section Proposed Circuit) then gives a size ratio of 5.91 for N = 3.
3. The stack is stepped from the equation's size, with the devices alone (no well, vanishing junctions), and the size with the fewest corners over 150 ppm/°C is kept. The equation's size is too small: at 140 units of M3 it gave a worst TC of 519 ppm/°C and 19 fingers, and the search kept 29 fingers (324 ppm/°C).
4. The natives are widened until M3 keeps 100 mV of Vds at every corner, at 1.5 V, at 27 °C and at 125 °C, with the pw2nd overlay. W 560 µm gave 105.0 mV at fs. Wider natives raise M3's Vds and its current, so the bias is sized again (140 to 124 units) and the natives checked again (108.2 mV at fs).
5. The stack is stepped again with both overlay models. It kept 26 fingers.

The guards of every point are those of the plan: V(n3) between 0.05 V and 0.80 V, each stack drop between 0 V and 0.4 V, supply and ground currents within 1%, and a second operating point at gmin 1e-22 moving VREF by under 0.5 mV and the supply current by under 1%. The VREF step is wider than the benches' 0.1 mV, because in a trial at -20 °C a second solve at the same gmin already moved VREF by 0.34 mV. Every device carries ad, as, pd and ps by the kit's rule for shared strips (neighbouring fingers share each source and drain strip), and the "devices alone" decks give each junction 1e-6 µm² instead, because BSIM4 gives a junction of zero size a saturation current of 1e-14 A.

## Figures without the compensation

The sizing run of attempts 1 to 4 (its console output was `sizing/vref_size.out` before attempt 5 replaced it), 3.3 V. The effect is VREF at 125 °C less the value with the devices alone. "Junctions" is the same deck with device junctions and no overlay.

| model | corner | VREF -20 °C | VREF 27 °C | VREF 125 °C | box TC (ppm/°C) | idd 27 °C (nA) | idd 125 °C (nA) | least M3 Vds (mV) | effect (mV) |
|---|---|---|---|---|---|---|---|---|---|
| devices alone | tt | 0.7112 | 0.7282 | 0.7261 | 178 | 0.110 | 20.47 | 145.8 | |
| devices alone | ss | 0.6804 | 0.7036 | 0.7027 | 254 | 0.044 | 10.23 | 151.8 | |
| devices alone | ff | 0.7397 | 0.7521 | 0.7493 | 124 | 0.270 | 40.98 | 140.3 | |
| devices alone | sf | 0.7658 | 0.7742 | 0.7704 | 80 | 0.723 | 85.83 | 132.1 | |
| devices alone | fs | 0.6477 | 0.6785 | 0.6803 | 362 | 0.017 | 4.87 | 161.0 | |
| junctions | tt | 0.7112 | 0.7282 | 0.7344 | 220 | 0.110 | 21.64 | 145.7 | +8.29 |
| junctions | ss | 0.6803 | 0.7037 | 0.7192 | 381 | 0.045 | 11.40 | 151.7 | +16.53 |
| junctions | ff | 0.7398 | 0.7521 | 0.7535 | 126 | 0.271 | 42.14 | 140.3 | +4.12 |
| junctions | sf | 0.7658 | 0.7742 | 0.7724 | 80 | 0.723 | 86.99 | 132.1 | +1.98 |
| junctions | fs | 0.6475 | 0.6786 | 0.7138 | 673 | 0.017 | 6.05 | 161.2 | +33.49 |
| pw2nd | tt | 0.7115 | 0.7314 | 0.8194 | 1017 | 0.113 | 53.12 | 145.6 | +93.31 |
| pw2nd | ss | 0.6819 | 0.7117 | 0.8642 | 1766 | 0.048 | 42.93 | 134.0 | +161.48 |
| pw2nd | ff | 0.7399 | 0.7534 | 0.7998 | 549 | 0.274 | 73.51 | 140.2 | +50.45 |
| pw2nd | sf | 0.7659 | 0.7747 | 0.7958 | 266 | 0.726 | 118.29 | 132.1 | +25.36 |
| pw2nd | fs | 0.6503 | 0.6994 | 0.9419 | 2875 | 0.020 | 37.43 | 109.1 | +261.61 |
| pw2dn | tt | 0.7111 | 0.7282 | 0.7392 | 266 | 0.110 | 40.21 | 145.7 | +13.16 |
| pw2dn | ss | 0.6807 | 0.7037 | 0.7298 | 481 | 0.045 | 30.03 | 151.7 | +27.12 |
| pw2dn | ff | 0.7397 | 0.7521 | 0.7556 | 146 | 0.271 | 60.66 | 140.3 | +6.30 |
| pw2dn | sf | 0.7658 | 0.7742 | 0.7734 | 80 | 0.723 | 105.48 | 132.1 | +2.98 |
| pw2dn | fs | 0.6476 | 0.6787 | 0.7358 | 896 | 0.017 | 24.73 | 153.4 | +55.58 |

The budget figure is the fs row: 261.6 mV with pw2nd and 55.6 mV with pw2dn, against under 5 mV. Even with no well at all, the device junctions move VREF by 33.5 mV at fs. The devices alone miss the TC row at ss and fs, and at fs the reference falls by 31 mV from 27 °C to -20 °C, where the bias is about 0.25 pA. We have not isolated the cause of that fall.

## Structures

Study run (`sizing/vref_study.tcl`, sections in `sizing/vref_study.txt`, console output in `sizing/vref_study.out`). Each structure is sized by the same five steps without step 5, at 3.3 V, with both overlay models and at all five corners. "Failed" means that a walk's guards failed at that corner, and its figures are then not reported.

| structure | devices alone, worst TC | pw2nd, worst TC | pw2dn, worst TC | effect at fs and 125 °C, pw2nd / pw2dn (mV) | headroom at 1.5 V |
|---|---|---|---|---|---|
| M3 and stack tubs on VDD | 334 (fs) | 3057 (fs) | 958 (fs) | +283.5 / +65.5 | met, 103.0 mV |
| M3's tub on VREF | 369 (fs) | failed at fs | failed at fs | failed / failed | unmet, the stack collapses at fs and 125 °C |
| M3 on the substrate | sizing failed | | | | unmet |
| M3's tub on an ideal buffer, 3 mV above VREF (bound only) | 321 (fs) | 1690 (fs) | 730 (fs) | +140.8 / +44.5 | met, 100.5 mV |
| M3's tub on `nc2`, stack tub on VDD | 362 (fs) | failed at fs (-20 °C) | 899 (fs) | failed / +55.7 | met, 109.4 mV |
| M3's tub on `nc2`, stack tub on `nc1` (chosen) | 362 (fs) | 2875 (fs) | 896 (fs) | +261.6 / +55.6 | met, 108.2 mV |
| M3's tub on `nc2`, each stack device in its own tub on its drain | 324 (fs) | 2718 (fs) | failed at fs (125 °C) | -233.3 / failed | met, 100.4 mV |

Notes on the rows:

- M3's tub on VREF removes M3's pwell current, but the tub's substrate current (1.6 pA/µm² and 47 pA/µm at 125 °C) is drawn out of VREF. At fs and 125 °C it exceeds the bias, M4's drop turns negative and the guards fail at every native size up to nf 80.
- M3 on the substrate passes 15 times less at sf and 27 °C with its body on VSS (0.034 nA against 0.50 nA for 96 units), and at 2000 units, a third of the block's area limit in gate alone, it reaches 0.187 nA of the 0.8 nA ceiling. No native size up to nf 80 kept the stack from collapsing at ss and fs and 125 °C, because the stack pwells on VDD inject more than that bias. The second bias step then failed its guards at fs and 27 °C (both operating points failed), so the structure has no further figures. All of this is in the study run's console output.
- The ideal buffer leaves the stack tub on VDD, whose pwells inject into n1, n2 and n3. Its 140.8 mV with pw2nd is therefore far over budget even with an ideal element that no block may keep.
- The two `nc2` rows differ only in the stack tub's net, and their figures agree within 0.1 mV where both ran. The stack tub on `nc1` is kept because the supply then reaches the stack only through the cascode.
- With each stack device in its own tub on its drain, every tub draws its substrate current out of VREF, n1 or n2, which more than cancels the pwell current: -233.3 mV at fs with pw2nd, and n3 falls to 6 mV at fs and 125 °C with pw2dn.

The compensating junction of another kind, the last option, is used only if the design holds with either overlay model. It holds with neither, so it was not run.

## Why the budget is out of reach

Current that joins the stack at or above VREF passes every stack device and D1, and a share r of the bias moves VREF by about (3m+1)·VT·ln(1+r), which is 0.21 V·ln(1+r) at 125 °C with m = 1.73. The 5 mV budget therefore allows r = 2.4%, or 0.12 nA of junction current at fs and 125 °C, where the bias is 4.87 nA (sizing run, devices alone). The bias there is fixed by the ceiling at sf and 27 °C, because fs at 125 °C passes only 6.7 times what sf passes at 27 °C.

M3's pwell must hold M3's channel, so at L 0.5 µm it is at least (0.5 + 0.29)/0.5 = 1.6 times the gate area, about 400 µm² for 124 units, plus the ring and margins (842 µm² as drawn). At 7.0 pA/µm² (pw2nd, 125 °C) that is 2.8 nA to 5.9 nA before any edge term, 58% to 121% of the bias. pw2dn leaks about 14 times less, which still gives 4% to 9% of the bias from M3's pwell alone. The device junctions, which every structure keeps, moved VREF by 33.5 mV at fs by themselves. Wider units or fewer rows only approach the 1.6 ratio, and a longer unit raises the ratio of pwell to current, as the L 1 µm attempt below shows. No placement of the tubs in the plan's list changes where M3's pwell current goes by enough, because M3's pwell must sit on VREF or in parallel with M3.

The replica compensation of attempt 5 does not shrink M3's pwell, it copies its current back out. That takes the pw2nd effect at 125 °C under 5 mV at tt, ff and sf, and what limits each corner now is this:

| corner | best figure | what limits it |
|---|---|---|
| tt | 141 ppm/°C (sizing run), no bench figure | the bench's walk fails its smaller-gmin point at -5 °C |
| ss | 220 ppm/°C with the devices alone, no pw2nd figure | the stack's own slope (devices alone over the limit) and the cold points |
| ff | 93 ppm/°C (sizing run), no bench figure | the cold points from -5 °C to -20 °C |
| sf | 74 ppm/°C (sizing run), no bench figure | the cold points from -5 °C to -20 °C |
| fs | 328 ppm/°C with the devices alone, 361 ppm/°C over the bench's guarded points | the stack's own slope, the bias of 0.25 pA at -20 °C and the cold points |

At ss and fs the devices alone are over the limit whatever the wells do, as finding 19 of the design review expected from the best tilt (at least 164 ppm/°C at ss and 207 ppm/°C at fs). The trace of the cold-side slope (section Cold-side slope) names the term that departs. With pw2dn the sinks now over-copy, and at ss the effect is -17.1 mV.

## Attempts

Each attempt from 1 to 4 is a section of the study run, on the chosen structure, attempt 5 is the sizing run of the compensated structure, and attempt 6 is the box search (section Box sizing (attempt 6)), whose TC figures come from the benches' walk instead of the sizing's.

| attempt | devices alone, worst TC | pw2nd, worst TC | pw2dn, worst TC | effect at fs and 125 °C, pw2nd / pw2dn (mV) |
|---|---|---|---|---|
| 1. Equation 2, then the stack stepped with the devices alone (the chosen structure's row) | 362 | 2875 | 896 | +261.6 / +55.6 |
| 2. M3 sized for half the ceiling (60 units, stack 13 fingers) | 392 | 3272 | 952 | +294.9 / +60.0 |
| 3. The stack stepped with both overlay models (sizing with leakage) | 362 | 2875 | 896 | +261.6 / +55.6 |
| 4. L 1 µm units (384 units, stack 106 fingers), the stack stepped with both models | 174 | 3515 | 944 | +352.5 / +86.1 |
| 5. Replica compensation, M3 and the stack in one tub on `nc1` (132 units, stack 30 fingers) | 328 | 141 at tt, ss and fs failed | 230 at ss, sf timed out, fs failed | fs failed / fs failed (tt +3.96 / -9.50) |
| 6. Box search of the ratio on the walk with the drawn overlay, 120 to 144 units against 24 to 39 stack units (132 and 30 kept) | not run | 142.2 at tt, ss and fs no figure | 120.5 at ff, tt, ss and fs no figure | not run (section Budget on the extracted netlist) |

Attempt 2 fell short because the rings and margins of the pwells do not shrink with M3, so a smaller bias raises the leakage share. Attempt 3 kept the same 26 fingers as attempt 1. Of the sizes from 20 to 78 fingers whose walks passed their guards, none brought the worst pw2nd TC under 2853 ppm/°C (sizing run). The L 1 µm units narrow the corner spread, as the plan expects (sf draws 10.1 times fs at 27 °C, against 36 times with L 0.5 µm), and the devices alone come to 174 ppm/°C. Their larger pwells raise the effect to 352.5 mV, and no native size up to nf 80 keeps M3's Vds over 60.9 mV at fs. We keep L 0.5 µm against the plan's L of 1 µm or more, because that L loses both the leakage and the headroom bounds. M3's gate area is 248 µm², above the 200 µm² that the plan asks for mismatch.

## Cold points and the simulator

- A cold point starts from its warmer neighbour. It runs a 50 s transient and is then solved as an operating point seeded from the transient's mean of its last 20 s. If that point fails its guards, the transient stands in when its mean moved by under 0.2 mV from the 20 s before and its stack guards hold with supply and ground within 3%. At fs and -20 °C such a transient wanders by up to 0.75 mV peak to peak at an abstol of 1e-15 A (sizing run). A tighter abstol stops the transient with the held overlay.
- ngspice falls back to a transient operating point when gmin and source stepping fail. In a trial of an earlier sizing (M3 of 140 units, stack devices of 24 fingers, natives W 200 µm, devices alone), at fs and -20 °C that fallback returned VREF = 0.764 V with 1.04 µA from VDD while each stack device carried 0.15 pA, and the supply balance and the smaller-gmin guard both passed. The decks therefore switch the fallback off (`optran 1 1 1 0 0 0`), and a failed analysis prints 1e3 for every figure, which no guard accepts. The benches need the same.
- A point whose analysis failed does not seed the next one.
- The benches' walk seeds all ten nets from the last point that solved and has no settling transient. Its lost points and their cause, the resolution of picoampere currents on the extracted netlist, are in the reference datasheet, section Numerics of the walk.

## Checks of the figures

- `tests/test_leakage_hand.tcl` runs tubs on VDD at tt and 125 °C with device junctions alone and with the pw2nd overlay, and holds the simulated effect to the hand calculation above, summed over the well currents where each enters the stack: 96.7 mV against 94.0 mV.
- `tests/test_wells_planned.tcl` runs the schematic's netlist and the sizing deck's own subcircuit with the planned overlay at tt: both give 0.7314 V at 27 °C and 0.8194 V at 125 °C. It also holds the planned overlay to the schematic's nets and to `sizing/vref.params`.
- `tests/test_sizing.tcl` holds the equation's ratio, the slope factor, the box TC, the junction areas and the well boxes to hand calculations, and the searches to the corner they must pick.
- `tests/test_overlay.tcl` holds the held diode to a direct instance with its anode at ground and to js·area + jsw·perimeter from the model card.
- The slope factor and D1's slope are compared with nothing but their formulas. D1's Vbe at one bias is held by the primitives' sign-off row `pnp_vbe` (488 mV to 508 mV on the sample array), which does not check the slope.
