# Primitives

The library is the Tcl package `errwell` in `magic/errwell/`. Each primitive is a procedure that takes a dictionary, draws into a new Magic cell and returns a dictionary with the cell name and its port boxes in microns. A parameter that is missing, garbled or under a kit minimum is refused with a message that names it, before anything is drawn. Only the kit sky130A is accepted, and it must be the technology loaded in Magic.

## ring

A closed tap ring is drawn outward from an inner box. Diffusion, li1 and metal1 run the full ring with the corners filled. Contacts are painted as strips along each side, and Magic cuts them at the kit's pitch. The strips stop short of the corners so that the cut arrays of two sides never meet. An ntap ring also gets an nwell band 0.4 µm wider than the ring on both sides. The ring cell carries the property `errwell_ring` with its kind, net, inner box and width. The reference's ring check does not read it, because each device's expected ring comes from a table of its own (`cells/vref/rings.tcl`).

| parameter | meaning |
|---|---|
| `cell` | name of the new cell |
| `box` | inner box `{x1 y1 x2 y2}` in µm, at least 1 µm on a side |
| `kind` | `ptap` (mvpsd) or `ntap` (mvnsd) |
| `net` | the net labelled on the ring's metal1 |
| `width` | ring width in µm, 0.5 by default, at least 0.34 |

## nstack

A stack of sky130_fd_pr__nfet_g5v0d10v5 devices, every one drawn from one unit device by the kit's generator. A device is `parallel` fingers of the unit (one generator call with nf set) repeated `series` times in a row, and `rows` such rows stacked upward in parallel, so that a wide device keeps a square pwell. Neighbouring fingers share their strips, so a device has as little drain diffusion as its fingers allow. A device is either diode-connected (gate on its drain) or a zero-Vgs source (gate on its source).

- Every device sits in its own pwell, inside a ptap ring that is wired to its source, so its body is on its source.
- The pwells of a tub are separated by nwell walls 2 µm wide that reach the tub's edge. Each tub is a deep nwell with an ntap ring at its edge, on the net that the caller names.
- Sources and drains are strapped on metal2, and the gates of a device on metal3.
- An optional ptap ring on the substrate surrounds every tub.
- A replica pwell of a device has that device's pwell size, sits right after it in the same tub and has its own ptap ring on the replica net. With `dummy 1` it holds a copy of the device whose gate, source, drain and body all sit on the replica net.
- The devices of a tub, each followed by its replica, fill the tub row by row downward in `columns` columns (one row by default). A device must sit right of or directly under the device above it in the stack, so that their link crosses no other pwell. A stack with `columns` has one tub.

| parameter | meaning |
|---|---|
| `cell` | name of the new cell |
| `w`, `l` | unit width and length in µm, at least the kit's `wmin` and `lmin` (0.42 µm and 0.5 µm) |
| `devices` | list of `{parallel P series S connect diode\|source ?rows R?}`, top to bottom, with one row by default |
| `nets` | the stack nets, top to bottom, one more than the devices |
| `tubs` | list of `{net NET devices {i j ...} ?columns C?}`, each a run of neighbouring devices in order |
| `ring` | net of the substrate ring, or empty for none |
| `replicas` | optional list of `{device I net NET ?dummy 0\|1?}`, at most one for each device |

A replica of an unknown device, a second replica of one device, a replica net that is already a stack, tub, ring or replica net, a dummy of a device with more than one series unit, `columns` in a stack of several tubs and a grid that puts a device neither right of nor under the one above it are refused before anything is drawn.

The returned `ports` hold a metal box for every stack net, tub net, replica net and the ring net. The caller labels them in its top cell. The returned `pwells` give the box of every device's and replica's pwell, and `outer` the outer edge of the substrate ring.

## Sample cell prim_nstack

Three diode-connected devices in series, each of two W 2 µm L 1 µm fingers, in one tub.

| port | description |
|---|---|
| TOP | drain and gate of the top device |
| N1, N2 | the nodes between devices |
| BOT | source of the bottom device |
| TUB | the tub's ntap ring |
| VSS | the substrate ring |

The bench `benches/nstack.spice` forces 1 nA into TOP with TUB at 3.3 V and prints the spread of the three Vgs. It prints no figure when the operating point fails, when a Vgs lies outside 0.05 V to 1.0 V, or when the current out of BOT differs from 1 nA by more than 1%.

These figures come from `signoff run signoff/prims.toml` (spread) and `signoff sim signoff/prims.toml nstack --corner C` (Vgs), both on the extracted netlist with R and C.

| corner | Vgs of each device (mV) | spread (mV) |
|---|---|---|
| tt | 436.10 | 2.0e-5 |
| ss | 474.54 | 2.3e-5 |
| ff | 397.72 | 9.0e-6 |
| sf | 353.37 | 1.6e-5 |
| fs | 519.02 | 1.9e-5 |

The cell is 391 µm² with 64.6 fF of extracted wiring. At tt, `tests/test_nstack_hand.tcl` predicts the top device's Vgs from two points of the unit's simulated subthreshold curve (n·VT of 57.7 mV) as 436.10 mV. This agrees with the simulated 436.10 mV within 0.01 mV, and a factor of 2 in current would move it by 40 mV.

The spread is microvolts because the three devices are equal and carry one current with their bodies on their sources. The row therefore guards the structure rather than matching. The planted fault `tests/faults/body_to_vss.patch` puts the top device's body on VSS in the layout and the schematic alike. LVS still passes and the spread rises to 267 mV to 365 mV over the corners, so `spec:nstack_match` catches it. The bench holds no well diodes, because Magic extracts none for the pwell to deep-nwell junction. The reference adds them with its well overlay.

## Sample cell prim_replica

One diode-connected device of two rows of four W 4 µm L 0.5 µm fingers, and its replica with a dummy copy, in one tub. LVS drops the dummy, whose terminals are all on REP, on both sides.

| port | description |
|---|---|
| TOP | drain and gate of the device |
| BOT | its source and body |
| TUB | the tub's ntap ring |
| REP | the replica's ptap ring, and every terminal of its dummy |
| VSS | the substrate ring |

`signoff run signoff/prims.toml` holds the cell to DRC, LVS and extraction. The library tests draw the replica pwell and its device and measure both pwells on the drawn geometry, which must be equal in area and perimeter.

## pnparray

A rows by columns array of sky130_fd_pr__pnp_05v5 devices. Each device is the kit's own fixed cell, placed by the kit's generator at the kit's pitch, so that the collector rings of neighbours abut and share their edge. The kit draws base and collector on li1 only, so each base ring gets mcon and metal1. The bases are strapped together on metal1 and reach the B port, a metal2 strip inside the ring. The collectors are tied by metal1 lines down each column edge into a ptap ring, which carries the collector net. Every device that is not active is a dummy with its emitter on the base. The emitters of each active group run on metal3 tracks to their own metal2 bus below the ring, and that bus is the group's port. At most four groups can be routed.

| parameter | meaning |
|---|---|
| `cell` | name of the new cell |
| `device` | `W3p40L3p40` (default) or `W0p68L0p68` |
| `rows`, `columns` | array size, row 0 at the bottom and column 0 on the left |
| `active` | emitter net of each group with its positions, for example `{E {{1 1}}}` |
| `base`, `collector` | the base net and the collector net, which is also the ring's |
| `ring_width` | ptap ring width in µm, 0.5 by default, at least 0.34 |

A position outside the array, a position in two groups, a group without positions and an emitter net equal to the base or collector are refused before anything is drawn. Note that extracting a cell that still holds the kit's pnp cell writes a `.ext` file into the kit's own folder, so a cell is flattened before it is extracted by hand.

## mirror

A row, or two rows of equal length, of unit devices of sky130_fd_pr__nfet_g5v0d10v5, pfet_g5v0d10v5 or nfet_05v0_nvt, each unit one finger from the kit's generator. The pattern names the group of each unit by a letter, and every row begins and ends with a dummy `D`. Every unit, dummies included, sits on its own diffusion, so a native dummy never shares a diffusion with a live native. A dummy has gate, source, drain and body on the body net. Terminals on one net share one metal3 bus. An nfet row sits inside a ptap ring and a pfet row in an nwell with an ntap ring, both on the body net. Two rows have a tap strip of the ring's kind between them, because units of W 20 µm in two rows would leave diffusion more than the kit's 15 µm latch-up distance from the ring.

In `mirror` mode the groups share gate and source and each group has its own drain. In `pair` mode there are exactly two groups with as many units each, and each group has its own gate, source and drain. A pattern whose groups do not fit the mode, a letter without a group, a group without units, a unit under the kit's minimum W or L for its device (0.42 µm and 0.5 µm, and L of 0.9 µm for nfet_05v0_nvt) and an unknown device are refused before anything is drawn. Common-centroid symmetry of the pattern is the caller's, and it is not checked.

| parameter | meaning |
|---|---|
| `cell` | name of the new cell |
| `device` | nfet_g5v0d10v5, pfet_g5v0d10v5 or nfet_05v0_nvt |
| `w`, `l` | unit width and length in µm |
| `mode` | `mirror` or `pair` |
| `pattern` | one or two rows of letters, for example `DBBABBD` |
| `gate`, `source` | the shared nets, in `mirror` mode only |
| `groups` | for each letter its `drain`, and in `pair` mode also its `gate` and `source` |
| `body` | the body net, also the ring's |
| `ring_width` | ring width in µm, 0.5 by default, at least 0.34 |

## Sample cells of pnparray and mirror

| cell | contents | ports | area |
|---|---|---|---|
| prim_pnparray | 3 by 3 W3p40L3p40, the centre active, eight dummies | E, B, VSS (collector and substrate) | 545.41 µm² |
| prim_mirror | 1:4 nfet_g5v0d10v5 mirror, units W 10 µm L 4 µm in `DBBABBD` | IN, OUT, VSS | 697.55 µm² |
| prim_natpair | two nfet_05v0_nvt W 10 µm L 1 µm in `pair` mode, `DABD` | D1, G1, S1, D2, G2, S2, VSS | 268.87 µm² |

The benches run on the extracted netlist with R and C.

- `benches/pnp.spice` forces 1 nA into E with B on VSS and prints `vbe_mv`. It prints no figure when the operating point fails, when Vbe lies outside 0.2 V to 0.9 V, or when the current out of VSS differs from 1 nA by more than 1%.
- `benches/mirror.spice` forces 1 µA into IN, holds OUT at V(IN) and prints `ratio_err_pct` = 100·(Iout/(4·Iin) - 1) with its sign. It prints no figure when V(IN) lies outside 0.3 V to 2.5 V, when the output current is outside 1 µA to 16 µA, or when the currents do not add up at VSS within 0.1%.
- `benches/natpair.spice` wires the pair as the reference's cascodes. The outer device has its drain on VDD and its gate on the inner source, the inner device has its drain on the outer source and its gate at 0.9 V, and 20 pA is drawn from the inner source. It prints `extra_pa`, the supply current minus 20 pA. It prints no figure when the nodes are out of order, when supply and VSS currents differ by 1% or more, or when a second point at gmin 1e-22 moves the supply current by 1% or more.

These figures come from `signoff sim signoff/prims.toml pnp`, `mirror` and `natpair` on the extracted netlists (2026-12-24), and `signoff run signoff/prims.toml` the same day gave the same worst figures and SIGNOFF PASS.

| corner | vbe_mv | ratio_err_pct | extra_pa |
|---|---|---|---|
| tt | 497.67 | -0.00199 | 0.0302 |
| ss | 497.99 | -0.00198 | 0.0305 |
| ff | 497.33 | -0.00199 | 0.0300 |
| sf | 495.90 | -0.00199 | 0.0297 |
| fs | 498.33 | -0.00199 | 0.0307 |

The rows hold vbe_mv within 488 mV to 508 mV, ratio_err_pct within ±1% and extra_pa within ±1 pA. Over 30 mismatch samples at tt the ratio error has a mean of 0.32% and a sigma of 2.04%, and the row's 3σ figure is 6.44% against 10%. The systematic ratio error is small because OUT is held at V(IN) and every unit is the same device.

Each figure is compared once with a second calculation at tt.

- `tests/test_pnparray.tcl` solves the pnp model card's own equations from the kit's files for 1 nA at 27 °C and gets 497.670 mV, the bench's figure on the schematic, within its 2 mV tolerance. Half and twice the current give 479.0 mV and 516.2 mV, outside it.
- `tests/test_mirror.tcl` runs the same mirror as a netlist of kit devices written by hand and agrees within 0.2 points. Eight or two output units, a factor of 2, fall outside. On the schematic netlist extra_pa is 0.0302 pA against 0.0292 pA for the saturation currents of the four source and drain junctions of the two live natives, taken from the model card, a ratio of 1.035 within the test's 25%. Twice or half the hand figure falls outside.

Two planted faults guard the structures. `tests/faults/pnp_dummy_emitters.patch` puts every dummy emitter on E in the layout and the schematic alike, so LVS still passes, and `spec:pnp_vbe` catches it at 436.2 mV to 438.5 mV. `tests/faults/natpair_dummy_on_drain.patch` draws the left native dummy on the outer device's drain diffusion, and `spec:natpair_leak` catches it at 30.9 nA (fs) to 507.5 nA (sf). This is more than the 27.7 nA of the design review, because the dummy here is a W 10 µm L 1 µm native.

## route

The block's nets are joined over its primitives by one channel. Each tap on a port climbs to metal4 where it lies (metal1, metal2 or metal3), a metal4 column runs from it to its net's metal3 track, and the tracks lie side by side in a channel that holds no other metal3. The primitives use metal1 to metal3 only, so a column crosses them freely. Any two columns keep 1 µm apart, so no column runs over another net's via. A tap gives either a fixed `x` or a `span` of its port, and spans take the leftmost free column in them, narrowest span first.

| parameter | meaning |
|---|---|
| `channel` | lower edge of the channel in µm; tracks of 0.4 µm run at a 1 µm pitch upward from it, one for each net in the order of the taps |
| `taps` | list of `{net NET layer metal1\|metal2\|metal3 y Y x X}` or the same with `span {X1 X2}` in place of `x` |
| `tracks` | `metal3` (the default) for tracks in a channel free of taps, or `metal5` for tracks over the cells |

With `tracks metal5` the tracks are 1.6 µm wide at a 3.2 µm pitch from `channel` upward and may lie over the cells and their taps, because the primitives stop at metal3 and the route's own metal4 runs only in columns. Each column lands on its track with a via4 on a metal4 pad of 1.18 µm, so columns keep 1.2 µm apart, and pads of one net closer than the via4 spacing merge into one. A track of one column is drawn 2.6 µm long to meet metal5's least area. The reference uses this option, so its block has no routing channel.

A tap without x or span, or with both, a garbled span, a tap inside a metal3 channel, a fixed column within the column pitch of another net's column, a span with no free column and an unknown `tracks` layer are refused before anything is drawn. The result gives each net's track box, where the caller labels the net (on the track's layer).
