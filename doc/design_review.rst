Design review findings
======================

The design review of the first plan found nine faults, each shown by a failing case, the review of the overlay and start-up change found five more, and the review of the replica compensation five more (findings 15 to 19, section Third review), and the review of the box sizing, area and MiM change five more, of which findings 20 to 23 are tracked here (section Fourth review). Every fix is now part of the plan (Errwell architecture). We track here, for each finding, the fix and the test or run that must cover it. The project skeleton, the ``prim_nstack`` sample cell, the reference's schematic, its sizing script, the held overlay, the leakage study, the ``pnparray`` and ``mirror`` primitives with their sample cells, the guarded tc, line, idd, start-up, mismatch and psrr benches, the replica compensation on the schematic with its sizing, the start-up and spread studies, the CACE datasheet, the spec runner, the replica option of ``nstack`` with its sample cell, the reference's layout, the well overlay measured on it, the ring check, the box search of the stack ratio, the wide-stack patch, the sinks sized from the corners where the TC row is met, the redrawn floorplan and the own check of the RC extraction exist so far, so some covers are not built yet. Each part that is not built stands as a row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - 1
     - At 125 °C a pwell no larger than M3's gate, on a tub at VDD, leaks 9% of the bias at tt and 28% at fs, which moves VREF by 19 mV and 52 mV against a box budget of 16 mV.
     - serious
     - The leakage budget is the summed effect of every well on VREF at fs and 125 °C, under 5 mV. The sizing solve includes the overlay, and the study runs with the pw2nd and the pw2dn overlay.
     - The tc bench at tt and fs with the overlay, printing the leakage share at 125 °C, and a sizing case that fails past 5 mV at fs. The sizing case is built (``tests/test_sizing.tcl``). The leakage study finds the budget unmet in every structure, 261.6 mV with pw2nd and 55.6 mV with pw2dn at fs for the chosen one (``plan:budget:leakage``). The tc bench is built and measures the schematic at every corner with the pw2nd overlay (2880 ppm/°C at fs before the compensation) and on the extracted netlist, where it prints no figure at any corner (``vref:spec:tc``). It prints no leakage share; the share comes from the sizing run. The overlay from the layout is not built yet (``plan:check:wells``).
   * - 2
     - The 5 V NMOS extremes are sf and fs (vth0 shifted by -45 mV and +45 mV), so a bias of 100 pA at tt draws 0.85 nA at sf, not the 0.5 nA taken from ff.
     - serious
     - Every bound is searched over all five corners. The bias ceiling comes from sf at 27 °C and the floors from fs. Units use L of 1 µm or more, and M3 has about 200 µm² of gate.
     - Sizing-script cases that give unequal corner currents in both orders and must pick sf and fs, the idd row at sf, and the process and mismatch study at all five corners. The sizing cases are built (``tests/test_sizing.tcl``) and the sizing searches every bound over all five corners. The idd bench is built and on the schematic gives its worst figure at sf (0.726 nA at 27 °C). The mismatch study drew 40 samples at each of the five corners with the spec runner (the reference's spread study). Mismatch alone gives 3σ of 0.87% to 0.98% of the mean, and with each corner's shift taken as 3σ of process the total reaches 5.99% at sf, over 5% (``plan:study:mismatch``). The locked table already holds all five corners. The study keeps units of L 0.5 µm, because L 1 µm lost both the leakage and the headroom bounds (the reference leakage study, section Attempts).
   * - 3
     - A cold start takes 0.5 s to 2.3 s, and a settle time read at the stop time lets any stop under 300 ms pass.
     - serious
     - The final value comes from a guarded operating point at 1.5 V, the transient runs to at least 600 ms, and the bench prints the stop time when VREF never settles. The locked start-up row runs at 1.5 V. Cold starts at ss and fs are in the crossings study, which sizes any aid.
     - A case with a still-rising VREF that must print more than 300 ms, and the start-up bench at ss and fs at -20 °C. Built: ``tests/test_benches.tcl`` holds the still-rising case (601 ms), a late overshoot and a stopped transient. On the schematic the locked row gives 11.684 ms at ss and 1.5 V. The start-up study ran the bench at ss and fs at -20 °C, where no start settles within 300 ms (551.5 ms at ss and 1.5 V, fs never within 601 ms), and three recorded mends of the tub nets did not reach it (``plan:case:startup_cold``). The held overlay leaves no state near VREF = 0 V. The 1.5 V condition is in the locked table.
   * - 4
     - As first planned, no planted fault could be caught: the copy kept its old GDS, a rebuilt overlay stopped the build, and the block ring hid a missing native ring.
     - serious
     - ``make layout`` rebuilds GDS, netlists and the overlay in the copy. A ``[[rebuilt]]`` entry compares the overlay. The ring check reads each device's expected innermost ring from its own table, and the ring faults are command faults. A fourth fault drops the natives' own ring.
     - ``signoff run`` on a clean tree, with each fault caught by its named item. Built for the layout: the planted fault ``pwell_tub`` (``tests/faults/pwell_tub.patch``, a metal1 bar from M5's ptap ring to the tub's ntap ring) is built by ``make layout`` in the copy, which draws the GDS again, and ``signoff run signoff/vref.toml`` shows it caught by lvs. Built for the overlay: ``make layout`` writes the well overlay ``build/vref/wells.spice`` with the GDS, in the fault's copy as well, and the ``[[rebuilt]]`` entry of ``signoff/vref.toml`` holds ``cells/vref/wells.spice`` to it instead of stopping the build. In ``signoff run signoff/vref.toml`` with the drawn overlay (2026-12-25) the rebuilt item passed and ``pwell_tub`` was caught by lvs. The planted fault ``tub_margin`` (``tests/faults/tub_margin.patch``) widens the margin inside each tub of ``nstack`` by 0.5 µm, which leaves the circuit as it was and grows the reference's tub, and ``signoff run signoff/vref.toml --only faults`` (2026-12-25) shows it caught by rebuilt. Built for the rings: ``tools/ringcheck.tcl`` reads each flagged device's expected innermost ring from ``cells/vref/rings.tcl``, a table apart from the ring cells, and ``ring_pnparray`` and ``ring_natives`` are command faults (``make layout``, then ``make ringcheck``). ``signoff run signoff/vref.toml --only faults`` (2026-12-25) shows all four faults caught: ``pwell_tub`` by lvs, ``tub_margin`` by rebuilt, and the two ring faults by the ring check's lines for D1 and for M1 and M2, with the block ring still around the natives. Covered, except the wide-stack fault (``plan:fault:wide_stack``). With the present sinks the clean extracted netlist meets the TC row at ff (99.36 ppm/°C), but the patched copy prints no figure there, so no printed tc can catch it yet. On the redrawn layout of 2026-12-25 the four built faults are caught as before.
   * - 5
     - Extraction renumbers devices, so a guard on D1's current cannot run, and an operating point stuck near VREF = 0 passes the 1 nA row with an idd in femtoamperes.
     - serious
     - VREF, n1, n2 and n3 are labelled in the top cell. The guards check V(n3) against a Vbe floor, a positive drop on each stack device, equal VDD and VSS currents and a second operating point at a gmin ten thousand times smaller. The D1 balance stays in the spec runner on the schematic.
     - A test-only patch that holds VREF at 0 must make idd fail rather than print. Built: ``tests/faults/vref_held_at_zero.patch`` in ``tests/test_benches.tcl``, where the V(n3) and drop windows and the balance all refuse the point. The windows come from the sizing at each corner and temperature, within 30 mV, which is tighter than the floor and positive drop of the fix. The D1 balance is built in the spec runner: on the schematic, D1's emitter current must equal the current that M3 drives into VREF (its channel current with its drain junction's leakage, 1.0 nA at 125 °C) plus the overlay's well currents into VREF, n1, n2 and n3, within 1%. Every run of the schematic at the five corners holds it within 0.3% (``tests/test_specrun.tcl`` holds 0.99% and refuses 1.01%). gmin of 1e-18 is set in ``signoff/vref.toml``, and the decks state reltol, vntol and abstol. The layout labels VREF, ``n1``, ``n2``, ``n3``, ``nc1``, ``nc2`` and ``r3`` to ``r6`` in its top cell, so the benches run on the extracted netlist with the same probes. There the guards refuse the points that the walk cannot settle (line at fs: the smaller gmin moves VREF by 0.150 mV at 3 V), and no row prints a figure from a refused point (``signoff run`` of 2026-12-25, ``doc/vref.md``).
   * - 6
     - A deck netlisted from a CACE template still holds its ``CACE{...}`` placeholders and voids the run.
     - serious
     - Plain decks in ``benches/`` are the single source of each measurement, and the CACE templates wrap the same deck body. A test holds the figure names equal across the datasheet, the locked limits and the decks.
     - ``signoff run --only design,bench`` on the decks that ``make`` builds, and the figure-name test with a renamed figure, which must fail. Built for tc, line and idd: ``signoff/vref.toml`` names the plain decks, the templates ``cace/templates/tc.sch``, ``line.sch`` and ``idd.sch`` include the deck of their own name, CACE runs the idd row in CI (``tests/test_cace.tcl``), and ``tests/test_specmatch.tcl`` holds the figure names and limits equal and fails a copy with a renamed figure or a changed limit. The templates of start-up, spread and PSRR are built and include their decks. CACE ran the start-up and PSRR rows on the schematic. It has no sigma/mean calculation, so it does not judge the spread row (``plan:cace:vref``).
   * - 7
     - M1 and M2 share no gate or source, so ``mirror`` cannot draw them, and one native dummy on M1's drain diffusion raised the supply current from 3.1 pA to 27.7 nA.
     - serious
     - ``mirror`` gains a ``pair`` mode. Native dummies sit on their own diffusion with all four terminals on VSS.
     - An idd bench on the native ``mirror`` sample cell. Built: ``benches/natpair.spice`` on the extracted ``prim_natpair`` (two natives in ``pair`` mode with a native dummy at each end) gives 0.030 pA beyond the 20 pA bias at every corner, and ``spec:natpair_leak`` holds it within 1 pA. The planted fault ``natpair_dummy_on_drain``, one native dummy on the outer device's drain diffusion, is caught by that row at 30.9 nA to 507.5 nA.
   * - 8
     - The tub junctions couple VDD into VREF, whose resistance to ground is about 5.3 GΩ, so PSRR at 100 Hz is 9 to 26 dB against the 40 dB stretch row.
     - moderate
     - The leakage study considers feeding the tubs from a node with cascode rejection, such as M1's source.
     - The psrr bench at every corner with the overlay. Built: on the schematic it gives 16.05 dB at fs to 54.65 dB at sf, unmet at tt (26.59 dB), ss and fs (``plan:stretch:vref``). ``tests/test_psrr_hand.tcl`` holds the figure at tt to a hand estimate from the tubs' junction capacitance and the stack's small-signal resistance within 15%. The stack's tubs already sit on nc1, which is M1's source, and M3's tub on nc2, which is M2's source, as the fix proposes. No other tub node was tried.
   * - 9
     - The zero-Vgs current rises 132 to 610 times from 27 °C to 125 °C, so sf at 125 °C draws about 40 nA against the 20 nA stretch row.
     - moderate
     - The bias is sized from sf, and tubs are kept compact.
     - The idd bench at sf and 125 °C. Built: on the schematic with the pw2nd overlay the idd125 row reads 118.3 nA at sf, and the sizing run gives 85.8 nA there with the devices alone (``plan:stretch:vref``).

Second review
-------------

A second reading of the plan and the specification raised three more cases. The review simulated none of them. Each holds for the plan as written, since no planned run would show it, and the status of each names what has been run since. Each is a row of its own in ``signoff/pending``, and the rule below binds the part that will cover it.

1. Start-up is never run hot or above 1.5 V. The zero state comes from well leakage, and the leakage share at fs and 125 °C is at least ten times its share at 27 °C. The tc bench cannot show a stuck start, because it may seed each point from a good neighbour, and every planned ramp takes 1 ms. Rule: the unseeded start-up transient runs at all five corners at 125 °C, at 1.5 V, 3.3 V and 5.0 V, with a 1 ms and a 1 s ramp, and any run that does not reach the guarded operating point fails. A start-up aid must pass these runs too. Status: run on the schematic in the start-up study. Every one of the 30 runs reaches its guarded operating point. Seven 1 s ramps read over 300 ms, because the bench counts from the ramp's start and VREF enters its band only once the supply passes 0.956 V to 1.062 V (``plan:case:startup_hot``).

2. The crossings are judged by the shortest bench, which is idd and prints no VREF. A buffer that loses headroom at 1.5 V would leave M3's well junction leaking in full, and at fs and 125 °C that moves VREF by about 7% while tc at 3.3 V, line at 27 °C and idd all pass. Rule: the crossings study runs tc at 1.5 V and 5.0 V and line at -20 °C and 125 °C, at all five corners, held to the locked tc and line limits. Status: the benches exist, and a first run on the schematic is recorded in ``plan:case:crossings_tc_line``. tc at fs and line at -20 °C at ss and fs printed no figure there, because their cold points failed the gmin or balance guard. The study itself is not written yet.

3. TC is signed off with the pw2nd overlay only, which leaks about 14 times more than the kit's pw2dn model. A design whose lowest point at 125 °C is lifted by pw2nd leakage can pass at 145 ppm/°C and reach about 188 ppm/°C when the lift vanishes. Rule: the sizing is accepted only when tc is at most 150 ppm/°C at all five corners on the extracted netlist with each overlay, pw2nd and pw2dn. The signed-off row stays on pw2nd. Status: not built yet (``plan:case:tc_overlays``).

Review of the overlay and start-up change
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - 10
     - An overlay diode named ``xdut.vref`` sits on a new empty node, so at tt and 125 °C VREF read 1.007 V instead of 1.175 V with every guard passing.
     - serious
     - The overlay names port nets by the bench's node names and inner nets through the DUT instance. ``tools/overlay.tcl`` refuses an overlay node that is a port reached through the instance, or that no DUT device touches, and a held line with m other than 1.
     - ``tests/test_overlay.tcl`` refuses ``xdut.vref`` and an untouched inner node, and ``tests/test_wells_planned.tcl`` holds the planned overlay to the schematic's netlist. Built. The well script ``tools/wells.tcl`` names each pwell and tub by its tap's labelled net, port nets by the bench's node and inner nets through ``xdut``, and refuses an overlay that fails the same check against the schematic. ``tests/test_wells.tcl`` refuses a test layout whose pwell tap sits on a net that no DUT device touches and an overlay that names ``xdut.vref``, and ``tests/test_wells_hand.tcl`` holds the summed held current of the built overlay at 125 °C to js·area + jsw·perimeter of the model cards (32.37 nA against 32.38 nA for the pwells, 18.82 nA for the tub, within 5%). Every overlay net (``nc1``, ``n1`` to ``n3``, ``r3`` to ``r6``) is labelled in the top cell, since the script names nets only by labels.
   * - 11
     - With M3's tub on ``nc2`` at fs and 125 °C, the tub's substrate current starves M3 (Vds 5 mV to 7 mV).
     - serious
     - The natives are sized at every corner, 1.5 V, 27 °C and 125 °C with the pw2nd overlay, and M3's Vds is printed beside every result.
     - The native search of ``sizing/vref_size.tcl``, run for every structure of the leakage study, and the headroom cases of ``tests/test_sizing.tcl``. Built. Line at 125 °C waits for the crossings study (``plan:case:crossings_tc_line``).
   * - 12
     - M3's own drain junction lifted VREF by 91 mV at fs and 125 °C, and the trial decks gave no junction areas.
     - serious
     - Every device in the sizing and study decks carries ad, as, pd and ps from the kit's rule for shared strips, M3 included, and the study reports the summed effect of wells and junctions against a deck whose junctions vanish.
     - The leakage study at all five corners with both overlay models, and ``tests/test_leakage_hand.tcl``, which holds one simulated well effect to a hand calculation within 15%. Run on the schematic. M3 is drawn by ``nstack`` as four rows of 33 fingers whose neighbours share their strips, 17 drain strips a row, the kit's rule that the sizing decks use. Run on the extracted netlist with the drawn overlay: ``tclsh sizing/vref_budget.tcl`` (2026-12-25) compares VREF at 125 °C and 3.3 V with junctions and overlay against the same netlist with every ad, as, pd and ps removed and no overlay. The effect is +5.54 mV (tt), +11.70 mV (ss), +2.65 mV (ff), +1.27 mV (sf) and +25.54 mV (fs) with pw2nd and -7.94 mV to -36.45 mV with pw2dn, so the 5 mV budget is unmet at tt, ss and fs (``plan:budget:leakage``). The benches on the extracted netlist use the drawn overlay, and the tc bench prints no figure there (``vref:spec:tc``).
   * - 13
     - At fs and -20 °C an operating point landed at VREF = 2.790 V with 0.70 V on each stack device and passed the balance and gmin guards.
     - moderate
     - The sizing decks hold V(n3) and every stack drop in windows, switch off ngspice's transient fallback (``optran 1 1 1 0 0 0``), print a sentinel for an analysis that fails, and reach cold points by a settled transient from the warmer neighbour. A second false state (VREF 0.764 V with 1.04 µA from VDD at fs and -20 °C, from the transient fallback) passed every planned guard until the fallback was switched off.
     - The guard cases of ``tests/test_sizing.tcl`` (the jump state, each window just past its edge), and for the benches ``tests/test_benches.tcl``: the jump state planted in the walk's point at fs and -20 °C by ``tests/faults/vref_jump_state.patch`` is refused by the windows alone, and each window, the balance and the gmin limits fail just past and pass just inside. Built. Seeded at the jump state, the idd deck converged to the real point at fs, so the state could not be reached in the circuit itself.
   * - 14
     - Figures in the changed plan disagreed with the trials.
     - moderate
     - Corrected in the plan. Each figure of our own names the run that made it.
     - Nothing to build.

Third review
------------

The third review covered the replica compensation of the well leakage.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - 15
     - At fs and 125 °C M3's pwell is reverse-biased only by M3's Vds and passes 94.6% to 98.2% of its replica's current, so the VREF sink over-draws.
     - serious
     - M3's Vds at fs, 125 °C and 1.5 V raised to 160 mV or more, or M3's replica biased within 20 mV of M3's own reverse bias, with tracking runs at 0.9 and 1.1 of the replica diodes.
     - M3's tub moved to ``nc1``, so M2 no longer carries the pwell and tub currents, and the native search of ``sizing/vref_size.tcl`` holds M3's Vds at 160 mV or more at 125 °C and 1.5 V at every corner (161.9 mV at sf, 177.6 mV at fs and 3.3 V). M3's pwell then passes 99.44% to 99.61% of its replica's current, and the VREF sink over-draws by 0.17 nA to 0.33 nA (sizing run, section Replica compensation (attempt 5) of the reference leakage study). The hot floor has cases just past and just inside in ``tests/test_replica.tcl``. The tracking runs (leakage study, section Robustness of the compensation) print no TC figure, because a cold point fails in each, and VREF at 125 °C moves by about 11.5 mV at tt and 45 mV at fs for a 10% replica error.
   * - 16
     - A 10% sink error moved the TC at fs from 315 to 516 and 713 ppm/°C, and the spread row at 27 °C cannot see it.
     - serious
     - The VREF pair sized for 2% and the stack pairs for 3% at 3σ from the kit's mismatch, the area row rechecked, and tc on 20 mismatch samples at tt and fs.
     - The first sink search of ``sizing/vref_size.tcl`` kept 12 units of W 20 µm L 6 µm (1.83% at 3σ) and 14 units of W 10 µm L 4 µm (2.61%), and the block was drawn at 33643 µm². ``sizing/vref_sinks.tcl`` now takes the accuracy from tt, ff and sf instead (finding 20 shows ss and fs out of reach): VREF's change at 125 °C for 1% of copy error on each pair, and the least-area accuracies for which the 3σ error stays within a third of the box, 4.85% for the VREF pair and 9.67% for the stack pairs, set at tt. A mismatch run over 100 seeds of the chosen pairs gives 4.83% (4 units of W 10 µm L 4 µm) and 5.55% (2 units of W 20 µm L 3 µm), and at fs the same error would move VREF by 17.5 mV (sink sizing run of 2026-12-25, leakage study, section Copy accuracy of the sinks). ``tests/test_sinks.tcl`` holds the accuracy rule. The block is now 16315 µm² (``vref:spec:area``). The mismatch runs of tc at tt and fs were not run again with the new sinks. The systematic copy error of the stack sinks fell to 3.5% at tt, and ``tests/test_replica_copy.tcl`` passes.
   * - 17
     - ``nstack`` cannot draw a replica pwell, so the block cannot be built only from primitives.
     - serious
     - ``nstack`` gains a replica option with a sample cell in ``signoff/prims.toml``, and the ring table lists the replica pwells and the mirrors.
     - Built: ``nstack`` takes ``replicas`` (with or without a dummy), ``rows`` and a tub's ``columns``, and the sample cell ``prim_replica`` (a device of two rows and its replica with a dummy) passes DRC, LVS and extraction in ``signoff run signoff/prims.toml`` (SIGNOFF PASS, 2026-12-25). The library tests measure each replica and its device's pwell on the drawn geometry and hold them equal in area and perimeter. The reference's layout draws M3, the stack and their four replicas with ``nstack`` in one tub on ``nc1`` and passes DRC and LVS. ``make ringcheck`` finds every one of the four pwells, the four replica pwells and the shared tub inside its own closed ring of the table's kind and net (2026-12-25).
   * - 18
     - With the replica the feasibility run's cold points needed reltol up to 1e-3, and with pw2dn at fs none held below 0 °C.
     - serious
     - The benches' own walk runs with the replica at all five corners and both overlays before any layout, and each failed point is reported. The guards stay as they are.
     - The benches' walk now seeds all ten nets, the replica nets too, from the last point that solved, never from a failed one, and its vntol is 1e-5 V. The guards are as they were. On the compensated schematic ``signoff sim signoff/vref.toml tc --schematic`` (2026-12-25) prints tc at tt (142.16 ppm/°C), ff and sf and loses -20 °C at ss and -15 °C and -20 °C at fs. On the extracted netlist ``signoff run signoff/vref.toml`` (2026-12-25) still prints no tc figure at any corner (``vref:spec:tc``). Every lost point is named with its cause in the reference datasheet, section Numerics of the walk: the extracted fingers' series and body resistances leave the currents resolved only to about 0.1 pA, which at a few picoamperes fails the balance or the convergence of Newton, and the replica nets at femtoamperes make Newton cycle by about 0.2 mV. ``tests/test_benches_tc.tcl`` holds a point seeded after a failed one and the replica nets at -20 °C, and ``sizing/vref_tolerance.tcl`` compares the two vntol settings (over its 20 µV at cold points of a few picoamperes, ``plan:check:tolerance``). The pw2dn overlay was not run again (``plan:case:tc_overlays``).
   * - 19
     - From the feasibility run's points the best tilt leaves at least 164 ppm/°C at ss and 207 ppm/°C at fs, and the cold-side rise was not traced.
     - moderate
     - The cold-side slope traced to its devices before the stack is sized again, and the wide-stack fault a command fault at the corners where the clean design meets the TC row.
     - The trace is the leakage study's section Cold-side slope. The stack was sized again with the compensation and both overlays (30 fingers), and the devices alone still give 220 ppm/°C at ss and 328 ppm/°C at fs. The box search (finding 20) printed no candidate within the limit at fs with both overlays, and at ss none with pw2dn. The wide-stack patch ``tests/faults/wide_stack.patch`` is built and ``tests/test_wide_stack.tcl`` runs it on the schematic (finding 23). As a command fault it would run the spec runner's tc row on the extracted netlist at the corners where the clean design meets it. With the present sinks that is ff (99.36 ppm/°C, ``signoff run`` of 2026-12-25), where the patched copy loses -15 °C and -20 °C to its guards and prints no figure, so it stays in ``plan:fault:wide_stack``.

Fourth review
-------------

The fourth review covered the box sizing, the area and the MiM array. Finding 24 belongs to the MiM array, which is not built yet, and stands in ``signoff/pending`` (``plan:cell:mimarray``).

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - 20
     - A minimax of the stack ratio over five corners follows fs, which the devices alone keep out of reach, and loses tt, ff and sf.
     - serious
     - The ratio that meets the row at the most corners with both overlays, then the least worst TC over those corners; ss and fs printed as unmet.
     - ``sizing/vref_box.tcl`` applies that rule to 18 candidates of M3 and stack units on the schematic with the drawn overlay, pw2nd and pw2dn, and refuses those that break the idd, start-up or headroom rule (box sizing run of 2026-12-25, ``sizing/vref_box.out``). ``tests/test_box.tcl`` holds the rule, including a case where the minimax candidate loses to the one that keeps tt, ff and sf. No candidate meets the row at more corners than the 30-unit stack with M3 of 132 units (ff and sf), which is kept (reference leakage study, section Box sizing (attempt 6)).
   * - 21
     - A full RC netlist of 85048 resistors fails the 1% balance guard at tt and 27 °C (124.4 pA in, 122.2 pA out), so rows met today would print nothing.
     - serious
     - idd and line on the RC netlist beside the C-only one before any row moves, a network reduced by a resistance threshold of about 10 µV of drop at the 125 °C bias where the guards fail, signed off through ``extracted =``, and a whole sign-off timed on 2 cores.
     - signoff still refuses Magic's RC extraction, because Magic misplaces the emitters of D1's dummies, whose three pins all lie on VSS, and no strap on them changes that (``plan:tool:vref_rc``). ``tools/vref_rc.tcl`` runs its own RC extraction, measures each net's drop at 125 °C at every corner (3.3 µV at most, VDD at sf) and writes the reduced netlist with ``make rc``, where every net is joined. On it idd and line at tt equal the C-only figures, and psrr reads about 3 dB higher, because Magic's RC extraction holds about twice the C-only capacitance. A whole sign-off on that netlist through ``extracted =`` took 5 min 12 s on 2 cores (2026-12-25, the layout before the new floorplan). The configuration stays C only until the capacitance is understood, and the whole C-only sign-off of the redrawn layout took 3 min 33 s on 2 cores (``taskset -c 3,4``, 2026-12-25). The full RC netlist fails the balance guard as before.
   * - 22
     - A quarter-size replica of M3's square pwell has twice the edge for its area, so no single sink ratio trims it from 27 °C to 125 °C.
     - serious
     - Replicas stay equal to their real pwells, and the area is found in the sinks and the floorplan.
     - The replicas are unchanged, and the committed well overlay, which holds every replica equal to its real pwell on the drawn geometry, equals the one built from the new layout (``signoff run`` of 2026-12-25). The area came from the sinks (finding 16) and from a floorplan of two columns with its tracks on metal5 over the cells (leakage study, section Floorplan for the area row): 25841 µm², 19967 µm² and 16315 µm² in three attempts, against 12000 µm². The tub, the natives and D1 alone take 8655 µm², and with the sinks the cells take about 12300 µm², so the row stays in ``vref:spec:area``.
   * - 23
     - Four times the width lowers the device's drop by m·VT·ln 4, past the 30 mV guard window, so every point of the patched copy is void and the fault is caught by the guards.
     - serious
     - The fault's build regenerates the guard windows from the patched sizing, and the catch must be a printed tc over 150 ppm/°C.
     - ``tests/faults/wide_stack.patch`` widens M5 four times in the layout, the schematic and the sizing's trial subcircuit. ``tests/test_wide_stack.tcl`` builds the copy, writes its windows on its own drawn overlay (M5's window at tt and 27 °C falls by 55.3 mV against 59.3 mV by hand) and prints tc 235.2, 262.4 and 287.4 ppm/°C at tt, ff and sf on the schematic, where the clean schematic gives 142.2, 93.3 and 74.2 (test run of 2026-12-25). With the sinks of the copy accuracy the patched copy prints 254.4 and 280.9 ppm/°C at ff and sf against the clean 93.2 and 67.2, and neither prints a figure at tt, so the test's tt cases are listed in ``tests/misses``. On the extracted netlist of the redrawn layout the clean design prints tc only at ff (99.36 ppm/°C), and there the patched copy fails the balance at -15 °C and the smaller-gmin guard at -20 °C (0.345 mV) and prints no figure (spec runner, 2026-12-25), so the entry in ``signoff/vref.toml`` waits in ``plan:fault:wide_stack``.
