# Start-up of the reference

The reference has no start-up aid. While the supply ramps, the native cascodes M1 and M2 carry the cascode nets `nc1` and `nc2` up with it. Every section but the last (Start-up with the replica compensation) ran the design of attempts 1 to 4 of the leakage study, whose well overlay places the stack's tub on `nc1` and M3's tub on `nc2`. The pwell junctions of those tubs couple the ramp into VREF (M3's pwell) and into `n1` to `n3` (the stack's pwells), so VREF leaves 0 V during the ramp, usually overshoots, and then settles with the bias current alone. At 27 °C and above the bias is tens of picoamperes or more, and after a 1 ms ramp VREF settles in 0.2 ms to 54 ms. At -20 °C the bias at ss and fs is under a picoampere, and a start after a 1 ms ramp to 1.5 V does not settle within 300 ms at tt, ss or fs, nor at ff with a gate load on VREF. fs has an operating point there (0.6500 V at 1.5 V in the table of the section Start-up over corners, supply and temperature), and VREF comes down to it only slowly. This study ran ss and fs at -20 °C. The cases at tt and ff come from runs on the extracted netlist that the project does not keep, so no settling figure is given for them.

Every figure below is from the schematic (`build/vref.spice`) with the planned pw2nd overlay of held diodes, run on 2026-12-24. The study was not run on the extracted layout. Only the locked start-up row at ss and 1.5 V was run there (90.09 ms, `doc/vref.md`).

## Zero state

A deck that places the overlay's pwell diodes as direct sky130_fd_pr__diode_pw2nd_05v5 instances (anode on the pwell net) has a false operating point at VREF = 0 V. M3 drives its full zero-Vgs current into VREF, and that current enters the anode of M3's pwell diode and ends at the diode's internal node, behind the kit's anode resistance (`rs_int` = 981e-12, about 1 nΩ). The junction behind that resistance passes only its reverse current, so Kirchhoff's current law is broken at that node by the whole bias. The held overlay has no such state. Its unseeded operating point is the real one, and an operating point seeded at the false state converges to the real one as well.

The decks are `sizing/startup/zero_direct.spice` (direct instances), `zero_nors.spice` (the same with a copy of the kit card at rs = 0), `zero_held.spice` (the held overlay) and `zero_seeded.spice` (held, with `.nodeset` at the false point of the direct deck at ss). Each places a 0 V ammeter on the anode of every pwell diode, so the ammeter reads the current through the anode resistance, while `[id]` of the kit diode reads its junction. They were run by `tclsh sizing/startup/study.tcl all` (console in `sizing/startup/study.out`).

| corner | overlay | VREF | M3's current | M3's pwell, anode resistance | M3's pwell, junction | supply / ground | guards |
|---|---|---|---|---|---|---|---|
| ss, 27 °C, 1.5 V | direct | 0.445 µV | 52.56 pA | 52.58 pA | -1.71 pA | 56.0 pA / 0.41 pA | refused |
| ss, 27 °C, 1.5 V | rs = 0 | 0.7111 V | 44.21 pA | -1.70 pA | -1.70 pA | 47.6 pA / 47.3 pA | gmin step 0.223 mV |
| ss, 27 °C, 1.5 V | held | 0.7116 V | 44.20 pA | -1.70 pA | -1.70 pA | 47.6 pA / 47.6 pA | passed |
| ss, 27 °C, 1.5 V | held, seeded | 0.7116 V | 44.20 pA | -1.70 pA | -1.70 pA | 47.6 pA / 47.6 pA | passed |
| tt, 27 °C, 3.3 V | direct | 1.09 µV | 131.77 pA | 131.79 pA | -1.71 pA | 135.3 pA / 0.49 pA | refused |
| tt, 27 °C, 3.3 V | rs = 0 | 0.7313 V | 109.42 pA | -1.69 pA | -1.69 pA | 112.9 pA / 112.8 pA | passed |
| tt, 27 °C, 3.3 V | held | 0.7314 V | 109.42 pA | -1.69 pA | -1.69 pA | 112.9 pA / 112.9 pA | passed |
| tt, 27 °C, 3.3 V | held, seeded | 0.7314 V | 109.42 pA | -1.69 pA | -1.69 pA | 112.9 pA / 112.9 pA | passed |
| fs, -20 °C, 1.5 V | direct | 2.3 nV | 0.2818 pA | 0.2818 pA | -0.0038 pA | 0.2895 pA / 0.0008 pA | refused |
| fs, -20 °C, 1.5 V | rs = 0 | no point | | | | | no convergence |
| fs, -20 °C, 1.5 V | held | 0.6499 V | 0.2337 pA | -0.0038 pA | -0.0038 pA | 0.2425 pA / 0.2405 pA | gmin step of idd 1.1% |
| fs, -20 °C, 1.5 V | held, seeded | 0.6499 V | 0.2337 pA | -0.0038 pA | -0.0038 pA | 0.2407 pA / 0.2406 pA | passed |

Positive currents flow from VREF into the diode's anode. With direct instances the ammeter and the junction differ by 54.3 pA at ss, 133.5 pA at tt and 0.286 pA at fs, each the size of M3's current, so the element that carries M3's current in the false state is the anode resistance of M3's pwell diode. The same decks then ramp the supply as the start-up bench does. With direct instances VREF stays under 50 µV for the whole 601 ms (0.44 µV at the end at ss). With the held overlay and with the rs = 0 copy it reaches 0.7116 V (ss), 0.7314 V (tt) and 0.706 V (fs, still falling from its overshoot, see Misses).

The windows on `n3` and the stack drops refuse every false point, and the supply and ground ammeters disagree by more than 99% there. The held point at fs and -20 °C failed only the gmin step of the supply current (1.1% against 1%), which is the models' resolution floor at 0.24 pA described in Hybrid BJT-CMOS picowatt reference, section Benches. The seeded run at the same corner passed.

## Start-up over corners, supply and temperature

`tclsh sizing/startup/grid.tcl` ran the start-up bench through sign-off for each row below, five at a time, with one command for each run:

    signoff sim signoff/vref.toml startup --schematic --corner C --at temp=T --at vdd=V --at ramp=R --out build/startup_study/grid/C_T_V_R -j 1

The run column is the `C_T_V_R` folder. The script keeps the summaries in `sizing/startup/grid.out`, with each run's command, VREF's peak, VREF at the last sample and the row's state as `signoff sim` printed it. settle_ms is counted from the start of the ramp, and 601 ms means that VREF was outside its 1% band at the last sample. A first pass of the grid printed the row as not measured for the 23 runs that settled in 7.5 ms or less, because `signoff` takes a figure so far under its limit for one printed without its unit prefix. The startup bench in `signoff/vref.toml` now lists settle_ms as printed, and the grid as recorded was run after that change.

At 27 °C with a 1 ms ramp:

| corner | vdd (V) | settle_ms | op VREF (V) | peak VREF (V) | run |
|---|---|---|---|---|---|
| tt | 1.5 | 5.3 | 0.7314 | 0.9978 | tt_27_1.5_1e-3 |
| tt | 3.3 | 7.5 | 0.7314 | 1.0346 | tt_27_3.3_1e-3 |
| tt | 5.0 | 9.8 | 0.7315 | 1.0808 | tt_27_5.0_1e-3 |
| ss | 1.5 | 11.7 | 0.7116 | 0.9994 | ss_27_1.5_1e-3 |
| ss | 3.3 | 16.6 | 0.7116 | 1.1281 | ss_27_3.3_1e-3 |
| ss | 5.0 | 22.4 | 0.7117 | 1.2066 | ss_27_5.0_1e-3 |
| ff | 1.5 | 2.5 | 0.7533 | 0.9710 | ff_27_1.5_1e-3 |
| ff | 3.3 | 3.3 | 0.7534 | 0.9969 | ff_27_3.3_1e-3 |
| ff | 5.0 | 4.1 | 0.7535 | 1.0090 | ff_27_5.0_1e-3 |
| sf | 1.5 | 1.4 | 0.7746 | 0.9177 | sf_27_1.5_1e-3 |
| sf | 3.3 | 1.5 | 0.7747 | 0.9693 | sf_27_3.3_1e-3 |
| sf | 5.0 | 1.6 | 0.7747 | 0.9840 | sf_27_5.0_1e-3 |
| fs | 1.5 | 28.5 | 0.6993 | 0.9670 | fs_27_1.5_1e-3 |
| fs | 3.3 | 37.9 | 0.6994 | 1.1835 | fs_27_3.3_1e-3 |
| fs | 5.0 | 53.6 | 0.6994 | 1.3452 | fs_27_5.0_1e-3 |

At -20 °C with a 1 ms ramp:

| corner | vdd (V) | settle_ms | op VREF (V) | peak VREF (V), at | VREF at 601 ms (V) | run |
|---|---|---|---|---|---|---|
| ss | 1.5 | 551.5 | 0.6815 | 0.8829, 37.3 ms | 0.6766 | ss_-20_1.5_1e-3 |
| ss | 3.3 | 586.2 | 0.6815 | 0.9578, 3.8 ms | 0.6757 | ss_-20_3.3_1e-3 |
| ss | 5.0 | 601 | 0.6815 | 1.2145, 1.3 ms | 0.5953 | ss_-20_5.0_1e-3 |
| fs | 1.5 | 601 | 0.6500 | 0.8869, 100.5 ms | 0.7062 | fs_-20_1.5_1e-3 |
| fs | 3.3 | no figure | 0.6499 | 0.9126, 44.1 ms | 0.6922 | fs_-20_3.3_1e-3 |
| fs | 5.0 | 601 | 0.6500 | 1.1521, 2.3 ms | 0.6607 | fs_-20_5.0_1e-3 |

The fs run at 3.3 V printed no figure because the smaller gmin moved VREF by 0.125 mV at the operating point. Its last sample was 6.5% above that point, so read without the guards it does not settle either.

At 125 °C with a 1 ms and a 1 s ramp:

| corner | vdd (V) | settle_ms, 1 ms ramp | settle_ms, 1 s ramp | op VREF (V) | peak VREF (V), 1 ms ramp | runs |
|---|---|---|---|---|---|---|
| tt | 1.5 | 0.6 | 642.7 | 0.8193 | 0.8257 | tt_125_1.5_1e-3, tt_125_1.5_1 |
| tt | 3.3 | 0.3 | 292.3 | 0.8194 | 0.8386 | tt_125_3.3_1e-3, tt_125_3.3_1 |
| tt | 5.0 | 0.2 | 193.0 | 0.8195 | 0.8509 | tt_125_5.0_1e-3, tt_125_5.0_1 |
| ss | 1.5 | 0.7 | 662.2 | 0.8640 | 0.8760 | ss_125_1.5_1e-3, ss_125_1.5_1 |
| ss | 3.3 | 0.4 | 301.2 | 0.8642 | 0.8948 | ss_125_3.3_1e-3, ss_125_3.3_1 |
| ss | 5.0 | 0.2 | 198.9 | 0.8642 | 0.9110 | ss_125_5.0_1e-3, ss_125_5.0_1 |
| ff | 1.5 | 0.6 | 638.1 | 0.7997 | 0.8020 | ff_125_1.5_1e-3, ff_125_1.5_1 |
| ff | 3.3 | 0.3 | 290.2 | 0.7998 | 0.8080 | ff_125_3.3_1e-3, ff_125_3.3_1 |
| ff | 5.0 | 0.2 | 191.6 | 0.7999 | 0.8147 | ff_125_5.0_1e-3, ff_125_5.0_1 |
| sf | 1.5 | 0.6 | 637.1 | 0.7957 | 0.7964 | sf_125_1.5_1e-3, sf_125_1.5_1 |
| sf | 3.3 | 0.3 | 289.8 | 0.7958 | 0.7984 | sf_125_3.3_1e-3, sf_125_3.3_1 |
| sf | 5.0 | 0.2 | 191.3 | 0.7959 | 0.8005 | sf_125_5.0_1e-3, sf_125_5.0_1 |
| fs | 1.5 | 0.8 | 705.5 | 0.9414 | 0.9556 | fs_125_1.5_1e-3, fs_125_1.5_1 |
| fs | 3.3 | 0.4 | 321.3 | 0.9419 | 0.9763 | fs_125_3.3_1e-3, fs_125_3.3_1 |
| fs | 5.0 | 0.3 | 212.3 | 0.9421 | 0.9923 | fs_125_5.0_1e-3, fs_125_5.0_1 |

Every 125 °C run reached its guarded operating point and ended on it. With the 1 s ramp VREF rises without overshoot and peaks at the operating point. The locked start-up row (ss, 27 °C, 1.5 V, 1 ms ramp) gives 11.7 ms against 300 ms.

## Misses

Thirteen runs settled later than 300 ms or not at all: the six cold runs and seven of the 1 s ramps at 125 °C. They have different causes.

### Slow ramps at 125 °C

The 1 s ramps that read over 300 ms (tt, ss, ff and sf at 1.5 V, ss and fs at 3.3 V, fs at 1.5 V) all settled before the ramp ended at 1000 ms. The bench counts from the start of the ramp, and VREF enters its band once the supply passes the reference's minimum supply. `sizing/startup/supply_floor.spice` sweeps the supply down from {vdd} at 125 °C and reads where VREF leaves 1% of its value at the full supply:

| corner | lowest supply, from 1.5 V | from 5.0 V | supply at settle_ms, 1 s ramp at 1.5 V |
|---|---|---|---|
| tt | 0.964 V | 0.965 V | 0.964 V |
| ss | 0.993 V | 0.995 V | 0.993 V |
| ff | 0.957 V | 0.958 V | 0.957 V |
| sf | 0.956 V | 0.957 V | 0.956 V |
| fs | 1.058 V | 1.062 V | 1.058 V |

The supply at settle_ms is {vdd} × settle_ms / 1000 ms from the grid. These runs reach their operating point and are not start-up failures. A 1 s ramp to 1.5 V spends 637 ms to 706 ms under the reference's minimum supply, so it can never read under 300 ms on this bench.

### Cold starts

`sizing/startup/cold_probe.spice` runs the start-up bench on a copy of the netlist with 0 V ammeters on M3's drain, M2's gate, M4's drain and gate and D1's emitter, and reads each held diode's own sense source. Its transients match the grid (VREF 0.887 V at 100 ms and 0.798 V at 300 ms at fs and 1.5 V in both, settle_ms 584.3 against 586.2 at ss and 3.3 V). At ss, -20 °C and 1.5 V:

| time | VREF (V) | n1 (V) | n3 (V) | nc1 (V) | nc2 (V) | M3 into VREF (pA) | M4 from VREF (pA) |
|---|---|---|---|---|---|---|---|
| 1 ms, ramp end | 0.6771 | 0.7420 | 0.5640 | 0.7706 | 0.7507 | 8.73 | 0.42 |
| 10 ms | 0.8120 | 0.8311 | 0.5018 | 0.9486 | 0.8953 | 0.82 | 0.83 |
| 37.3 ms, peak | 0.8829 | 0.7623 | 0.4775 | 1.0512 | 0.9821 | 0.82 | 1.95 |
| 100 ms | 0.8114 | 0.6955 | 0.4553 | 1.0540 | 0.9440 | 0.81 | 1.61 |
| 300 ms | 0.6880 | 0.6006 | 0.4287 | 0.9830 | 0.8420 | 0.76 | 0.82 |
| 601 ms | 0.6767 | 0.5940 | 0.4290 | 0.9605 | 0.8285 | 0.75 | 0.73 |
| operating point | 0.6815 | 0.5977 | 0.4299 | 0.9644 | 0.8328 | | |

Charge during the 1 ms ramp, into VREF through M3's pwell junction and into `n1` to `n3` through the stack's pwells, and the part of VREF's charge that M2's gate holds:

| corner, vdd | M3's pwell into VREF | stack pwells into n1 to n3 | M2's gate | VREF at ramp end | VREF at 300 ms | M4 against M3 at 300 ms |
|---|---|---|---|---|---|---|
| ss, 1.5 V | 90.0 fC | 84.6 fC | 115.7 fC | 0.677 V | 0.688 V | 0.82 / 0.76 pA |
| ss, 3.3 V | 127.7 fC | 173.5 fC | 158.4 fC | 0.935 V | 0.667 V | 0.76 / 0.75 pA |
| ss, 5.0 V | 166.4 fC | 300.0 fC | 199.7 fC | 1.204 V | 0.633 V | 0.56 / 0.77 pA |
| fs, 1.5 V | 84.0 fC | 54.0 fC | 107.2 fC | 0.606 V | 0.798 V | 0.56 / 0.25 pA |
| fs, 3.3 V | 122.0 fC | 137.7 fC | 150.7 fC | 0.859 V | 0.776 V | 0.50 / 0.25 pA |
| fs, 5.0 V | 160.9 fC | 243.4 fC | 194.0 fC | 1.129 V | 0.755 V | 0.44 / 0.27 pA |

`sizing/startup/node_ac.spice` injects an ac current into VREF at the operating point. VREF's capacitance at 100 kHz is 0.77 pF (ss, -20 °C) to 0.80 pF (fs, -20 °C), of which 44% is M3's pwell junction to `nc2`, 41% M2's gate, 9% M3 and 5% M4. The impedance falls 3 dB at 1.78 Hz at ss and 0.534 Hz at fs, time constants of 89 ms and 298 ms, against 1.7 ms at ss and 0.65 ms at tt at 27 °C (all at 1.5 V). The node's low-frequency resistance at tt and 27 °C, 1.466 GΩ, equals the stack resistance found by current injection in the supply-rejection hand test (1466 MΩ at 3.3 V). At ss and -20 °C the resistance, 191 GΩ, times the capacitance at 100 kHz gives 147 ms, 1.65 times the pole's 89 ms, so less capacitance acts at the pole than at 100 kHz. That difference was not analysed further.

From these runs the cold misses come about as follows:

- The ramp lifts `nc1` and `nc2` with the supply, and the two tubs hand the charge above to VREF and the stack nodes. At the end of the ramp `n1` lies above VREF at five of the six cold runs (12 mV under it at ss and 5.0 V), so the stack conducts little.
- At 1.5 V `nc1` and `nc2` keep rising for tens of milliseconds after the ramp while M1 and M2 charge them, and M3's pwell junction keeps handing VREF charge (31 fC from the ramp's end to the peak at ss and 1.5 V, beside 29 fC from M3's own current). VREF peaks 30% to 78% above its operating point.
- VREF returns only with the excess of the stack's current over M3's, which is under a picoampere after 100 ms. At fs the stack draws 0.56 pA against M3's 0.25 pA at 300 ms, and VREF is still 23% high.
- 44% of VREF's capacitance is M3's pwell junction to `nc2` and 41% is M2's gate, whose channel runs from `nc1` to `nc2`. Both nets drain only through M3 at the bias, and VREF follows them. At 3.3 V and 5.0 V `nc1` stays above its operating point for the whole run (1.129 V against 0.991 V at 300 ms at ss and 5.0 V), and as `nc2` falls VREF is pulled below its own point: 0.5953 V at 601 ms against 0.6815 V at ss and 5.0 V, where the stack draws 0.64 pA against M3's 0.77 pA.

At fs and -20 °C the time constant alone rules out 300 ms. By a single-pole estimate, a start that left VREF 3% from its operating point with every other node settled would need 298 ms × ln(3) = 327 ms, and the tubs lift VREF 36% to 77% above its point at fs.

## Mends

Each mend is a study deck that replaces the planned overlay and runs the start-up bench's own control section. `tclsh sizing/startup/study.tcl all` ran each of them and the unchanged bench (`benches/startup.spice`, reproducing the grid) at the conditions below. The runs are in `build/startup_study/study/DECK_C_T_V`.

- Mend 1, `mend_stack_tub.spice`: the stack's tub on VREF in place of `nc1`, so that no supply-following net couples into the stack.
- Mend 2, `mend_m3_tub.spice`: M3's tub on VREF in place of `nc2`, which removes the coupling into VREF through M3's pwell and 44% of VREF's capacitance.
- Mend 3, `mend_m3_tub_vdd.spice`: M3's tub on VDD in place of `nc2`, so that after the ramp M3's pwell couples VREF to a fixed net instead of the slowly draining `nc2`.

settle_ms at -20 °C with a 1 ms ramp:

| overlay | ss, 1.5 V | ss, 3.3 V | ss, 5.0 V | fs, 1.5 V | fs, 3.3 V | fs, 5.0 V |
|---|---|---|---|---|---|---|
| planned | 551.5 | 586.2 | 601 | 601 | no figure (gmin) | 601 |
| mend 1 | 601 | 601 | 601 | 601 | 601 | no figure (gmin) |
| mend 2 | 401.6 | 601 | 601 | no figure (gmin) | 601 | no figure (balance) |
| mend 3 | 511.0 | 601 | 601 | no figure (gmin) | no figure (gmin) | no figure (balance) |

The refused points failed the gmin step of VREF (0.120 mV to 0.214 mV) or the balance of supply and ground (1.4% to 1.6%), the same floor at 0.24 pA as in the grid. Read without the guards, their transients settle at 582 ms (mend 2 at fs and 1.5 V) or not at all (VREF at 601 ms 0.627 V to 0.767 V against 0.648 V to 0.650 V).

Costs, each at 1.5 V with a 1 ms ramp unless named, with VREF at 125 °C and 3.3 V from the same bench's operating point:

| overlay | tt 27 °C settle_ms | tt 27 °C idd | tt 27 °C VREF | ss 27 °C settle_ms | ss -20 °C idd | ss -20 °C VREF | fs -20 °C VREF | tt 125 °C VREF | fs 125 °C VREF |
|---|---|---|---|---|---|---|---|---|---|
| planned | 5.28 | 0.1128 nA | 0.7314 V | 11.68 | 0.7603 pA | 0.6815 V | 0.6500 V | 0.8194 V | 0.9419 V |
| mend 1 | 4.75 | 0.1114 nA | 0.7292 V | 12.30 | 0.7558 pA | 0.6809 V | 0.6484 V | 0.6464 V * | 0.3603 V * |
| mend 2 | 1.61 | 0.1112 nA | 0.7288 V | 4.69 | 0.7550 pA | 0.6808 V | 0.6478 V | 0.6803 V * | 0.3795 V * |
| mend 3 | 4.29 | 0.1129 nA | 0.7315 V | 10.44 | 0.7585 pA | 0.6815 V | 0.6499 V | 0.8257 V | 0.9589 V |

\* The windows on `n3` and the stack drops refuse the point.

None of the three mends brings a cold run under 300 ms, so none is proposed for the design.

- Mend 1 removes the overshoot at 1.5 V and 3.3 V, and VREF climbs from below at the bias instead (0.494 V at the ramp's end, 0.598 V at 100 ms and 0.674 V at 601 ms at ss and 1.5 V). At 125 °C the stack's tub draws its substrate current and the stack pwells' current from VREF, which pulls VREF down by 173 mV at tt and 582 mV at fs.
- Mend 2 gives the best cold figure, 401.6 ms at ss and 1.5 V, where VREF rises from 0.388 V at the ramp's end and peaks at 0.690 V after 324 ms. At 3.3 V and 5.0 V the stack's tub on `nc1` still drags the stack (`nc1` 1.069 V against 0.978 V at 300 ms at ss and 3.3 V), and VREF ends 6.6% and 9.1% low. M3's tub then draws its substrate current from VREF, and its pwell no longer adds current into VREF, so at 125 °C VREF falls by 139 mV at tt and 562 mV at fs.
- Mend 3 lifts VREF to 1.19 V to 2.19 V during the ramp and gains 41 ms at ss and 1.5 V (511.0 ms). `nc1` and M2's gate still drag VREF below its point at 3.3 V and 5.0 V (0.642 V and 0.639 V at 601 ms at ss). It costs 6.3 mV at tt and 17.0 mV at fs at 125 °C, and it puts M3's pwell on the supply, which the design review of the first plan (section PSRR) names as the path that limits supply rejection. Its PSRR was not run.

No start-up aid was simulated. In the cold tail VREF is within a few n·VT of its operating point, so a subthreshold device held under 1% of the bias at that point adds only a few percent of the bias there, and it cannot shorten a tail set by the bias and VREF's 0.8 pF. The remaining levers are the capacitance on VREF and `nc2` (M2's gate and M3's pwell) and the cold bias itself. Both are sizing changes and were not tried here.

## Start-up with the replica compensation

With the replica compensation M3 and the stack sit in one shared tub on `nc1`. Each real pwell (M3's on VREF, M4 to M6 on `n1` to `n3`) has a replica pwell of the same area and perimeter in that tub, and the replica's current is mirrored by its sink (XMS3A and XMS3B to XMS6A and XMS6B) out of the real pwell's node. VREF still leaves 0 V during the ramp and overshoots its operating point at 27 °C, as it did without the compensation.

We ran the start-up bench on the compensated schematic (`build/vref.spice` with the planned pw2nd overlay of held diodes and the shared tub) through sign-off on 2026-12-24, four runs at a time:

    tclsh sizing/startup/grid.tcl --set compensated --jobs 4 --out sizing/startup/grid_compensated.out

Each run is the grid's own `signoff sim` command with its folder in `build/startup_study/compensated/C_T_V_R`. The set holds the five corners at 27 °C with 1.5 V, 3.3 V and 5.0 V and at 125 °C with 1.5 V, and ss and fs at -20 °C with 1.5 V for information, all with a 1 ms ramp. `sizing/startup/grid_compensated.out` keeps each run's command, figure, operating point, peak, last sample and row state. A run reached its operating point when VREF at the last sample (601 ms) lies within 1% of the guarded operating point at the run's own supply and settle_ms is under 601 ms.

| corner | temp (°C) | vdd (V) | settle_ms | op VREF (V) | peak VREF (V), at | VREF at 601 ms (V) | settle_ms uncompensated |
|---|---|---|---|---|---|---|---|
| tt | 27 | 1.5 | 34.4 | 0.7156 | 0.9459, 1.0 ms | 0.7156 | 5.3 |
| tt | 27 | 3.3 | 24.7 | 0.7156 | 1.0047, 0.9 ms | 0.7156 | 7.5 |
| tt | 27 | 5.0 | 18.4 | 0.7157 | 1.0771, 0.7 ms | 0.7157 | 9.8 |
| ss | 27 | 1.5 | 76.8 | 0.6909 | 0.9351, 1.1 ms | 0.6909 | 11.7 |
| ss | 27 | 3.3 | 33.9 | 0.6910 | 1.0959, 1.0 ms | 0.6910 | 16.6 |
| ss | 27 | 5.0 | 46.2 | 0.6910 | 1.1878, 1.0 ms | 0.6910 | 22.4 |
| ff | 27 | 1.5 | 13.1 | 0.7395 | 0.9341, 0.8 ms | 0.7395 | 2.5 |
| ff | 27 | 3.3 | 11.9 | 0.7395 | 0.9520, 0.5 ms | 0.7395 | 3.3 |
| ff | 27 | 5.0 | 8.8 | 0.7396 | 0.9755, 0.4 ms | 0.7396 | 4.1 |
| sf | 27 | 1.5 | 4.8 | 0.7616 | 0.9087, 0.7 ms | 0.7616 | 1.4 |
| sf | 27 | 3.3 | 4.6 | 0.7617 | 0.9425, 0.4 ms | 0.7617 | 1.5 |
| sf | 27 | 5.0 | 4.5 | 0.7617 | 0.9489, 0.3 ms | 0.7617 | 1.6 |
| fs | 27 | 1.5 | 147.7 | 0.6654 | 0.9067, 1.4 ms | 0.6653 | 28.5 |
| fs | 27 | 3.3 | 76.5 | 0.6654 | 1.1483, 1.0 ms | 0.6654 | 37.9 |
| fs | 27 | 5.0 | 223.1 | 0.6655 | 1.3137, 1.0 ms | 0.6657 | 53.6 |
| tt | 125 | 1.5 | 0.6 | 0.7131 | 0.7133, 1.3 ms | 0.7131 | 0.6 |
| ss | 125 | 1.5 | 0.7 | 0.6955 | 0.6957, 1.0 ms | 0.6955 | 0.7 |
| ff | 125 | 1.5 | 0.6 | 0.7336 | 0.7337, 0.7 ms | 0.7336 | 0.6 |
| sf | 125 | 1.5 | 0.6 | 0.7534 | 0.7534, 1.0 ms | 0.7534 | 0.6 |
| fs | 125 | 1.5 | 0.8 | 0.6855 | 0.6856, 2.3 ms | 0.6855 | 0.8 |
| ss | -20 | 1.5 | miss, 601 | 0.6708 | 0.8493, 38.5 ms | 0.6220 | 551.5 |
| fs | -20 | 1.5 | miss, no figure | not converged | | | 601 |

Twenty of the 22 runs reached their operating point and ended on it, with the last sample within 0.03% of the point (fs, 27 °C, 5.0 V) or closer, and `signoff sim` printed their row as met. The locked start-up row (ss, 27 °C, 1.5 V) gives 76.8 ms against 300 ms. The slowest run that settled is fs at 27 °C and 5.0 V with 223.1 ms.

The last column is the grid of the uncompensated design from the section Start-up over corners, supply and temperature, which holds every run of this set. At 27 °C every run settles later than before (4.5 ms to 223.1 ms against 1.4 ms to 53.6 ms), and the operating point lies 13 mV (sf) to 34 mV (fs) lower. The peaks are 4 mV to 64 mV lower. From the samples of the same runs, VREF falls 5.0% (sf, 1.5 V) to 21.5% (fs, 5.0 V) under its operating point after the peak, against 1.7% to 16.7% before, and it enters its band from below in every run but one. At fs and 5.0 V it rises again to 0.6820 V at 123.8 ms and enters the band from above.

At 125 °C the operating point lies 42 mV (sf) to 256 mV (fs) under the uncompensated one (0.7131 V against 0.8193 V at tt). VREF no longer overshoots it, the peak being within 0.2 mV of the point against 0.7 mV to 14.2 mV before, and settle_ms is unchanged at 0.6 ms to 0.8 ms.

### Misses

- ss, -20 °C, 1.5 V: settle_ms 601, row missed. VREF peaked at 0.8493 V at 38.5 ms, came into its band at about 254 ms, crossed its operating point of 0.6708 V at about 271 ms and left the band below at about 289 ms. At 601 ms it was 0.6220 V, 7.3% under the point, and still falling by 45 µV over the last 20 ms. The uncompensated run read 551.5 ms and ended at 0.6766 V against 0.6815 V, inside its band, so this run is worse and ends away from its operating point.
- fs, -20 °C, 1.5 V: no figure, row not measured. The unseeded operating point did not converge (dynamic gmin, true gmin and source stepping failed, and ngspice reported that the operating point could not be simulated), so the bench printed no point and ran no transient, and sign-off ran no post script. This is the known non-convergence of cold points at sf and fs with the replica nets at femtoamperes, and it was not worked round. The uncompensated run read 601 ms and ended at 0.7062 V against 0.6500 V.

Both cold runs are information only. Neither run gives the compensated design a start-up under 300 ms at -20 °C, and the uncompensated design had none either.

### Not run

The set leaves out the 3.3 V and 5.0 V supplies at -20 °C and 125 °C, the 1 s ramps at 125 °C, and tt, ff and sf at -20 °C. The zero-state decks, the cold probe, the node capacitance, the supply floor and the mends of `sizing/startup/study.tcl` were not run on the compensated design, so the causes of the cold misses and of the deeper undershoot at 27 °C with the compensation were not analysed. No mismatch sample, pw2dn overlay or extracted layout was run. The uncompensated grid was not rerun, and its figures are those of `sizing/startup/grid.out`.

## Runs

    tclsh sizing/startup/grid.tcl                                  # grid, 5 runs at a time, writes sizing/startup/grid.out
    tclsh sizing/startup/grid.tcl --set compensated --jobs 4 --out sizing/startup/grid_compensated.out
    tclsh sizing/startup/study.tcl all > sizing/startup/study.out  # zero state, probes, node, supply floor and mends

`study.tcl` feeds each deck as sign-off does (the kit's corner, the `[spice]` options of `signoff/vref.toml`, `.temp` and {vdd}) on plain ngspice with one thread, and judges every printed point with `benches/vref_figures.tcl`. Both were run on 2026-12-24 and took about 15 s and 6 min.
