# PGA capacitor array layout

The PGA's capacitors are the leaf cistemp_pgacap: C1 (48 units, SENSE), COFF (7, OFFD), C2 (one fixed unit on OUT and three switched on G12), the VG load C4 (4, VGL), the switched OUT load CL (2, OUT to OUTL), a fixed OUT load CM of 200 fF, and 36 dummies. The unit is the kit's cap_mim_m3_1 at W = L = 15.7 um, 502 fF. layout/cistemp_pgacap.tcl draws it in Magic with the kit's MIM generator (`make layout` writes build/layout/cistemp_pgacap.gds), and signoff/cistemp_pgacap.toml signs it off on its own, with the row pga_ratio on the extracted netlist.

## Placement

The 63 units of C1, COFF, C2 and C4 fill a core of 9 columns by 7 rows at a pitch of 19.0 by 18.0 um, inside a full ring of dummy units. Every kind has its centroid on the centre unit in both directions. The fixed C2 unit (O) sits at the centre. The three switched C2 units (G) form a triangle whose corners sum to zero, and the seven COFF units (F) are one such triangle and two pairs mirrored through the centre. The four VG-load units (L) take the corners, so the 48 C1 units (S) share the centroid too.

```
  row +4   D  D  D  D  D  D  D  D  D  D  D        VG on m5, brought out over the top dummies
  row +3   D  L  S  S  S  S  F  S  S  L  D
  row +2   D  S  S  S  S  F  S  S  S  S  D
  row +1   D  S  S  S  G  S  G  S  S  S  D
  row  0   D  S  F  S  S  O  S  S  F  S  D
  row -1   D  S  S  F  S  S  S  F  S  S  D
  row -2   D  S  S  S  S  G  S  S  S  S  D
  row -3   D  L  S  S  F  S  S  S  S  L  D
  row -4   D  D  D  D  D  D  D  D  D  D  D
           buses SENSE, OFFD, G12 (m3); OUT on m2 down to the two CL units and CM
```

A gradient that is linear in x or y moves C1, COFF and C2 by the same fraction, so their ratios do not change to first order. The dummy ring gives the outer core units neighbours drawn like the inner ones. What the placement does not cancel, and nothing here simulates: a gradient with curvature, edge effects beyond the ring, and any systematic difference between units that the kit's models do not carry. The model gives each unit a random mismatch draw only, and the row runs without mismatch.

## Routing

The virtual ground is on the top plates, which have the smaller stray capacitance. Each unit's top plate is contacted by an m4 strip over 20 % of its width, and a via4 takes it to an m5 strap over its column. The nine straps join an m5 bus in the gap above the top core row, and one strap carries VG out over the top dummy row. No drive net uses m4 or m5 inside the array.

Each bottom plate has an m3 tab below it, outside the capm, where a via2 drops to an m2 track under its column. Every net has its own track position, none under the VG strap, and the tracks run down under the plates of the units below, which shield them from the top plates, to m3 buses below the ring. OUT goes on down on m2 across the buses to the OUT loads. The VG load's plates are joined instead by m2 under the dummy ring (both side columns and the top row), because VGL floats at gain 48 and whatever couples into it reaches VG through the 2 pF of C4. Both plates of each dummy are tied to VSS on m4, and the ring is one VSS net.

Every port is labelled in the top cell: VG on m5 at the top edge, SENSE, OFFD and G12 on their buses, VGL on m2 at the bottom left, OUT on the m4 bar of the OUT loads, OUTL on its m3 bar, VSS on the ring. The cell is 208 by 188 um (39,001 um², signoff's figure).

![cistemp_pgacap](../cistemp_pgacap.png)

The picture is made by `make layout-png` from the layout of commit f9c1109.

## Extraction

Capacitance only, as signoff extracts it. Every unit carries 7.7 fF from its top plate's m4 to its own bottom plate (SENSE 368.6 fF over 48 units, OUT 7.68 fF, G12 23.08 fF over 3). That is Magic counting m4 over the m3 plate as coupling although the capm lies between them: its extraction rules put the MIM layers out of plane order on purpose, as the kit's tech file says. With the generator's full top pad the same term was 23.3 fF a unit, 4.6 %, so the contacts were narrowed to a 3.07 um strip. The term is equal in every unit, so it leaves the ratios, and it adds 1.5 % to every capacitor of the array in the channel benches. The extraction rules give the capm layer no coupling rule at all, so an m4 wire over the top plates is seen only through its sidewall coupling to the contact strips and its overlap with the m3 plates below, and its coupling to the capm itself is not extracted.

Stray capacitance to VSS and the substrate, from `signoff extract signoff/cistemp_pgacap.toml` on commit f9c1109, against the wire estimates that stood for the array in spice/cistemp_pga.spice before it was drawn:

| Net | Extracted | Estimate before |
|---|---|---|
| SENSE | 324 fF | 350 fF |
| VG | 76 fF | 150 fF |
| OUT | 17 fF, 3 fF of it CM's own contact strip | 200 fF |

Couplings that reach the ratios: SENSE to VGL 9.5 fF, OUT to VG 7.68 fF (the unit's own term), OUT to VGL 0 fF, G12 to VG 23.08 fF (three units' own term).

## The ratio bench

benches/pgacap.sp runs two copies of the extracted array, one in the gain-12 state and one in the gain-48 state, each with its virtual ground held at VREF by an ideal charge amplifier (gain 1e6, 1 pF feedback). The PGA's own switch block (cistemp_pgasw, from its schematic) drives G12, OFFD and the loads' plates from VDD as in the channel, with its reset switch on VREF so that its leakage stays out of the charges. SENSE and OUT step by 100 mV through 1 kOhm with 5 ns edges, and OFF switches COFF's drive from VSS to VREF through RO. Each charge is the amplifier's settled output step, divided by the settled step of its drive node. ratio_error_pct is the largest of the three errors against 12, 48 and 7.

| Corner | C1/C2 at gain 12 | C1/C2 at gain 48 | COFF/C2 at gain 48 | ratio_error_pct |
|---|---|---|---|---|
| tt | -0.0019 % | +0.0382 % | +0.0106 % | 0.0382 % |
| ss_cold | -0.0017 % | +0.0328 % | +0.0082 % | 0.0328 % |
| ff_hot | -0.0021 % | +0.0430 % | +0.0113 % | 0.0430 % |

From `signoff sim signoff/cistemp_pgacap.toml pgacap` at each corner on commit f9c1109. `signoff run signoff/cistemp_pgacap.toml` on its working tree ended SIGNOFF PASS (DRC in Magic and KLayout, LVS in netgen, the row, the planted fault). The gain-48 error is the 9.5 fF from SENSE to VGL, which reaches VG through C4 while VGL floats. The gain-12 error matches C2's units carrying 0.013 fF more top-to-bottom coupling each than the average C1 unit (G12 23.078 fF over three units against SENSE's 7.680 fF a unit). At ff_hot the figures move by at most 0.002 % when the charge amplifier's gain goes from 1e5 to 1e7, its feedback capacitor from 1 to 10 pF, or its shunt from 1e14 to 1e16 Ohm.

## Failures met on the way

- The first bench held VG with a gain of 1e8 and a 1e15 Ohm shunt, floated VGL and OUTL on 1e12 Ohm, and read 10 pF steps. Its output drifted by 10 uV/us with nothing moving, and the gain-48 error read 0.49 %, then 0.12 % to 0.47 % as the shunts changed. The numbers were the solver's, not the layout's. The bench now uses the values above and reads settled levels.
- signoff refused the first bench because it never used {vdd}, which the locked corners set. The array has no supply, and the locked row cannot carry a reason. The bench now drives the gain connections and COFF through the PGA's switch block from VDD, which is how the array is driven in the channel. A first try connected the block's reset switch to the held VG, and its leakage through the amplifier's 1e15 Ohm shunt put the output at 1,000 V. The same try had the block's OFF and GAIN pins swapped in the instance, so COFF never stepped.
- DRC failed once, on capm.11: the m3 bar joining the OUT loads' bottom plates lay 0.85 um below their capm, against 1.34 um for unrelated m3. It now lies 1.35 um below, reached by tabs from the plates.
- Narrowing the top contacts broke LVS: the dummies' m4 ties and the ring's links had been drawn to the full pad. They now run to the strip at the unit's centre.
- The first placement joined VGL on a bus beside SENSE below the ring, with VGL tracks down the corner columns. SENSE to VGL was 41.6 fF and the gain-48 error 0.142, 0.125 and 0.164 % at tt, ss_cold and ff_hot (the bench above on that layout), most of the ±0.2 %. Joining VGL under the dummy ring took it to 9.5 fF.
- With the array's wire estimates gone, the PGA loop at gain 48 with the ADC gate open had 57.6 deg at ff_hot. The fixed OUT load CM was added for it (doc/notes/pga_out_fixed_load.md).

## Planted fault

tests/faults/pgacap_out_over_vg.patch runs an m4 line from the fixed C2 unit's own bottom-plate strip up column 0, over the top plates of the three units above it and 0.6 um from their contact strips, to the gap under the VG bus. It is DRC clean and LVS clean, because the line belongs to OUT and touches nothing else. OUT then couples to VG outside C2, and pga_ratio reads -0.87, -0.77 and -0.98 % at tt, ss_cold and ff_hot. The extraction sees only the line's sidewall coupling to the contact strips, so on silicon the error would be larger. The signoff run above caught it.

From the geometry, and not tried, an OUT or drive line could not cross the virtual ground's network in other ways without DRC or LVS failing first: on m4 across the array it would run into the dummies' ties, on m5 into the VG straps, and m3 between the plates would break capm.11.

## In the channel

signoff/cistemp.toml gives cistemp_pgacap its layout key, so every channel bench simulates the extracted array, and spice/cistemp_pga.spice no longer carries the wire estimates of SENSE, VG and OUT. The array's wiring outside its ports, to the OTA and the switch block, is not estimated. With both arrays extracted, `signoff sim signoff/cistemp.toml function --corner tt` gave error_pct = 1.6485 %, against 1.6508 % with the PGA array from its schematic and its estimates (CI run of e32dcaf). In the CI run of commit 019a0fb every channel row is met, and every row but the spread, the kick recovery and the single-conversion noise at ff_hot is within a tenth of its margin of the CI run of e32dcaf (doc/datasheet.md gives the three).

A run with both arrays from their schematics (`signoff sim ... --schematic`) has neither array's wiring, and its settle bench misses at ss_cold with 0.106 °C, all of it at gain 48 and 45 °C. That comes from the DEM array: with the DEM array extracted and the PGA array from its schematic the bench reads 0.024 °C, and with both schematics and 324 fF put back on SENSE 0.113 °C (one-off runs at ss_cold on copies of commit 019a0fb).
