# Reference leakage study

The reference is sized with M3's tub on its own drain `nc2` and the three stack devices in one tub on `nc1`, the source of M1. This structure ran at every corner with both overlay models without a failed guard, and it draws the stack tub's substrate current through the cascode instead of from the stack. It meets the bias ceiling and the headroom floor. It does not meet the leakage budget or the TC row, and no structure of the study comes close to either. Both stay in `signoff/pending` with the figures below.

| device | size | notes |
|---|---|---|
| unit | W 4 µm, L 0.5 µm, nfet_g5v0d10v5 | every M3 to M6 finger |
| M3 | 31 fingers in each of 4 rows (124 units) | body and pwell on VREF, tub on `nc2` |
| M4 to M6 | 26 fingers each | body and pwell on the source, one tub on `nc1` |
| M1, M2 | W 560 µm, L 1 µm, nf 56, nfet_05v0_nvt | on the substrate |
| D1 | pnp_05v5_W3p40L3p40 | |

The sizes are in `sizing/vref.params`, and the schematic is generated from them. The planned well overlay `cells/vref/wells_planned.spice` gives M3's pwell 842 µm² and 116 µm of edge, each stack pwell 207 µm² and 65 µm, and the tubs 1064 µm² (M3) and 973 µm² (stack) to the substrate.

## Sizing

`sizing/vref_size.tcl` sizes the structure in five steps, each searched over all five corners. Its console output of the run that made these sizes is `sizing/vref_size.out` (the sizing run below).

1. M3 is sized so that the worst corner draws 85% to 100% of 0.8 nA at 27 °C and 3.3 V with the pw2nd overlay. sf is always the worst. The sizing run ends at 124 units and 0.730 nA at sf (0.113 nA at tt, 0.020 nA at fs).
2. The unit's zero-Vgs current and slope factor come from a unit deck, and D1's Vbe from a deck at the bias M3 gives at tt. The run measured m = 1.655 at tt and 27 °C (1.653 to 1.658 over the corners), Vbe = 437.0 mV at 27 °C, and a slope of -0.760 mV/K from -20 °C to 125 °C, against -1.24 mV/°C in the hybrid reference paper (another process). Equation 2 of that paper (section Proposed Circuit) then gives a size ratio of 5.91 for N = 3.
3. The stack is stepped from the equation's size, with the devices alone (no well, vanishing junctions), and the size with the fewest corners over 150 ppm/°C is kept. The equation's size is too small: at 140 units of M3 it gave a worst TC of 519 ppm/°C and 19 fingers, and the search kept 29 fingers (324 ppm/°C).
4. The natives are widened until M3 keeps 100 mV of Vds at every corner, at 1.5 V, at 27 °C and at 125 °C, with the pw2nd overlay. W 560 µm gave 105.0 mV at fs. Wider natives raise M3's Vds and its current, so the bias is sized again (140 to 124 units) and the natives checked again (108.2 mV at fs).
5. The stack is stepped again with both overlay models. It kept 26 fingers.

The guards of every point are those of the plan: V(n3) between 0.05 V and 0.80 V, each stack drop between 0 V and 0.4 V, supply and ground currents within 1%, and a second operating point at gmin 1e-22 moving VREF by under 0.5 mV and the supply current by under 1%. The VREF step is wider than the benches' 0.1 mV, because in a trial at -20 °C a second solve at the same gmin already moved VREF by 0.34 mV. Every device carries ad, as, pd and ps by the kit's rule for shared strips (neighbouring fingers share each source and drain strip), and the "devices alone" decks give each junction 1e-6 µm² instead, because BSIM4 gives a junction of zero size a saturation current of 1e-14 A.

## Figures of the chosen structure

Sizing run, 3.3 V. The effect is VREF at 125 °C less the value with the devices alone. "Junctions" is the same deck with device junctions and no overlay.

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

## Attempts

Each attempt is a section of the study run, on the chosen structure.

| attempt | devices alone, worst TC | pw2nd, worst TC | pw2dn, worst TC | effect at fs and 125 °C, pw2nd / pw2dn (mV) |
|---|---|---|---|---|
| 1. Equation 2, then the stack stepped with the devices alone (the chosen structure's row) | 362 | 2875 | 896 | +261.6 / +55.6 |
| 2. M3 sized for half the ceiling (60 units, stack 13 fingers) | 392 | 3272 | 952 | +294.9 / +60.0 |
| 3. The stack stepped with both overlay models (sizing with leakage) | 362 | 2875 | 896 | +261.6 / +55.6 |
| 4. L 1 µm units (384 units, stack 106 fingers), the stack stepped with both models | 174 | 3515 | 944 | +352.5 / +86.1 |

Attempt 2 fell short because the rings and margins of the pwells do not shrink with M3, so a smaller bias raises the leakage share. Attempt 3 kept the same 26 fingers as attempt 1. Of the sizes from 20 to 78 fingers whose walks passed their guards, none brought the worst pw2nd TC under 2853 ppm/°C (sizing run). The L 1 µm units narrow the corner spread, as the plan expects (sf draws 10.1 times fs at 27 °C, against 36 times with L 0.5 µm), and the devices alone come to 174 ppm/°C. Their larger pwells raise the effect to 352.5 mV, and no native size up to nf 80 keeps M3's Vds over 60.9 mV at fs. We keep L 0.5 µm against the plan's L of 1 µm or more, because that L loses both the leakage and the headroom bounds. M3's gate area is 248 µm², above the 200 µm² that the plan asks for mismatch.

## Cold points and the simulator

- A cold point starts from its warmer neighbour. It runs a 50 s transient and is then solved as an operating point seeded from the transient's mean of its last 20 s. If that point fails its guards, the transient stands in when its mean moved by under 0.2 mV from the 20 s before and its stack guards hold with supply and ground within 3%. At fs and -20 °C such a transient wanders by up to 0.75 mV peak to peak at an abstol of 1e-15 A (sizing run). A tighter abstol stops the transient with the held overlay.
- ngspice falls back to a transient operating point when gmin and source stepping fail. In a trial of an earlier sizing (M3 of 140 units, stack devices of 24 fingers, natives W 200 µm, devices alone), at fs and -20 °C that fallback returned VREF = 0.764 V with 1.04 µA from VDD while each stack device carried 0.15 pA, and the supply balance and the smaller-gmin guard both passed. The decks therefore switch the fallback off (`optran 1 1 1 0 0 0`), and a failed analysis prints 1e3 for every figure, which no guard accepts. The benches need the same.
- A point whose analysis failed does not seed the next one.

## Checks of the figures

- `tests/test_leakage_hand.tcl` runs tubs on VDD at tt and 125 °C with device junctions alone and with the pw2nd overlay, and holds the simulated effect to the hand calculation above, summed over the well currents where each enters the stack: 96.7 mV against 94.0 mV.
- `tests/test_wells_planned.tcl` runs the schematic's netlist and the sizing deck's own subcircuit with the planned overlay at tt: both give 0.7314 V at 27 °C and 0.8194 V at 125 °C. It also holds the planned overlay to the schematic's nets and to `sizing/vref.params`.
- `tests/test_sizing.tcl` holds the equation's ratio, the slope factor, the box TC, the junction areas and the well boxes to hand calculations, and the searches to the corner they must pick.
- `tests/test_overlay.tcl` holds the held diode to a direct instance with its anode at ground and to js·area + jsw·perimeter from the model card.
- The slope factor and D1's slope are compared with nothing but their formulas. D1's Vbe is a row of the primitives' sign-off (`pnp_vbe`), which is not built yet.
