# MOS primitive and guard rings

The mos primitive draws one transistor of the kit, with any number of fingers, inside its own guard ring. The layout is drawn from layers with klayout.db (sugarcells/layout/mos.py and sugarcells/layout/guard_ring.py), and the schematic comes from Hdl21 (sugarcells/netlist/mos.py). Both read the same parameter file, so `make` builds both views of any cells/NAME.toml or cells/gallery/NAME.toml whose primitive is "mos". The pictures show the nfet_01v8 and the pfet_01v8 of the gallery with four fingers of 2 µm at 0.5 µm.

![nfet_01v8 of four fingers in its p+ ring](primitives_nfet.png)

![pfet_01v8 of four fingers in its n+ ring and n-well](primitives_pfet.png)

## Layout

The gates run up across one diffusion, and source and drain strips alternate from a source at the left, so a device of an even finger count has a source at both ends. Every strip holds a column of licon under an li strip, with mcon up to a met1 strip. The sources run down to the S bus below the device and the drains up to the D bus above it, crossing the gate bar. The gates are joined by a poly bar just above the diffusion, with a licon over every finger under an li strap, and the strap runs left to the G pad, where an mcon takes it up to met1.

An inner strip is 0.28 µm long, which is a licon with licon.11 to the gate on both sides. An end strip adds licon.5c on its outer side and comes to 0.285 µm, more than the 0.25 µm of poly.7. The gate contacts sit 0.19 µm above the diffusion of an nfet (licon.14, which also gives npc.4 with the 0.1 µm of NPC round the contacts). A pfet needs 0.235 µm there, because licon.9 keeps the contacts 0.11 µm from the psdm that encloses the diffusion by 0.125 µm.

| layer | nfet | pfet |
|---|---|---|
| diff, poly, licon, li, mcon, met1 | the device and its ring | the device and its ring |
| nsdm | the diffusion grown by 0.125 µm | the ring's tap grown by 0.125 µm |
| psdm | the ring's tap grown by 0.125 µm | the diffusion grown by 0.125 µm |
| tap | the ring | the ring |
| npc | round the gate contacts by 0.1 µm | round the gate contacts by 0.1 µm |
| lvtn | nfet_01v8_lvt, the diffusion grown by 0.18 µm | pfet_01v8_lvt, the same |
| hvtp | | pfet_01v8_hvt, the diffusion grown by 0.18 µm |
| nwell | | one box over the device and ring, 0.18 µm past the ring's tap |

| pin | metal | net |
|---|---|---|
| D | met1 | the drain bus above the device |
| G | met1 | the pad left of the gate bar |
| S | met1 | the source bus below the device |
| B | met1 | the guard ring, which is the substrate (VSS) of an nfet and the n-well of a pfet |

## Guard ring

`guard_ring.draw(paint, kind, box, net)` draws a ring whose tap starts at the edge of box and is closed on all four sides. The kind is "substrate" (p+ tap in psdm) or "nwell" (n+ tap in nsdm, with an n-well over the ring and everything inside it). The tap is 0.41 µm wide, which is a licon with the 0.12 µm of licon.7 on either side. Licons run along its centre line at the least pitch of 0.34 µm (licon.1 and licon.2), with one on each corner. The li ring is 0.33 µm wide so that every licon, the corner ones too, has the 0.08 µm of li.5 on all sides. The mcons follow at 0.36 µm (ct.1 and ct.2) under a met1 ring 0.29 µm wide, and the net's label and pin sit on the bottom side.

The mos primitive places the ring at ring.space outside the bounding box of the device's diffusion, poly, li and met1. The ring therefore always fits the device, and the one size that a file can get wrong is the space. Its least value is 0.27 µm, from difftap.3, because the diffusion reaches the right-hand edge of that box. The same space keeps each implant the 0.13 µm of nsd.7 and psd.7 from the diffusion or tap of the other kind.

## Parameter file

```toml
# nfet_01v8 of four 2 um fingers at 0.5 um, in its p+ substrate ring
primitive = "mos"
device = "nfet_01v8"
w = 2.0
l = 0.5
fingers = 4

[ring]
space = 0.27
```

| field | meaning |
|---|---|
| device | nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt or pfet_01v8_hvt |
| w | width of one finger (µm), so the device is fingers × w wide |
| l | gate length (µm) |
| fingers | number of gates, at least 1 |
| ring.space | gap from the device to the ring's tap (µm), 0.27 µm when [ring] is left out |

Sizes are on the 5 nm grid. The least sizes below are the ones the loader takes.

| device | least w (µm) | least l (µm) |
|---|---|---|
| nfet_01v8 | 0.42 | 0.15 |
| nfet_01v8_lvt | 0.42 | 0.15 |
| pfet_01v8 | 0.42 | 0.15 |
| pfet_01v8_lvt | 0.42 | 0.35 |
| pfet_01v8_hvt | 0.42 | 0.15 |

The least width is difftap.2, which asks 0.42 µm of every channel outside standard cells, and Magic's full rules check it. The kit's model bins start lower for nfet_01v8 and pfet_01v8_hvt (0.36 µm), and at 0.42 µm for the other three. The least length is poly.1a, except for the lvt pfet, where poly.1b asks 0.35 µm and its model bins begin there as well. The values are in MOS_DEVICES of sugarcells/tech/sky130.py.

A file that can't be built is refused with the file and the field named, before either view is written:

| field | refused when | example |
|---|---|---|
| device | the kind is not one of the five | `device: unknown device kind 'nokit', expected one of nfet_01v8, ...` |
| w, l | below the least of the kind, or off the grid | `l: 0.15 um is below the least length of 0.35 um for pfet_01v8_lvt` |
| fingers | not an integer, or below 1 | `fingers: must be at least 1, got 0` |
| ring.space | below 0.27 µm | `ring.space: 0.265 um is below the least of 0.27 um from the device to its ring (difftap.3)` |
| any other | an unknown field, such as a misspelt one | `finger: unknown field, expected one of primitive, device, w, l, fingers, ring` |

## Netlist

The schematic holds one instance of the kit's device from sky130-hdl21's own primitives (NMOS_1p8V_STD and its siblings) with Sky130MosParams, because Hdl21's generic Mos has compiled to nfet_20v0 and written npar as nf = 1 before. The instance has w = fingers × w, nf = fingers and m = mult = 1, and its junction areas and perimeters are those of the drawn strips. The class's own defaults for these are expressions in w and nf, which ngspice can't evaluate in the cell's scope. Magic extracts every finger as a device of its own width, and netgen adds parallel widths, so the single instance matches in LVS.

Note that the kit's models read w as the width of all fingers only under ngspice's hsa behaviour, which the kit's spinit and signoff's .spiceinit both set. Without it we saw a multi-finger device binned by its total width. The nfet of four 2 µm fingers at 0.15 µm then stops with a negative mobility, and the one at 0.5 µm runs but carries 28 % more current than its four fingers apart. With hsa set, the two views of every gallery device agree in threshold at tt, but their currents differ by a few per cent (see Characterisation). For every device but pfet_01v8_hvt_w1_l0p15_f2 nearly all of that comes from nrd and nrs: the schematic counts them from the contact's edge to the gate, while the extracted devices carry none and take the kit's default, counted from the contact's middle, so a one-finger schematic carries more current than its layout. That rests on a DC deck at tt, not committed, that ran each schematic with and without nrd and nrs beside its extracted device, on the netlists of `make gallery` at 1395fcd; the hvt device keeps a difference of its own with them removed.

## Gallery

The gallery holds nine devices beside the MIM arrays of doc/gallery.md. `.venv/bin/python scripts/gallery.py` lists them in signoff/primitives.toml with the arrays, with a run of benches/mos_char.py and two rows for each (see Characterisation below), so `make gallery` builds and signs them off with the rest.

| cell | device | w (µm) | l (µm) | fingers | ring.space (µm) | area (µm²) | wiring (fF) |
|---|---|---|---|---|---|---|---|
| nfet_01v8_w0p42_l0p15_f1 | nfet_01v8 | 0.42 | 0.15 | 1 | 0.27 | 9.429 | 0.738 |
| nfet_01v8_w1_l0p15_f1 | nfet_01v8 | 1 | 0.15 | 1 | 0.27 | 11.49 | 1.039 |
| nfet_01v8_w2_l0p5_f4 | nfet_01v8 | 2 | 0.5 | 4 | 0.27 | 27.84 | 3.864 |
| nfet_01v8_lvt_w1_l0p15_f2 | nfet_01v8_lvt | 1 | 0.15 | 2 | 0.27 | 13.23 | 1.523 |
| pfet_01v8_w1_l0p15_f1 | pfet_01v8 | 1 | 0.15 | 1 | 0.27 | 12.39 | 3.394 |
| pfet_01v8_w2_l0p5_f4 | pfet_01v8 | 2 | 0.5 | 4 | 0.27 | 29.27 | 8.848 |
| pfet_01v8_w4_l1_f2 | pfet_01v8 | 4 | 1 | 2 | 1.0 | 56.57 | 12.15 |
| pfet_01v8_lvt_w1_l0p35_f2 | pfet_01v8_lvt | 1 | 0.35 | 2 | 0.27 | 15.88 | 4.485 |
| pfet_01v8_hvt_w1_l0p15_f2 | pfet_01v8_hvt | 1 | 0.15 | 2 | 0.27 | 14.20 | 4.161 |

The area and wiring are the CELL.area_um2 and CELL.wiring_fF figures of `make gallery` on the working tree, which ended in SIGNOFF PASS with DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction clean for all thirteen cells. The MIM rows gave the same values.csv as before the devices were added. A pfet's wiring includes 2.3 to 8.7 fF between its ring and the substrate, which nothing in the cell ties, so the extracted netlist names it untied_substrate.

Beyond the gallery we ran 25 more sizes through DRC, LVS and extraction with a configuration of their own. Each kind had its least size in one finger, and 3, 5, 6 and 2 fingers of 0.43, 0.75, 0.61 and 3.3 µm at lengths from 5 nm to 1.85 µm over its least, two of them with the ring 0.3 and 0.275 µm away. All were clean.

## Characterisation

benches/mos_char.py runs each extracted device beside its schematic, the kit's model at the drawn size as LVS matched it, at every corner. Vth is |Vgs| where |Id| reaches 100 nA W/L at |Vds| = 0.1 V, and Id is |Id| at |Vgs| = |Vds| = 1 V. The bench prints both devices' figures and the extracted device's shift, the current's shift expressed as a gate voltage over the schematic's gm at that bias, so that both rows take one limit. The limit is 3σ of the threshold mismatch of that gate area, Avt / sqrt(W L), with Avt = 2.9 mV·µm for the nfets and 5.8 mV·µm for the pfets, from the project's 30-sample pairs of W L = 4 µm² (2.05 and 4.1 mV for the difference of two devices). The lvt and hvt kinds take the figure of their polarity until their own pairs are measured. A layout that draws the wrong size or kind, or junctions and series resistance far from the schematic's, shows here.

Shifts of the extracted device from its schematic, in mV, from `signoff run signoff/primitives.toml` on the working tree after 0e6da9b (build/signoff/primitives/spec/values.csv), which ended in SIGNOFF PASS with all 43 rows met:

| cell | limit | Vth tt | Vth ss_cold | Vth ff_hot | Id tt | Id ss_cold | Id ff_hot |
|---|---|---|---|---|---|---|---|
| nfet_01v8_w0p42_l0p15_f1 | ±34.7 | 0.06 | 0.06 | 0.06 | −4.68 | −2.16 | −8.00 |
| nfet_01v8_w1_l0p15_f1 | ±22.5 | 0.05 | 3.26 | −3.35 | −3.93 | −5.71 | −1.89 |
| nfet_01v8_w2_l0p5_f4 | ±4.35 | −0.01 | 1.01 | −1.25 | 1.57 | 0.51 | 2.58 |
| nfet_01v8_lvt_w1_l0p15_f2 | ±15.9 | 0.02 | 8.79 | −9.55 | −2.42 | −11.30 | 9.49 |
| pfet_01v8_w1_l0p15_f1 | ±44.9 | 0.19 | 0.19 | −0.28 | −4.90 | −0.09 | −5.27 |
| pfet_01v8_w2_l0p5_f4 | ±8.70 | −0.04 | 1.82 | −2.49 | 0.10 | −1.91 | 3.18 |
| pfet_01v8_w4_l1_f2 | ±6.15 | 0.01 | 0.60 | −0.31 | −0.01 | −0.63 | 0.31 |
| pfet_01v8_lvt_w1_l0p35_f2 | ±20.8 | 0.03 | 6.48 | −6.36 | −2.59 | −9.48 | 0.46 |
| pfet_01v8_hvt_w1_l0p15_f2 | ±31.8 | −1.18 | 8.77 | −9.41 | 0.69 | −8.04 | 2.57 |

At tt the thresholds agree within 1.2 mV, and the currents differ by up to 2.6 % (nfet_01v8_w0p42_l0p15_f1 at −2.56 %, the bench's id_shift in `make gallery` at 1395fcd, whose table equals the one above). At the two other corners the two-finger lvt and hvt devices move by up to 9.6 mV, which takes 60 % of the nfet_01v8_lvt limit. We have not traced that further. Both netlists name the same model and size, so it comes from what differs between them: the schematic's single instance with nf = 2, its junction areas, perimeters and nrd and nrs, against the two extracted fingers with Magic's junctions.

We checked the bench against a hand figure in tests/test_mos_char.py. Below threshold |Id| grows tenfold every n (kT/q) ln 10, which is 60 mV per decade at n = 1 and 27 °C, and the kit's nfet_01v8 at 2 µm × 0.5 µm has n between 1.2 and 1.5. The bench's sweep gives a slope inside 72 to 95 mV per decade, so a factor of 2 in its current or voltage scale would show. The same tests run the bench with the same netlist on both sides, where every shift is below 0.01 mV, and with fingers drawn 25 % too wide, where the current is 15 to 35 % high.

## Guard ring fault

The planted fault guard_ring_deleted (tests/faults/guard_ring_deleted.patch) makes the layout generator leave out the ring of nfet_01v8_w1_l0p15_f1. The schematic has no ring, so only `make check-rings` can see it, and signoff's faults check of signoff/primitives.toml finds the check failing on the patched copy.

## Tests

tests/test_mos_params.py holds every refusal above with its case file in tests/cases/, the least size of each kind, and 5 nm below it in w and in l. tests/test_mos_layout.py extracts every gallery device with KLayout's own connectivity and checks one device per finger of the right W and L, with its gate on G, its body on B and one terminal each on S and D. It also checks that the tap and met1 of the ring are each one closed polygon round the diffusion, the ring's contact pitch, the implants, the well and the threshold layers of each kind, and a gate contact on every finger. tests/test_mos_netlist.py writes every kind with three fingers and checks the device name, w, l, nf = 3 and m = 1 that reach the SPICE file.

## Differential pair and current mirror

The diff_pair and current_mirror primitives place matched devices of one kind from unit fingers of the same w and l, in rows with dummy fingers at both ends and one guard ring round everything. Both are drawn by sugarcells/layout/finger_rows.py, and their schematics come from sugarcells/netlist/finger_rows.py. The first picture shows nfet_01v8 pairs of four 1 µm fingers at 1 µm, interdigitated on the left and common-centroid on the right, and the second an nfet_01v8 mirror of 1:4.

![interdigitated and common-centroid nfet_01v8 pairs](primitives_pair.png)

![nfet_01v8 mirror of 1:4](primitives_mirror.png)

### Rows and patterns

Every row is one diffusion. The two fingers on either side of a drain strip belong to one device, and a source strip lies between such pairs, so every row begins and ends in a source. The dummies beyond it can then have gate, source and drain on S, and every drain strip is an inner strip shared by two fingers of its own device. A pattern is therefore laid out in pairs of fingers, and the letter rows below show every finger, with - for a dummy.

```
interdigitated, 4 fingers each, 1 dummy      - A A B B B B A A -

common_centroid, 4 fingers each, 1 dummy     - A A B B -
                                             - B B A A -

common_centroid, 8 fingers each, 1 dummy     - A A B B B B A A -
                                             - B B A A A A B B -

current_mirror 1:4, reference of 2 fingers   - - O O O O R R O O O O - -
current_mirror 1:1, reference of 4 fingers   - O O R R R R O O -
```

The interdigitated pattern repeats ABBA in pairs along one row. With a multiple of 4 fingers the centroids of A and B meet. With 2 or 6 fingers they can't, and the row is instead the mirror image of itself with A and B swapped (AABB, AABBBBAAAABB). The common_centroid pattern puts the same pairs in two rows, the lower one with A and B swapped, so each row holds half of both devices and fingers must be a multiple of 4. AB over BA is its own mirror image with A and B swapped, and ABBA over BAAB without.

A mirror has one row. A device whose number of pairs is odd takes the centre, and the rest of every device is split evenly between the two halves, so at most one device may have an odd number of pairs. Each half is filled outwards from the centre, taking next the device that has the largest share of its half still to place, with the reference first among equals. A 1:1 mirror with a reference of 2 fingers would have two devices of one pair each, so it is refused, and 4 reference fingers give ORRO in pairs.

### Layout

Every gate and every strip is drawn the same way, whichever device it belongs to. A gate has one licon on its poly above the diffusion, with an li pad and an mcon, at the same height as in the mos primitive. A strip has its column of licons, li and mcons. Over each of them runs a met1 column 0.26 µm wide, which is a via1 with via.4a on both sides. The sources run down to the S bus below the row. The gates and the drains run up across a channel of met2 buses, one for each net, and drop a via1 on their own bus. Every column runs to the top of the channel whichever bus it lands on, so every finger crosses every bus in the same way.

The dummy gates continue past the channel to an S bar, and the outermost strips of the row join the bar to the S bus. In the common_centroid pattern the second row sits on the bar of the first, which is its S bus, and the two channels are joined by met1 columns beside the rows, DA and GA on the left and DB and GB on the right. The channel holds GA, GB, DA and DB from the bottom in a pair, and IN and then each output in a mirror.

A gate's column has to keep m1.2 from the drain's column beside it, which is half a finger pitch away, so l must be at least 2 × (0.26 + 0.14) − 0.28 = 0.52 µm in both primitives. The ring is placed and checked as for the mos primitive, at ring.space from everything that the rows draw.

| pin | metal | net |
|---|---|---|
| DA, DB | met2 | the drains of A and B, on their buses in the bottom row's channel |
| GA, GB | met2 | the gates of A and B, on their buses |
| IN | met2 | the mirror's reference drain and every gate |
| OUT, or OUT1, OUT2 and so on | met2 | the drain of each output |
| S | met1 | the common source, on the bus below the bottom row, with every dummy |
| B | met1 | the guard ring, the substrate of an nfet or the n-well of a pfet |

### Parameter files

```toml
# nfet_01v8 pair of four 1 um fingers at 1 um for each device, common-centroid in two rows
primitive = "diff_pair"
device = "nfet_01v8"
w = 1.0
l = 1.0
fingers = 4
pattern = "common_centroid"
dummies = 1
```

```toml
# nfet_01v8 mirror of 1:4 from 2 um fingers at 1 um, two in the reference
primitive = "current_mirror"
device = "nfet_01v8"
w = 2.0
l = 1.0
reference_fingers = 2
ratios = [4]
dummies = 2
```

| field | meaning |
|---|---|
| device | any of the five kinds of the mos primitive |
| w, l | width and length of one unit finger (µm), l at least 0.52 µm |
| fingers | fingers of each device of a pair, even, and a multiple of 4 for common_centroid |
| pattern | "interdigitated" or "common_centroid" |
| reference_fingers | fingers of the mirror's reference, even |
| ratios | one whole number for each output, which gets that many times the reference's fingers |
| dummies | dummy fingers at each end of every row, at least 1 |
| ring.space | gap from the rows to the ring's tap (µm), 0.27 µm when [ring] is left out |

Besides the refusals of the mos primitive for device, w, l, ring.space and unknown fields, a file is refused with the file and the field named when:

| field | refused when | example |
|---|---|---|
| fingers | odd, or not a multiple of 4 in the common_centroid pattern | `fingers: the common_centroid pattern needs a multiple of 4, so that each of its two rows holds pairs of fingers round a drain of both devices, got 3` |
| ratios[N] | not a whole number, or below 1 | `ratios[0]: 1.5 is not a whole number of unit fingers for each reference finger` |
| dummies | not an integer, or below 1 | `dummies: must be at least 1, got 0` |
| reference_fingers | odd, or giving two devices an odd number of pairs | `reference_fingers: 2 gives the reference and OUT an odd number of finger pairs each, but a common-centroid row has one centre place for such a device, and a multiple of 4 always fits` |
| pattern | neither of the two | `pattern: must be one of "interdigitated", "common_centroid", got 'spiral'` |
| l | below 0.52 µm | `l: 0.5 um is below the least length of 0.52 um in a row of unit fingers, where the met1 columns of a gate and its drain keep m1.2 apart` |

### Netlist

The schematic holds one instance of the kit's device for each of A and B (ma, mb), or for the reference and each output (mref, mout or mout1, mout2 and so on), from sky130-hdl21's own primitives as for the mos primitive. Each has w = fingers × w and nf = fingers, so the note on ngspice's hsa behaviour above applies here too. Its junctions are those of the drawn strips, with a source strip shared by two fingers split between them. Every dummy finger is a device of its own (mdummy0, mdummy1 and so on) with gate, source and drain on S and its body on B.

Note that signoff's LVS drops shorted dummies on both sides before it compares, so it does not count them. A schematic with a dummy left out still matched in our trial. The layout and netlist tests below count them instead.

### Gallery

The gallery holds eight pairs and four mirrors, listed by scripts/gallery.py in signoff/primitives.toml, each with a run of benches/match_char.py and two rows (see Matching below).

| cell | device | unit w × l (µm) | fingers | pattern or ratio | dummies | area (µm²) | wiring (fF) |
|---|---|---|---|---|---|---|---|
| pair_nfet_01v8_w1_l1_f4_id | nfet_01v8 | 1 × 1 | 4 and 4 | interdigitated | 1 | 80.72 | 18.47 |
| pair_nfet_01v8_w1_l1_f4_cc | nfet_01v8 | 1 × 1 | 4 and 4 | common_centroid | 1 | 101.45 | 24.24 |
| pair_nfet_01v8_w2_l1_f4_id | nfet_01v8 | 2 × 1 | 4 and 4 | interdigitated | 2 | 111.87 | 22.71 |
| pair_nfet_01v8_w2_l1_f4_cc | nfet_01v8 | 2 × 1 | 4 and 4 | common_centroid | 2 | 151.88 | 31.18 |
| pair_pfet_01v8_w1_l1_f4_id | pfet_01v8 | 1 × 1 | 4 and 4 | interdigitated | 1 | 83.62 | 31.39 |
| pair_pfet_01v8_w1_l1_f4_cc | pfet_01v8 | 1 × 1 | 4 and 4 | common_centroid | 1 | 104.71 | 39.99 |
| pair_pfet_01v8_w2_l1_f4_id | pfet_01v8 | 2 × 1 | 4 and 4 | interdigitated | 2 | 115.28 | 40.14 |
| pair_pfet_01v8_w2_l1_f4_cc | pfet_01v8 | 2 × 1 | 4 and 4 | common_centroid | 2 | 155.87 | 54.12 |
| mirror_nfet_01v8_w2_l1_r4_1to1 | nfet_01v8 | 2 × 1 | 4 and 4 | 1:1 | 1 | 83.52 | 13.75 |
| mirror_nfet_01v8_w2_l1_r2_1to4 | nfet_01v8 | 2 × 1 | 2 and 8 | 1:4 | 2 | 112.55 | 18.82 |
| mirror_pfet_01v8_w2_l1_r4_1to1 | pfet_01v8 | 2 × 1 | 4 and 4 | 1:1 | 1 | 86.44 | 27.17 |
| mirror_pfet_01v8_w2_l1_r2_1to4 | pfet_01v8 | 2 × 1 | 2 and 8 | 1:4 | 2 | 116.27 | 36.63 |

The area and wiring are the CELL.area_um2 and CELL.wiring_fF figures of `signoff run signoff/primitives.toml --only drc,lvs,pex -v` on the working tree after a0fd00e, with DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction clean for all 25 cells. `make gallery` on the same tree ended in SIGNOFF PASS and gave the same values.csv for the 43 rows of the other cells as before the pairs and mirrors were added. `make check-rings` passed on every cell. A pfet's wiring includes its ring's capacitance to the substrate, as for the single devices.

We also ran nine more cells through DRC, LVS and extraction with a configuration of their own: pairs of nfet_01v8_lvt, pfet_01v8_lvt and pfet_01v8_hvt, pairs at the least w and l of 0.42 µm and 0.52 µm with 2, 4 and 12 fingers, 3 dummies, a ring 0.3 µm away, and mirrors of 1:1:2, 1:4:4:2, 1:2 and 1:1 with 8 reference fingers. All were clean and passed check-rings.

The pictures were drawn from the gallery's GDS with `klayout -zz -rd gds=A.gds,B.gds -rd png=doc/primitives_pair.png -r scripts/layout_png.py`, which places several cells side by side at one scale.

### Matching

benches/match_char.py measures a pair's input offset and a mirror's ratio error on the extracted cell. A pair runs with both drains at 1.2 V, both gates at 0.9 V and a tail current of 0.3 µA per square of each device, and its offset is the gate difference at which the two drain currents are equal (a sweep of ±40 mV in 50 µV steps). A mirror takes 0.3 µA per square of its reference into IN, each output is held at the level of IN, and the ratio error Iout / (ratio Iin) − 1 is divided by gm/Id of the reference (from a 1 % step of its current), so that both figures read as a threshold difference in mV. A pfet runs at the negated voltages with source and body at 0 V.

The limits come from the kit's mismatch model. models_fet.spice gives each finger a threshold of σ = sw_mm_vth0 / sqrt(w l), with sw_mm_vth0 from models_global.spice (3.356 mV·µm for nfet_01v8, 5.856 for pfet_01v8, 5.456 for nfet_01v8_lvt, 10.89 for pfet_01v8_lvt and 5.5 for pfet_01v8_hvt, in the tech module), and nfet_01v8 alone scales it by (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999). Fingers are independent, since the extraction gives each its own instance. A pair of n fingers a device then has σ = σfinger sqrt(2/n), and a mirror σfinger sqrt(1/nref + 1/nout) for its worst output. For example a 2 µm by 1 µm nfet_01v8 finger has 3.356 / sqrt(2) × 1.056 × 1.0875 × 1.027 = 2.80 mV, so the pair of four such fingers a device has 1.98 mV, and its 30 samples gave 1.97 mV. Each cell has a row without mismatch at the three corners, whose offset must stay inside 3σ so that a systematic error of the layout stays inside the random one, and a row over 30 samples whose mean and 3σ must stay inside 3σ of the model widened by the spread of a 30-sample estimate, 1 + 3/sqrt(58).

Figures from `make gallery` on the working tree after 6e0af5b (build/signoff/primitives/spec/values.csv), which ended in SIGNOFF PASS with all 67 rows met. Every cell's offset or ratio error without mismatch is zero at all three corners, because the extracted fingers of both devices are alike and DC sees no wiring. The σ of 30 samples is the spread of mean ± 3σ over 6.

| cell | gate area a device (µm²) | σ by the kit (mV) | σ of 30 samples (mV) | mean (mV) | limit of mean ± 3σ (mV) |
|---|---|---|---|---|---|
| mirror_nfet_01v8_w2_l1_r2_1to4 | 4 | 2.21 | 1.83 | -0.08 | ±9.25 |
| mirror_nfet_01v8_w2_l1_r4_1to1 | 8 | 1.98 | 2.16 | +0.68 | ±8.28 |
| mirror_pfet_01v8_w2_l1_r2_1to4 | 4 | 3.27 | 3.60 | -0.25 | ±13.69 |
| mirror_pfet_01v8_w2_l1_r4_1to1 | 8 | 2.93 | 2.86 | +0.40 | ±12.24 |
| pair_nfet_01v8_w1_l1_f4_cc | 4 | 3.20 | 3.01 | +0.02 | ±13.38 |
| pair_nfet_01v8_w1_l1_f4_id | 4 | 3.20 | 3.48 | +1.03 | ±13.38 |
| pair_nfet_01v8_w2_l1_f4_cc | 8 | 1.98 | 1.97 | -0.02 | ±8.28 |
| pair_nfet_01v8_w2_l1_f4_id | 8 | 1.98 | 2.11 | -0.22 | ±8.28 |
| pair_pfet_01v8_w1_l1_f4_cc | 4 | 4.14 | 5.12 | +1.53 | ±17.32 |
| pair_pfet_01v8_w1_l1_f4_id | 4 | 4.14 | 4.02 | +0.50 | ±17.32 |
| pair_pfet_01v8_w2_l1_f4_cc | 8 | 2.93 | 2.97 | +0.34 | ±12.24 |
| pair_pfet_01v8_w2_l1_f4_id | 8 | 2.93 | 3.43 | +0.80 | ±12.24 |

This is the table of gate area against offset that the OTA and the comparator will size from. The project's earlier figures of 2.05 mV for an nfet_01v8 pair and 4.1 mV for a pfet_01v8 pair at W L = 4 µm², which the device rows above still take their Avt from, are 36 % and 1 % below what the kit's model gives for four 1 µm by 1 µm fingers (3.20 and 4.14 mV).

### Tests

tests/test_match_char.py runs the bench on pairs and mirrors of the kit's nfet written in the test: a matched pair has no offset, a pair with B 5 % wider balances with GB lower by ln(1.05) / (gm/Id), with gm/Id from the mirror bench at the same density, and mirror outputs drawn 2 % wider carry about 2 % more. tests/test_pair_mirror_params.py holds the letter rows of both patterns and of mirrors, the exact centroids of every device, the shared strips, and every refusal above, with the case files pair_cc_fingers_odd, pair_dummies_zero, mirror_ratio_fraction and mirror_dummies_zero in tests/cases/ run through both generators as well. tests/test_pair_mirror_layout.py extracts every gallery cell and four more with KLayout's own connectivity. It checks one device of the right W and L for every finger, on its own unit's gate and drain nets or with gate, source and drain on S for a dummy, the fingers in the order of the letter rows, the centroids of the drawn devices, one gate contact and the same strip contacts everywhere, the pins, the closed ring and the implants and threshold layers. tests/test_pair_mirror_netlist.py writes a pair of each pattern and two mirrors and checks the device names, nets, nf and w of each unit, and the number and ties of the dummies.
