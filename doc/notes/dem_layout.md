# DEM unit array layout

The matched part of the DEM block is the leaf cistemp_demarray: eight units (source MS W 8 L 4, cascode MC W 8 L 1, steering pair MF and MD lvt W 2 L 0.35), the keeper unit MSK and MCK, and the dummies. The steering gates are the leaf cistemp_demdrive, the dump is a cistemp_site, and spice/cistemp_dem.spice joins the three with the ports cistemp_dem had before. layout/cistemp_demarray.tcl draws the array in Magic from the kit's pfet generators (`make layout` writes build/layout/cistemp_demarray.gds).

## Placement

Each unit is split into two halves of half width (W 4, W 4, W 1 and W 1), and each half is one column of four stacked devices. The halves of a unit sit in mirrored columns, so every unit, and the keeper, has its centroid at the centre of the array. Unit 7 is innermost and the keeper is outermost. Two-finger dummies (W 8 in all) close the source and cascode rows, and lvt dummies of one half's size close the steering rows in the keeper's columns.

```
              +------------------------- n-tap ring, VDD on metal 1 --------------------------+
VBP   (m3)    | XS  SK  S0  S1  S2  S3  S4  S5  S6  S7 | S7  S6  S5  S4  S3  S2  S1  S0  SK  XS |
VBC   (m3)    | XC  CK  C0  C1  C2  C3  C4  C5  C6  C7 | C7  C6  C5  C4  C3  C2  C1  C0  CK  XC |
FORCE (m3)    |     x   F0  F1  F2  F3  F4  F5  F6  F7 | F7  F6  F5  F4  F3  F2  F1  F0  x      |
DUMP  (m3)    |     x   D0  D1  D2  D3  D4  D5  D6  D7 | D7  D6  D5  D4  D3  D2  D1  D0  x      |
              +----------------------------------------+---------------------------------------+
                  metal 2 down from every column to nested metal 3 brackets below the ring:
                  c, d, GF and GD of unit 7 nearest, unit 0 next to last, the keeper's c last
```

S, C, F and D are one half of MS, MC, MF and MD of the unit numbered, K is the keeper, XS and XC the pfet dummies and x the lvt dummies. The column pitch is 5.4 um and the cell is 119 um by 46 um (5436 um², from signoff's lvs figure).

Routing is in two directions only. Metal 3 runs across (the VBP, VBC, FORCE and DUMP rails through the rows and the brackets below), and metal 2 runs down inside each column. Each bracket joins one net of the two halves of a unit, so the halves are in parallel (c and d) and share their gates (GF0 to GF7, GD0 to GD7, which are labelled on the brackets). Every port is labelled on metal in the top cell.

![cistemp_demarray](../cistemp_demarray.png)

The picture is made by `make layout-png` from the layout of commit 630b6ad.

## DRC and LVS on the way

We checked with `signoff run signoff/cistemp_demarray.toml --only drc,lvs` after each change.

- LVS matched on the first extraction. netgen compared 34 merged devices and 38 nets on each side. signoff drops the shorted dummies before the comparison, so they are not checked by LVS.
- DRC failed on the first extraction with via enclosures only, in both decks (KLayout via.5a, m2.5 and via2.5, and Magic's via.5a-via.4a, met2.5-met2.4 and via2.4a-via2.4). The vias had been painted as bare via1 and via2 squares of 0.30 um and 0.36 um. Magic's contact type already includes the minimum enclosure, and the 0.085 um enclosure on two adjacent edges needs more metal. Each via now paints a 0.26 um via1 in 0.36 um pads of metal 1 and 2, or a 0.28 um via2 in 0.40 um pads of metal 2 and 3. We moved the gate via stacks up by 20 nm and 30 nm at the same time, so that the larger metal 1 pads keep 0.14 um from the source and drain strips.
- The second run was clean in Magic and KLayout, and LVS still matched.

## Other failures met

- Placing the first device failed with "The box is in cell sky130_fd_pr__pfet_01v8_..., not in the edit cell". In batch Magic the box stays in the cell that the generator last drew, and loading the top cell after the generator calls did not move it. The script now loads the top cell first and places each device by its origin with `getcell CELL child 0 0 parent X Y`.
- The first run of the channel bench stopped because build/cosim/cistemp_seq.so was missing in a fresh worktree. `make build` (or `make cosim`) builds it.

## Simulation

The demarray bench (benches/demarray.sp) runs the extracted array with the real bias (spice/cistemp_bias.spice), the steering drive from sources with 1 kOhm and 5 ns edges, and a pnp site on FORCE and on DUMP. All units are steered to FORCE for 40 us, and then each unit alone for 10 us. It integrates with Gear, as doc/notes/bias_trapezoidal_drift.md asks for a pnp branch current read over tens of microseconds.

| Corner | All units (uA) | Single unit, rotation average (uA) | ratio_error_pct |
|---|---|---|---|
| tt | 9.496 | 1.187 | -0.0021 |
| ss_cold | 9.324 | 1.166 | -0.0016 |
| ff_hot | 9.725 | 1.216 | -0.0055 |

The figures are from `signoff sim signoff/cistemp_demarray.toml demarray --corner CORNER`, and the whole `signoff run signoff/cistemp_demarray.toml` gave the same worst case (ff_hot) with SIGNOFF PASS. No mismatch is simulated, so the row never sees mismatch. It compares the eight units together with the rotation average of one unit, and can see only what differs between those two states on an array whose units are equal: the units' output resistance at the two force-line levels, leakage, and the extracted capacitance that charges on the steering edges.

What the common-centroid placement buys is a property of the placement, not a simulated figure. The two halves of each unit sit in columns mirrored about the array's centre, so a gradient that is linear along the row gives each half an equal and opposite shift, and it cancels in each unit. A gradient across the rows moves every unit alike, because each device kind has a row of its own. A curved gradient, and the edge effects that the dummies and the tap ring are there for, are not in the kit's models, and nothing here simulates them.

With the extracted array in the channel, `signoff sim signoff/cistemp.toml function --corner tt` gave error_pct = 1.6759 %, against 1.6387 % with the schematic array (the same command before the layout key was added). The wire estimates of cistemp_core (FORCE, VBP and VBC lines between blocks) are kept, because the extraction covers only the wiring inside the array.

## Planted fault

tests/faults/demarray_mirror_rank.patch changes the bracket rank of the mirrored columns from `$j - 10` to `$j - 9`, an off-by-one in the mirrored index. Every right-hand half then lands on the brackets of the next unit outward. LVS catches it (21 pfet_01v8 groups in the layout against 18 in the schematic, 42 nets against 38), and the orphan via pads of the outermost halves also fail the metal 3 minimum area in both DRC decks.
