Design review findings
======================

The design review of the first plan found nine faults, each shown by a failing case. Every fix is now part of the plan (Errwell architecture). We track here, for each finding, the fix and the test or run that must cover it. Only the project skeleton and the ``prim_nstack`` sample cell exist so far, so almost every cover is not built yet. Each part that is not built stands as a row in ``signoff/pending``.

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
     - The tc bench at tt and fs with the overlay, printing the leakage share at 125 °C, and a sizing case that fails past 5 mV at fs. Not built yet (``plan:tool:sizing``, ``plan:check:wells``, ``vref:spec:tc``).
   * - 2
     - The 5 V NMOS extremes are sf and fs (vth0 shifted by -45 mV and +45 mV), so a bias of 100 pA at tt draws 0.85 nA at sf, not the 0.5 nA taken from ff.
     - serious
     - Every bound is searched over all five corners. The bias ceiling comes from sf at 27 °C and the floors from fs. Units use L of 1 µm or more, and M3 has about 200 µm² of gate.
     - Sizing-script cases that give unequal corner currents in both orders and must pick sf and fs, the idd row at sf, and the process and mismatch study at all five corners. Not built yet (``plan:tool:sizing``, ``vref:spec:idd``, ``plan:study:mismatch``). The locked table already holds all five corners.
   * - 3
     - A cold start takes 0.5 s to 2.3 s, and a settle time read at the stop time lets any stop under 300 ms pass.
     - serious
     - The final value comes from a guarded operating point at 1.5 V, the transient runs to at least 600 ms, and the bench prints the stop time when VREF never settles. The locked start-up row runs at 1.5 V. Cold starts at ss and fs are in the crossings study, which sizes any aid.
     - A case with a still-rising VREF that must print more than 300 ms, and the start-up bench at ss and fs at -20 °C. Not built yet (``vref:spec:startup``, ``plan:study:crossings``, ``plan:study:zero_state``). The 1.5 V condition is in the locked table.
   * - 4
     - As first planned, no planted fault could be caught: the copy kept its old GDS, a rebuilt overlay stopped the build, and the block ring hid a missing native ring.
     - serious
     - ``make layout`` rebuilds GDS, netlists and the overlay in the copy. A ``[[rebuilt]]`` entry compares the overlay. The ring check reads each device's expected innermost ring from its own table, and the ring faults are command faults. A fourth fault drops the natives' own ring.
     - ``signoff run`` on a clean tree, with each fault caught by its named item. Not built yet (``plan:fault:ring_pnparray``, ``plan:fault:ring_natives``, ``plan:fault:wide_stack``, ``plan:fault:pwell_tub``, ``plan:check:ringcheck``).
   * - 5
     - Extraction renumbers devices, so a guard on D1's current cannot run, and an operating point stuck near VREF = 0 passes the 1 nA row with an idd in femtoamperes.
     - serious
     - VREF, n1, n2 and n3 are labelled in the top cell. The guards check V(n3) against a Vbe floor, a positive drop on each stack device, equal VDD and VSS currents and a second operating point at a gmin ten thousand times smaller. The D1 balance stays in the spec runner on the schematic.
     - A test-only patch that holds VREF at 0 must make idd fail rather than print. Not built yet (``vref:spec:idd``, ``plan:tool:specrun``). gmin and abstol of 1e-18 are set in ``signoff/vref.toml``.
   * - 6
     - A deck netlisted from a CACE template still holds its ``CACE{...}`` placeholders and voids the run.
     - serious
     - Plain decks in ``benches/`` are the single source of each measurement, and the CACE templates wrap the same deck body. A test holds the figure names equal across the datasheet, the locked limits and the decks.
     - ``signoff run --only design,bench`` on the decks that ``make`` builds, and the figure-name test with a renamed figure, which must fail. Not built yet (``plan:cace:vref``). ``signoff/vref.toml`` names the plain decks.
   * - 7
     - M1 and M2 share no gate or source, so ``mirror`` cannot draw them, and one native dummy on M1's drain diffusion raised the supply current from 3.1 pA to 27.7 nA.
     - serious
     - ``mirror`` gains a ``pair`` mode. Native dummies sit on their own diffusion with all four terminals on VSS.
     - An idd bench on the native ``mirror`` sample cell. Not built yet (``plan:cell:mirror``).
   * - 8
     - The tub junctions couple VDD into VREF, whose resistance to ground is about 5.3 GΩ, so PSRR at 100 Hz is 9 to 26 dB against the 40 dB stretch row.
     - moderate
     - The leakage study considers feeding the tubs from a node with cascode rejection, such as M1's source.
     - The psrr bench at every corner with the overlay. Not built yet (``plan:bench:psrr``).
   * - 9
     - The zero-Vgs current rises 132 to 610 times from 27 °C to 125 °C, so sf at 125 °C draws about 40 nA against the 20 nA stretch row.
     - moderate
     - The bias is sized from sf, and tubs are kept compact.
     - The idd bench at sf and 125 °C (``signoff sim`` with ``--corner sf --at temp=125``). Not built yet (``plan:tool:sizing``, ``vref:spec:idd``).

Second review
-------------

A second reading of the plan and the specification raised three more cases. Nothing was simulated for them, and none has been simulated here either, because the reference, its benches and its overlay are not built. Each holds for the plan as written, since no planned run would show it. Each is a row of its own in ``signoff/pending``, and the rule below binds the part that will cover it.

1. Start-up is never run hot or above 1.5 V. The zero state comes from well leakage, and the leakage share at fs and 125 °C is at least ten times its share at 27 °C. The tc bench cannot show a stuck start, because it may seed each point from a good neighbour, and every planned ramp takes 1 ms. Rule: the unseeded start-up transient runs at all five corners at 125 °C, at 1.5 V, 3.3 V and 5.0 V, with a 1 ms and a 1 s ramp, and any run that does not reach the guarded operating point fails. A start-up aid must pass these runs too. Status: not built yet (``plan:case:startup_hot``).

2. The crossings are judged by the shortest bench, which is idd and prints no VREF. A buffer that loses headroom at 1.5 V would leave M3's well junction leaking in full, and at fs and 125 °C that moves VREF by about 7% while tc at 3.3 V, line at 27 °C and idd all pass. Rule: the crossings study runs tc at 1.5 V and 5.0 V and line at -20 °C and 125 °C, at all five corners, held to the locked tc and line limits. Status: not built yet (``plan:case:crossings_tc_line``).

3. TC is signed off with the pw2nd overlay only, which leaks about 14 times more than the kit's pw2dn model. A design whose lowest point at 125 °C is lifted by pw2nd leakage can pass at 145 ppm/°C and reach about 188 ppm/°C when the lift vanishes. Rule: the sizing is accepted only when tc is at most 150 ppm/°C at all five corners on the extracted netlist with each overlay, pw2nd and pw2dn. The signed-off row stays on pw2nd. Status: not built yet (``plan:case:tc_overlays``).
