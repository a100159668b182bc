# Primitives

The library is the Tcl package `errwell` in `magic/errwell/`. Each primitive is a procedure that takes a dictionary, draws into a new Magic cell and returns a dictionary with the cell name and its port boxes in microns. A parameter that is missing, garbled or under a kit minimum is refused with a message that names it, before anything is drawn. Only the kit sky130A is accepted, and it must be the technology loaded in Magic.

## ring

A closed tap ring is drawn outward from an inner box. Diffusion, li1 and metal1 run the full ring with the corners filled. Contacts are painted as strips along each side, and Magic cuts them at the kit's pitch. The strips stop short of the corners so that the cut arrays of two sides never meet. An ntap ring also gets an nwell band 0.4 µm wider than the ring on both sides. The ring cell carries the property `errwell_ring` with its kind, net, inner box and width, for the ring check.

| parameter | meaning |
|---|---|
| `cell` | name of the new cell |
| `box` | inner box `{x1 y1 x2 y2}` in µm, at least 1 µm on a side |
| `kind` | `ptap` (mvpsd) or `ntap` (mvnsd) |
| `net` | the net labelled on the ring's metal1 |
| `width` | ring width in µm, 0.5 by default, at least 0.34 |

## nstack

A stack of sky130_fd_pr__nfet_g5v0d10v5 devices, every one drawn from one unit device by the kit's generator. A device is `parallel` fingers of the unit (one generator call with nf set) repeated `series` times in a row. A device is either diode-connected (gate on its drain) or a zero-Vgs source (gate on its source).

- Every device sits in its own pwell, inside a ptap ring that is wired to its source, so its body is on its source.
- The pwells of a tub are separated by nwell walls 2 µm wide that reach the tub's edge. Each tub is a deep nwell with an ntap ring at its edge, on the net that the caller names.
- Sources and drains are strapped on metal2, and the gates of a device on metal3.
- An optional ptap ring on the substrate surrounds every tub.

| parameter | meaning |
|---|---|
| `cell` | name of the new cell |
| `w`, `l` | unit width and length in µm, at least the kit's `wmin` and `lmin` (0.42 µm and 0.5 µm) |
| `devices` | list of `{parallel P series S connect diode\|source}`, top to bottom |
| `nets` | the stack nets, top to bottom, one more than the devices |
| `tubs` | list of `{net NET devices {i j ...}}`, each a run of neighbouring devices in order |
| `ring` | net of the substrate ring, or empty for none |

The returned `ports` hold a metal box for every stack net, tub net and the ring net. The caller labels them in its top cell.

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
