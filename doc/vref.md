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

The steep rise of VREF at high temperature comes mostly from the well overlay's current into VREF and the stack. With the devices alone the sizing run gives 80 to 362 ppm/°C. The leakage study records three attempts and the analysis that show the TC row out of reach in this topology, so it stays in `signoff/pending` with the figure above.

## Benches

The three decks `benches/tc.spice`, `line.spice` and `idd.spice` differ only in the points they ask for. They share `benches/vref_walk.spice`, which holds the block fed from {vdd} with its ammeters, the held diodes and the well overlay, the solver settings and the walk of operating points. tc walks from 27 °C up to 150 °C and from 27 °C down to -20 °C in 5 °C steps. line walks from 3.3 V up to 5.0 V and down to 1.5 V in 0.1 V steps at the corner's temperature. idd solves one point at the corner's temperature and supply. Each point is seeded from the last good one, and a point below 27 °C first settles for 50 s in a transient from that seed, which only seeds its operating point.

Every printed point is guarded by `benches/vref_figures.tcl`, which runs after the deck as its post script, because only a post script is told the corner. A bench prints no figure when any point fails one of these:

- V(n3) and the drops of M4, M5 and M6 lie within 30 mV of the sizing's values for that corner and temperature (written into `sizing/vref.params` by `tclsh sizing/vref_size.tcl --windows`, console in `sizing/vref_windows.out`).
- The VDD and VSS ammeters agree within 1%.
- A second operating point at gmin 1e-22, seeded from the first, moves VREF by under 0.1 mV and the supply current by under 1%.
- ngspice reported no error. The transient fallback after failed gmin and source stepping is switched off (`optran 1 1 1 0 0 0`), so such a point fails.
- The points cover the bench's grid, each once, at the corner's supply or temperature.

The decks state reltol 1e-4, vntol 1e-9 and abstol 1e-16 A, beside gmin 1e-18 from `signoff/vref.toml`. At fs and -20 °C the bias is 0.24 pA. Newton from a settled seed did not converge there with reltol 1e-5 or abstol 1e-18, and with reltol 1e-4 and abstol 1e-16 every point of the five corners converged and passed its guards. The supply current at fs and -20 °C is resolved only in steps of 1.8 fA (0.74% of it), about the double-precision step of the currents at the supply node, so the balance there (0.49%) and the gmin step of the current (0.74%) sit close to their 1% limits. The first crossing runs met that floor: tc at fs at 1.5 V and 5.0 V and line at -20 °C at ss and fs printed no figure, each for a gmin step of VREF over 0.1 mV or an imbalance over 1% below -10 °C. The schematic with no overlay at all scatters as much there, and so does ngspice's KLU solver, so the floor is the models' at sub-picoampere currents, not the overlay's.

Seeded at the jump state of the design review (VREF 2.79 V, 0.70 V on each stack device), the idd deck at fs converges to the real point at -20 °C, -10 °C and 0 °C. The test case for that state therefore plants it in the walk's printed point, where the windows alone refuse it.

`tests/test_benches.tcl` holds these guards: each window, the balance and both gmin limits just past and just inside, a point held at 0 V and the planted jump state, a missing and a garbled netlist, and gaps in the walk. It also compares each figure at tt with a second calculation: tc_ppm with a box TC sorted from the swept values and with the sizing run (1016.7 against 1017 ppm/°C), line_pct_v with a `.dc` sweep of the supply (0.00402 against 0.00399 %/V), and idd_na with the sum of D1's, the natives' body and the tubs' currents into VSS (0.112856 against 0.11286 nA at 27 °C, 53.117 nA at 125 °C).

## Datasheet and spec runner

The rows and limits of the locked table also stand in the CACE datasheet `cace/vref.yaml`, whose testbenches include the same decks and whose post script runs `benches/vref_figures.tcl` on each run's log. The spec runner `tools/specrun.tcl` reads that datasheet and runs the decks on plain ngspice. Its run of 2026-12-24 on the schematic printed every figure of the table above at the five corners, and CACE's idd row of the same day (`tests/test_cace.tcl`) agreed with it within 0.2% at every corner (0.726 nA at sf).

On the schematic the runner also checks the current through D1. D1's emitter current must equal the current that M3 drives into VREF plus the wells' currents into VREF, n1, n2 and n3, within 1%. M3's current counts its drain junction, which leaks 1.0 nA into VREF at 125 °C at every corner and would otherwise leave 1% to 5% unbalanced. In that run the largest imbalance of the 20 runs was 0.295%, for tc at fs, whose last point is at -20 °C.

## Not measured yet

The layout and its extracted netlist, the spread, start-up and PSRR benches, the crossings, and tc with the pw2dn overlay. The guard windows exist only for the pw2nd overlay. Each stands as a row in `signoff/pending`.
