# Hybrid BJT-CMOS picowatt reference (vref)

The reference gives about 0.7 V to 0.77 V from a supply of 1.5 V to 5.0 V and draws 0.02 nA to 0.73 nA at 27 °C over the five corners. A zero-Vgs nfet_g5v0d10v5 (M3) sets the bias current, which flows through three diode-connected stack devices (M4 to M6) of the same unit and the pnp D1. Each stack device adds a PTAT drop against D1's CTAT Vbe. Two native cascodes (M1, M2) hold M3's drain above its source, so that the bias does not follow the supply.

All figures below are from the schematic with the planned well overlay (pw2nd). The layout is not drawn yet, so no figure after extraction exists.

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | 1.5 V to 5.0 V |
| VREF | output | the reference; no load beyond a gate |
| VSS | ground | substrate and the pnp collector |

## Devices

| device | kind | size | connection |
|---|---|---|---|
| M1 | nfet_05v0_nvt | W 560 µm, L 1 µm, nf 56 | drain VDD, gate `nc2`, source `nc1`, body VSS |
| M2 | nfet_05v0_nvt | W 560 µm, L 1 µm, nf 56 | drain `nc1`, gate VREF, source `nc2`, body VSS |
| M3 | nfet_g5v0d10v5 | 124 units of W 4 µm, L 0.5 µm (31 fingers, 4 rows) | drain `nc2`, gate, source and body VREF; pwell on VREF, tub on `nc2` |
| M4, M5, M6 | nfet_g5v0d10v5 | W 104 µm, L 0.5 µm, nf 26 each | diode-connected from VREF to `n3`, each body on its source; one tub on `nc1` |
| D1 | pnp_05v5 | W3p40L3p40 | emitter `n3`, base and collector VSS |

The sizes come from `sizing/vref.params`, and the leakage study explains the choice of tubs.

## Figures on the schematic

Made by `tclsh tools/vref_datasheet.tcl` (run of 2026-12-24), which runs the tc, line and idd benches on plain ngspice at 3.3 V. `signoff run signoff/vref.toml` ran the same decks on the schematic the same day and reported the same worst figures: tc 2880 ppm/°C at fs, tc150 3334 ppm/°C at fs, line 0.00489 %/V at ff, idd 0.726 nA at sf and idd at 125 °C 118.3 nA at sf.

| corner | VREF -20 °C (V) | VREF 27 °C (V) | VREF 125 °C (V) | VREF 150 °C (V) | tc_ppm | tc150_ppm | line_pct_v | idd_na 27 °C | idd_na 125 °C |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.7116 | 0.7314 | 0.8194 | 0.8929 | 1017 | 1458 | 0.0040 | 0.113 | 53.1 |
| ss | 0.6815 | 0.7116 | 0.8642 | 0.9610 | 1770 | 2310 | 0.0032 | 0.048 | 42.9 |
| ff | 0.7399 | 0.7534 | 0.7998 | 0.8477 | 548 | 842 | 0.0049 | 0.274 | 73.5 |
| sf | 0.7659 | 0.7747 | 0.7958 | 0.8228 | 266 | 432 | 0.0043 | 0.726 | 118.3 |
| fs | 0.6498 | 0.6994 | 0.9419 | 1.0461 | 2880 | 3334 | 0.0039 | 0.020 | 37.4 |

![VREF against temperature at the five corners, 3.3 V, schematic with the pw2nd overlay](vref_tc.svg)

Against the specification:

| row | limit | schematic | state |
|---|---|---|---|
| tc | 150 ppm/°C, -20 °C to 125 °C | 266 to 2880 ppm/°C | unmet at every corner |
| line | 1 %/V, 1.5 V to 5.0 V | 0.0049 %/V at most | met |
| idd | 1 nA at 27 °C | 0.726 nA at sf | met |
| tc150 (stretch) | 150 ppm/°C, -20 °C to 150 °C | 432 to 3334 ppm/°C | unmet |
| idd125 (stretch) | 20 nA at 125 °C | 37.4 to 118.3 nA | unmet |
| startup | 300 ms at ss, 1.5 V | 11.684 ms | met |
| spread | sigma/mean 0.0166666 at tt | 0.00312 | met |
| psrr (stretch) | 40 dB at 100 Hz | 16.05 dB at fs to 54.65 dB at sf | unmet at tt, ss and fs |

The steep rise of VREF at high temperature comes mostly from the well overlay's current into VREF and the stack. With the devices alone the sizing run gives 80 to 362 ppm/°C. The leakage study records three attempts and the analysis that show the TC row out of reach in this topology, so it stays in `signoff/pending` with the figure above.

The start-up, spread and psrr figures come from `signoff run signoff/vref.toml` (2026-12-24), whose 40 samples at tt the spec runner drew again with the same result (section Spread), and the psrr figures at each corner from `signoff sim signoff/vref.toml psrr --schematic` the same day. The start-up study (Start-up of the reference) ran start-up at every corner from 1.5 V to 5.0 V and from -20 °C to 125 °C. After a 1 ms ramp VREF settles within 54 ms at 27 °C and within 1 ms at 125 °C, but at -20 °C no start at ss or fs settles within 300 ms (551.5 ms at ss and 1.5 V, and fs never within 601 ms), which stands in `signoff/pending` with three recorded mends.

| corner | psrr100_db |
|---|---|
| tt | 26.59 |
| ss | 16.53 |
| ff | 41.23 |
| sf | 54.65 |
| fs | 16.05 |

## Spread

The spec runner drew 40 mismatch samples at each corner (run of 2026-12-24). sigma/mean is 0.00289 to 0.00326 at the five corners, 0.00312 at tt, against 0.0166666. Taking each corner's shift as 3σ of process, process and mismatch together reach 5.99% of the mean at sf, over the row's 5%. The spread study (Spread of the reference over mismatch and process) holds the table.

## Supply rejection

The supply reaches VREF through the tub junctions. The stack's tubs sit on nc1 (M1's source) and M3's tub on nc2 (M2's source), and both nets follow the supply by about 6% at 100 Hz through the natives (0.0639 V and 0.0567 V for 1 V at tt). VREF's resistance to ground is the stack's, 1/(gm+gds) for M4, M5 and M6 and 1/(gm+gpi+go) for D1, 1536 MΩ at tt and 27 °C, and M3's tub junction is 1.05 pF at its 0.156 V reverse bias, so 2πfCR at 100 Hz is 1.01 and VREF sees nc2's ripple through a divider near its corner. `tests/test_psrr_hand.tcl` builds the estimate from the kit's pw2nd junction card with the overlay's areas and perimeters, the stack's small-signal values and the tub nets' phasors. It gives 0.0484 (26.30 dB) against the bench's 0.0468 (26.59 dB) at tt, within the test's 15%, and halving or doubling either the capacitance or the resistance moves the estimate by 25% to 31%, outside it. Rejection is worst at ss and fs, where the bias is lowest (0.048 nA and 0.020 nA at 27 °C), so the stack's resistance is highest.

## Benches

Every deck of the reference includes `benches/vref_dut.spice`, which holds the block between its VDD and VSS ammeters, the held diodes and the well overlay, and the solver settings. The including deck drives the node `supply`. The decks `benches/tc.spice`, `line.spice`, `idd.spice`, `mc.spice` and `psrr.spice` differ only in the points they ask for and in what follows the walk. They share `benches/vref_walk.spice`, which feeds the DUT from {vdd} and holds the walk of operating points. The supply source stands ahead of the DUT's include there, because with the source after the DUT tc at ss and -20 °C failed its gmin guard by 0.114 mV. tc walks from 27 °C up to 150 °C and from 27 °C down to -20 °C in 5 °C steps. line walks from 3.3 V up to 5.0 V and down to 1.5 V in 0.1 V steps at the corner's temperature. idd solves one point at the corner's temperature and supply. Each point is seeded from the last good one, and a point below 27 °C first settles for 50 s in a transient from that seed, which only seeds its operating point.

Every printed point is guarded by `benches/vref_figures.tcl`, which runs after the deck as its post script, because only a post script is told the corner. A bench prints no figure when any point fails one of these:

- V(n3) and the drops of M4, M5 and M6 lie within 30 mV of the sizing's values for that corner and temperature (written into `sizing/vref.params` by `tclsh sizing/vref_size.tcl --windows`, console in `sizing/vref_windows.out`).
- The VDD and VSS ammeters agree within 1%.
- A second operating point at gmin 1e-22, seeded from the first, moves VREF by under 0.1 mV and the supply current by under 1%.
- ngspice reported no error. The transient fallback after failed gmin and source stepping is switched off (`optran 1 1 1 0 0 0`), so such a point fails.
- The points cover the bench's grid, each once, at the corner's supply or temperature.

The decks state reltol 1e-4, vntol 1e-9 and abstol 1e-16 A, beside gmin 1e-18 from `signoff/vref.toml`. At fs and -20 °C the bias is 0.24 pA. Newton from a settled seed did not converge there with reltol 1e-5 or abstol 1e-18, and with reltol 1e-4 and abstol 1e-16 every point of the five corners converged and passed its guards. The supply current at fs and -20 °C is resolved only in steps of 1.8 fA (0.74% of it), about the double-precision step of the currents at the supply node, so the balance there (0.49%) and the gmin step of the current (0.74%) sit close to their 1% limits. The first crossing runs met that floor: tc at fs at 1.5 V and 5.0 V and line at -20 °C at ss and fs printed no figure, each for a gmin step of VREF over 0.1 mV or an imbalance over 1% below -10 °C. The schematic with no overlay at all scatters as much there, and so does ngspice's KLU solver, so the floor is the models' at sub-picoampere currents, not the overlay's.

Seeded at the jump state of the design review (VREF 2.79 V, 0.70 V on each stack device), the idd deck at fs converges to the real point at -20 °C, -10 °C and 0 °C. The test case for that state therefore plants it in the walk's printed point, where the windows alone refuse it.

`benches/mc.spice` solves one point at 27 °C and prints `vref`, and sign-off draws its mismatch samples. `benches/psrr.spice` solves the walk's point, runs an ac sweep about it with 1 V on the supply and prints `psrr100_db`, the rejection at 100 Hz. `benches/startup.spice` ramps the supply from 0 V to {vdd} in 1 ms (the parameter `ramp`) with no initial condition on the DUT. Its final value is an unseeded operating point at the same supply, guarded as every point of the walk, and the transient runs 600 ms past the ramp at abstol 1e-15 A, because transients with the held overlay stopped at 1e-16. `settle_ms` is the time after which VREF stays within 1% of the final value, whether it arrives from below or from above. When VREF never settles the bench prints the stop time, and a transient that stops early prints no figure.

`tests/test_benches.tcl` holds these guards: each window, the balance and both gmin limits just past and just inside, a point held at 0 V and the planted jump state, a missing and a garbled netlist, and gaps in the walk. It also compares each figure at tt with a second calculation: tc_ppm with a box TC sorted from the swept values and with the sizing run (1016.7 against 1017 ppm/°C), line_pct_v with a `.dc` sweep of the supply (0.00402 against 0.00399 %/V), and idd_na with the sum of D1's, the natives' body and the tubs' currents into VSS (0.112856 against 0.11286 nA at 27 °C, 53.117 nA at 125 °C). For start-up it holds a still-rising VREF (601 ms printed), a late overshoot (450.95 ms), a stopped transient, the 1% band just past and just inside on both sides, excursions in either order and garbled records, and it compares settle_ms at ss and 1.5 V with ngspice's own last crossings of the band (11.684 against 11.6840 ms). psrr100_db is held to the ac line it comes from, and `tests/test_psrr_hand.tcl` compares it with a hand estimate (section Supply rejection).

## Datasheet and spec runner

The rows and limits of the locked table also stand in the CACE datasheet `cace/vref.yaml`, whose testbenches include the same decks and whose post script runs `benches/vref_figures.tcl` on each run's log. The spec runner `tools/specrun.tcl` reads that datasheet and runs the decks on plain ngspice. Its run of 2026-12-24 on the schematic printed every figure of the table above at the five corners, and CACE's idd row of the same day (`tests/test_cace.tcl`) agreed with it within 0.2% at every corner (0.726 nA at sf).

On the schematic the runner also checks the current through D1. D1's emitter current must equal the current that M3 drives into VREF plus the wells' currents into VREF, n1, n2 and n3, within 1%. M3's current counts its drain junction, which leaks 1.0 nA into VREF at 125 °C at every corner and would otherwise leave 1% to 5% unbalanced. In that run the largest imbalance of the 20 runs was 0.295%, for tc at fs, whose last point is at -20 °C.

## Not measured yet

The layout and its extracted netlist, the crossings, and tc with the pw2dn overlay. CACE does not judge the spread row, because it has no sigma/mean calculation. The guard windows exist only for the pw2nd overlay. Each stands as a row in `signoff/pending`.
