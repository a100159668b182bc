# Errwell

Errwell is a Magic Tcl library of parameterised layout primitives for the SKY130 3.3 V and 5 V devices: a common-centroid mirror, a deep-nwell NMOS stack, a pnp array, a guard ring and a MiM capacitor array. The blocks in the library are built only from these primitives. They are a hybrid BJT-CMOS picowatt voltage reference (`vref`) and a cross-coupled voltage-doubler stage (`doubler`). Every block is drawn by a Tcl script that calls the library, so each chip gets the same mirror, stack and ring, and LVS sees the same devices every time.

## Status

The `ring`, `nstack`, `pnparray` and `mirror` primitives, the channel router `route`, and the sample cells `prim_nstack`, `prim_replica`, `prim_pnparray`, `prim_mirror` and `prim_natpair` are built (`doc/primitives.md`). `nstack` draws replica pwells, devices of several rows and tubs in a grid. `signoff/prims.toml` holds each sample cell to DRC, LVS, extraction and its rows at the five corners, with the mismatch row of the mirror on its samples and three planted faults. Every item of it passes except the MiM array's two locked rows, whose primitive is not built yet, so it ends in SIGNOFF OPEN with those rows in `signoff/pending`.

The reference has its schematic (`cells/vref/vref.sch`, written by `cells/vref/vref_sch.tcl` from `sizing/vref.params`), its sizing script `sizing/vref_size.tcl`, the held diodes of the well overlay (`benches/held.spice`) with the overlay check `tools/overlay.tcl`, the leakage study (`doc/vref_leakage.md`), its guarded tc, line, idd, start-up, mismatch and supply-rejection benches with its datasheet on the schematic (`doc/vref.md`), the start-up study (`doc/vref_startup.md`), the spread study (`doc/vref_spread.md`), the CACE datasheet `cace/vref.yaml` with a testbench for each bench, and the spec runner `tools/specrun.tcl`. The schematic carries the replica compensation of the well leakage: a replica pwell beside each of M3's and the stack's pwells in one tub on `nc1`, and four sink mirrors that take the copied current out of VREF, `n1`, `n2` and `n3`. The block's layout (`cells/vref/vref.tcl`, `build/gds/vref.gds`) is drawn from the primitives only. The well script `tools/wells.tcl` measures every isolated pwell and tub on that GDS and writes the well overlay `build/vref/wells.spice`, which every bench includes through its committed copy `cells/vref/wells.spice`. `signoff run signoff/vref.toml` finds the layout DRC clean and LVS matching, holds the committed overlay to the built one, extracts the layout with C only and runs every row on the extracted netlist at the five corners with that overlay. There the idd and start-up rows are met, the spread row is met on mismatch alone because its process part has not been drawn, the tc bench prints 99.36 ppm/°C at ff and no figure at the other corners and the line bench prints only at sf, because at their points of a few picoamperes the simulator finds no operating point or two of them (`doc/vref.md`, sections Figures on the extracted layout and Numerics of the walk). The sinks are sized by `sizing/vref_sinks.tcl` from the copy accuracy that tt, ff and sf allow, and the block, redrawn with its tracks on metal5 over the cells, is 16315 µm² against the 12000 µm² area row after three recorded floorplans (leakage study, section Floorplan for the area row). The walk of every bench seeds all ten nets of the block, the replica nets too, from the last point that solved. The leakage budget at 125 °C (`sizing/vref_budget.tcl`) is over 5 mV at tt, ss and fs on the extracted netlist with either diode model, +25.5 mV and -36.5 mV at fs. The planted fault `pwell_tub` is caught by LVS, and `tub_margin`, which grows the tub without changing the circuit, by the comparison of the committed well overlay with the built one. On the compensated schematic the line, idd and start-up rows are met, the spread row on mismatch alone, tc prints 93.20 ppm/°C at ff, 67.22 at sf and 262.1 at ss and no figure at tt (-20 °C lost) and fs, and the sizing run gives 74 to 141 ppm/°C at tt, ff and sf with ss and fs out of reach. The box search `sizing/vref_box.tcl` walked 18 stack ratios on the schematic with the drawn overlay and both diode models, and none meets the TC row at more corners than the committed ratio (ff and sf with both models), which is kept. `doc/vref_tc.svg` shows VREF against temperature on the extracted netlist at the five corners with each corner's box and the points the walk lost. At -20 °C a start after a 1 ms ramp to 1.5 V does not settle within 300 ms at tt, ss or fs, nor at ff with a gate load on VREF (start-up study). The process and mismatch study, which stands for the spread row's process part, finds 3σ of 5.99% at sf with each corner taken as 3σ of process on the uncompensated design. `make ringcheck` (`tools/ringcheck.tcl`) holds D1's array, the natives, the tub, every pwell and replica pwell and every sink mirror to its own closed ring from the table `cells/vref/rings.tcl`, and the planted faults `ring_pnparray` and `ring_natives` are caught by it. The wide-stack patch is built and caught on the schematic by `tests/test_wide_stack.tcl` (a printed tc over the limit at tt, ff and sf), and its entry in `signoff/vref.toml` waits, because on the extracted netlist at ff, the one corner where the clean design now meets the TC row, the patched copy prints no figure. The MiM array primitive, the doubler stage and the other studies are not built yet and stand in `signoff/pending`, one row for each part with its reason. Test files whose failing cases stay in are listed in `tests/misses` and do not fail `make test`.

## Use

| command | what it does |
|---|---|
| `make` | installs what is missing (`make setup`), builds every layout into `build/gds/` and every netlist into `build/`, and prints every row of the reference's datasheet at the five corners on the schematic (`make figures`) |
| `make setup` | runs `tools/setup.sh`, which installs the missing Debian packages and CACE 2.13.0 from PyPI in `build/venv`, and makes `~/.xschem`; it stops with a message for a tool that no registry serves |
| `make test` | runs our own tests, the ring check, then `signoff run` on each configuration, prints `signoff/pending` and ends with a line `N passed, N failed` |
| `bash .ci/run` | runs `tools/setup.sh`, prints the tool versions and runs `make test` |
| `tclsh sizing/vref_size.tcl` | sizes the reference with the replica compensation and writes `sizing/vref.params` and `cells/vref/wells_planned.spice`; it exits with 2 when a bound of the sizing is unmet (about 50 minutes with 6 workers; `SIZING_WORKERS` sets how many). Its guard windows come from the planned overlay, so the layout and the windows run below must follow it |
| `tclsh sizing/vref_sinks.tcl` | sizes the four sink mirrors again: VREF's change at 125 °C for a 1% copy error of each pair at the five corners, the least-area copy accuracy for which the 3σ error stays within a third of the TC box at tt, ff and sf, the sizing script's sink search with those bounds and a mismatch run of the chosen pair over 100 seeds; writes the `sink_` lines of `sizing/vref.params` |
| `tclsh sizing/vref_box.tcl` | searches the stack ratio for the box TC from -20 °C to 125 °C: for each candidate of M3 and stack units it draws the layout and its overlay in a copy under `build/sizing/box/`, measures the guard windows with pw2nd and pw2dn, runs the tc row with both models and the idd and start-up rows with the spec runner, walks M3's headroom at 1.5 V, checks the slope change against the hand estimate and prints the table and the choice (about 50 minutes with 4 candidates at a time); `--write` writes the choice into `sizing/vref.params` |
| `tclsh sizing/vref_study.tcl` | runs the leakage study over every structure and writes `sizing/vref_study.txt` (about 30 minutes with 6 workers) |
| `tclsh sizing/vref_size.tcl --windows --overlay cells/vref/wells.spice` | measures the benches' guard windows for the committed sizing again with the well overlay of the layout, prints each corner's point at 125 °C and writes the windows into `sizing/vref.params` (about 1 minute with 2 workers). Without `--overlay` the walks take the sizing's planned overlay, and `--model pw2dn --out PATH` writes a copy with the pw2dn overlay's windows |
| `tclsh sizing/vref_tolerance.tcl` | runs the tc and line walks at the five corners on the schematic and on `build/extracted/vref.spice` with vntol 1e-9 and with the decks' own 1e-5, lists VREF and the supply current under both at every point that both solved and the points each lost, and exits with 1 while a difference is over 20 µV or 0.2% (about 15 minutes with 6 workers) |
| `tclsh sizing/vref_budget.tcl` | measures the leakage budget, the effect of wells and junctions on VREF at 125 °C and 3.3 V, at the five corners on the schematic and on `build/extracted/vref.spice` with the layout's overlay and both diode models (about 2 minutes with 3 workers; `signoff extract signoff/vref.toml vref` writes the netlist); it exits with 1 while a corner is over 5 mV |
| `signoff sim signoff/vref.toml tc --schematic` | runs one bench of the reference on its schematic at every corner while designing (`--corner fs` for one) |
| `tclsh tools/vref_datasheet.tcl` | runs the tc, line and idd benches on the schematic at the five corners and prints the datasheet's table |
| `tclsh tools/vref_tc_plot.tcl` | draws `doc/vref_tc.svg` from the tc runs of the last `signoff run signoff/vref.toml` (`--runs DIR` for others): VREF against temperature at the five corners, each corner's box and the points lost |
| `tclsh sizing/vref_overlays.tcl --cases reference,pw2dn --netlist build/extracted/vref.spice` | runs the tc row with the drawn overlay under pw2nd and pw2dn on the netlist given (the schematic's by default), the pw2dn windows measured by the sizing script first |
| `make rc` | extracts the layout with R and C by Magic, finds each net's largest drop on that netlist at 125 °C and 3.3 V at the five corners, and writes `build/extracted/vref_reduced.spice`, in which every net under 10 µV of drop is one node (`tclsh tools/vref_rc.tcl --netlist-only`, about 80 s); signoff's `extracted` key can take it |
| `tclsh tools/vref_rc.tcl` | does the same, then runs tc, line, idd and psrr at tt on the C-only and reduced netlists and exits with 1 while a row prints no figure on either or the two differ (about 3 minutes); `--full` also runs them on the whole RC netlist, prints that comparison without judging it, and fails on a row there that stops for anything but a guard (about 17 minutes) |
| `tclsh tools/wells.tcl` | measures the isolated pwells and tubs of `build/gds/vref.gds`, names each by its tap's net and writes the well overlay `build/vref/wells.spice`, checked against the schematic's netlist (`make layout` runs it) |
| `make ringcheck` | checks that every flagged device of `cells/vref/rings.tcl` sits in its own closed ring of the table's kind and net on `build/gds/vref.gds` (`tools/ringcheck.tcl`, about 20 s); `make test` runs it |
| `make picture` | draws `doc/vref_layout.png` from `build/gds/vref.gds` with `tools/layout_png.py` under `$PYTHON_EXE` |
| `tclsh cells/vref/vref_sch.tcl` | writes the reference's schematic and symbol from `sizing/vref.params`; rerun it after every sizing |

The tools are Magic, Netgen, ngspice, xschem, make, tclsh 8.6 with tcllib (yaml) and tcltest, and Python 3 with venv for CACE. `signoff` is the machine's own sign-off command and cannot be installed from a package registry. The PDK is sky130A under `$PDK_ROOT` (default `/opt/pdk`).

## Datasheet

The reference's specification is the CACE datasheet `cace/vref.yaml`, whose rows and limits equal the locked table (`tests/test_specmatch.tcl` holds them). Its testbenches in `cace/templates/` wrap the decks of `benches/`, so CACE and sign-off measure with the same lines. CACE runs rows on the schematic, here idd (`make cace CACE_ROWS="tc line"` for others):

    make netlist
    ROOT=$PWD build/venv/bin/cace cace/vref.yaml -s schematic -p idd

The spec runner reads the same datasheet and runs the decks on plain ngspice, one thread a run and the runs spread over the cores. It prints each row at each corner with pass or fail, checks the current balance through D1 on the schematic, and takes an extracted netlist with `--netlist`:

    make netlist
    tclsh tools/specrun.tcl --rows tc,idd --corners tt,fs

A mismatch row such as spread runs one deck for each sample, with the corner's mismatch section of the kit and sample N drawn with seed N, as `signoff` draws it. `--sample-corners` runs those samples at other corners:

    tclsh tools/specrun.tcl --rows spread --sample-corners tt,ss,ff,sf,fs

## Sign-off

`signoff run signoff/NAME.toml` runs the kit's DRC and LVS, extracts the layout with R and C, runs our benches on the extracted netlist at every corner and holds each figure to the locked table in `signoff/NAME.limits.toml`. The limits files are copies of the specification and are never edited. Only a last line of SIGNOFF PASS counts as signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, and the block is not signed off.

## Folders

| folder | contents |
|---|---|
| `magic/errwell/` | the Tcl package `errwell`, one file for each primitive and the shared helpers |
| `cells/NAME/` | the layout script `NAME.tcl` and the xschem schematic and symbol of each block or sample cell |
| `sizing/` | the sizing script of the reference with its parameters `vref.params` (sizes and the benches' guard windows), the console output of its last run `vref_size.out` and of the last windows run `vref_windows.out`, the leakage study script with its sections `vref_study.txt` and console output `vref_study.out`, the spec runner's console of the spread study `vref_spread.out`, the console of the RC extraction check `vref_rc.out`, the leakage budget script `vref_budget.tcl` with its console `vref_budget.out`, the tolerance study `vref_tolerance.tcl` with its console `vref_tolerance.out`, the box search `vref_box.tcl` with its console `vref_box.out`, the overlay study `vref_overlays.tcl` with its consoles `vref_overlays.out` (the schematic with the planned overlay, 2026-12-24) and `vref_overlays_extracted.out`, and in `startup/` the start-up study's decks, its scripts `grid.tcl` and `study.tcl` and their outputs `grid.out` and `study.out` |
| `benches/` | the plain ngspice decks that measure each figure, the block with its overlay and ammeters that every deck of the reference includes (`vref_dut.spice`), the walk of operating points that the reference's decks share (`vref_walk.spice`), the script that guards those points and prints the figures (`vref_figures.tcl`), and the held diodes `held.spice` that every overlay uses |
| `cace/` | the CACE datasheet of the reference, its testbench templates, the script that runs the benches' figures script on each CACE run, and the `.spiceinit` of its runs |
| `tools/` | the set-up script, the overlay check, the plain ngspice bench runner `benchrun.tcl` of the tests and the datasheet script, the spec runner `specrun.tcl` with its TOML reader, the check that holds the datasheet to the locked table, the layout picture script `layout_png.py`, the own check of the RC extraction `vref_rc.tcl` with its netlist reduction `rc_reduce.tcl`, the TC picture script `vref_tc_plot.tcl`, the well script `wells.tcl` and the ring check `ringcheck.tcl` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | `run.tcl`, the shared check helpers `helpers.tcl`, inputs we write (`cases/`), files taken from elsewhere (`fixtures/`) and planted-fault patches (`faults/`) |
| `doc/` | datasheets, studies and the table of design review findings |
| `.ci/` | the CI script |

Everything under `build/` is generated and never committed.
