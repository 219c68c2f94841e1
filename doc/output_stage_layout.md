# Output stage layout

The output stage is the only drawn block of LEIRA-DRIVE. `layout/output_stage.tcl` places the kit's own PCells and draws straight metal between them in Magic, and `make layout` writes `build/layout/output_stage.gds`. The PCells come from KLayout's SG13_dev library, one KLayout process per cell (`tools/pcell.py`), and Magic reads them with `gds readonly true`, so their GDS is written back exactly as the kit drew it.

![Output stage layout](output_stage_layout.png)

The picture is drawn by `make layout-plot` (`tools/plot_layout.py`) from the GDS that `make layout` builds. The large outlined square over the mirror rows, reaching below the bottom bus, is the 5 pF MIM capacitor XCG.

## Floorplan

The switching pair is one row of eight Nx=4 npn13G2 units in the order A B B A B A A B, where A is XQPA1 to XQPA4 (base FP, collector OUTN) and B is XQPB1 to XQPB4 (base FN, collector OUTP). Both sides have the same centroid, and the units share their substrate rings, so the pitch is 11.35 um. The followers sit at the two ends of the row, each above its two collector stoppers, its two Nx=8 sinks and their emitter resistors. The N half is the P half mirrored about the middle of the row.

| Net | Route |
|---|---|
| OUTP, OUTN | Metal1 to Metal5 stack on each collector strip, a Metal5 strap up to a TopMetal1 bus above the row, one bus per side |
| TAIL | Metal3 pad on each emitter band, a Metal4 strap down to a Metal4 plate, five Metal4 straps down over the cascode rows, a thin Metal2 drain bar in each cascode row, two narrow Metal3 straps on down to the floor devices |
| TS | thin Metal2 source bar in each cascode row, six Metal3 straps down through the mirror rows, Metal2 drain bar in each tail row |
| VGC | Metal2 from XRGT over the XMSD gate, Metal4 across to a Metal3 strap on the cascode gate bars, TopMetal1 tab onto the top plate of XCG |
| GS | Metal3 from the XMSD source bar down to XRGS |
| ISWING | Metal3 strap down the centre of the mirror rows to its pin above the bottom bus |
| FP, FN | follower emitter plate on Metal2, FP bus on Metal2 and FN bus on Metal3 under the row |
| VBT | back-terminations above the output buses, joined by a Metal5 bar |
| VCC | Metal5 straps from both follower collectors to a Metal5 bar along the top, a 1 um Metal5 drop from the P strap to XRGT |
| VSS | substrate-tie strips between the tail rows, Metal2 and Metal3 edges, bottom bus, the Metal5 bottom plate of XCG |

The tail is built from 10-finger lv NMOS units (w = 20 um, ng = 10) in two arrays under the pair, both centred on the pair's axis at x = 42.5 um. Directly under the Metal4 tail plate are five cascode rows, each with ten XMSC units (l = 0.13 um) between two dummies. Below them is the swing mirror, 12 rows by 7 columns of the l = 0.5 um unit, whose outer columns are dummies. One row holds the master XMSR in the centre, the floor devices XMSF on either side of it and two more dummies, and the other eleven rows hold the 55 tail units of XMST. We cannot centre that row exactly, because eleven full rows do not split evenly, so it is the sixth of twelve with five tail rows above it and six below. Every row of both arrays has a substrate tie strip below it.

In a cascode row the sources land on a thin Metal2 TS bar at the bottom of the fingers and the drains on a thin TAIL bar at the top, so neither bar runs over the other net's fingers. Straps run over the gaps between the units, TAIL and TS in turn from the centre out, so every unit has one of each beside it. The five TAIL straps are on Metal4 and rise straight into the tail plate. The six TS straps are on Metal3 and run down through every tail row of the mirror, whose Metal2 drain bars reach out over the dummies to the two outer straps. The floor devices drain into TAIL through two 0.6 um Metal3 straps that continue the second and fourth TAIL straps down to the master row. This keeps TAIL inside the five cascode rows, and the long wiring through the mirror is on TS, where capacitance matters much less.

The cascode gate is biased from a small group beside the P sinks. XRGT (5 kohm, 19.19 um long) hangs from a Metal5 drop off the P follower's collector strap, XMSD is one cascode unit between two dummies, and XRGS (1.2 kohm) takes GS to the VSS line. XCG (5 pF, 57.7 um square) is placed over the mirror rows. Its Metal5 bottom plate lands on the bottom VSS bus through Via3 and Via4, and its TopMetal1 top plate reaches VGC through a tab on the left.

## Current ratings

Metal and resistor widths follow the maximum current densities of the SG13G2 Process Specification (Rev. 1.2), which are given for 11 years at 105 C.

| Item | Rating | Worst current | Drawn |
|---|---|---|---|
| Back-termination rppd (section 2.8, IMRPPD) | 1.2 mA/um | 8.9 mA DC on the high side | 10 um wide, 12 mA |
| TopMetal1 output bus (section 2.15) | 15 mA/um | 27 mA, the whole tail | 1.64 um, 24 mA |
| Metal5 collector strap, per unit | 2 mA/um | 6.75 mA, a quarter of the tail | 4.2 um, 8.4 mA |
| TopVia1 on each collector strap | 1.4 mA per via | 6.75 mA | 5 vias, 7 mA |
| Metal4 tail strap, per unit | 2 mA/um | 6.75 mA | 5.1 um |
| Metal4 TAIL strap over the cascode rows | 2 mA/um | 5.7 mA, ten cascode units and one floor device | 2.9 um, 5.8 mA |
| Via2 and Via3 under a TAIL strap, per cascode row | 0.4 mA per via | 1.5 mA in the bottom row, 1.04 mA in the others | 7 vias each, 2.8 mA |
| Metal3 TS strap | 2 mA/um | about 5.7 mA in the four inner straps, where the mirror hands over to the cascode | 3 um, 6 mA |
| Metal2 TAIL and TS bars in a cascode row | 2 mA/um | 0.52 mA, one cascode unit's current to the strap beside it | 0.35 um, 0.7 mA |
| Metal3 strap to the floor devices | 2 mA/um | 0.5 mA | 0.6 um, 1.2 mA |
| Metal2 TS drain bar in a tail row | 2 mA/um | 0.5 mA, one tail unit | 0.8 um, 1.6 mA |

The back-termination currents come from the `output_stage` bench, which prints them beside the swing. In the last `signoff run signoff/output_stage.toml` they were 8.85 mA at tt, 8.92 mA at slow_cold and 8.71 mA at fast_hot. The side that is high carries the current, and the conducting side carries about 5 mA in the other direction.

## Netlist changes for the layout

Two things in the output stage's netlist were changed for the drawing. Both keep the circuit the same apart from the parasitics that the model scales with the device.

- XQPA1/XQPA2 and XQPB1/XQPB2 (Nx=8 each) became XQPA1 to XQPA4 and XQPB1 to XQPB4 (Nx=4 each), so that the pair can be drawn as a common centroid of separate units. The emitter area per side is unchanged at 16 stripes. The kit's model scales the collector-substrate capacitance as Nx to the power 0.8, so four Nx=4 units carry about 2.4 fF more per side than two Nx=8 units.
- XRTP and XRTN went from 8 um by 1.27 um to 10 um by 1.655 um. Both give 50 ohm with the kit's contact resistance, and the wider one is rated for 12 mA.

The estimated wire loads (Cw lines) are gone, because every bench of `signoff/leira_drive.toml` now simulates the extracted stage.

## Extracted capacitance

`signoff extract signoff/output_stage.toml` gives a capacitance-only netlist in `build/extracted/output_stage.spice`, and `signoff run signoff/output_stage.toml` writes the same one to `build/signoff/output_stage/netlists/`. The figures below are from the last sign-off run, which found 1246 fF of wiring in all. The nets that set the bandwidth:

| Net | Total | Largest parts |
|---|---|---|
| OUTP | 37 fF | 16 fF to VSS, 11 fF to TAIL, 8 fF to OUTN |
| OUTN | 35 fF | 14 fF to VSS, 12 fF to TAIL, 8 fF to OUTP |
| FP | 34 fF | 14 fF to VSS, 6 fF to TAIL, 6 fF to VCC |
| FN | 36 fF | 13 fF to VSS, 10 fF to TAIL, 6 fF to VCC |
| TAIL | 266 fF | 145 fF to TS, 49 fF to VSS, 30 fF to VGC |
| TS | 496 fF | 266 fF to VSS, 145 fF to TAIL, 59 fF to ISWING |

Most of the output-to-tail part is the kit's own collector strip beside the emitter band of each unit. The first drawing had 2.5 um output buses 1.7 um apart and a Metal3 tail bar along the whole row. That gave 47 fF per output with 13 fF between OUTP and OUTN, and the driver's bandwidth at tt was 16.7 GHz. Narrowing and separating the buses and cutting the tail bar back to a pad per unit brought it to 17.2 GHz.

TAIL to TS loads TAIL just as TAIL to VSS does, because TS sits at the cascode's source and moves very little. Before the cascode, TAIL had 250 fF, of which 153 fF to VSS and 55 fF to ISWING lay inside the mirror rows. Most of the 266 fF now lies inside the cascode units themselves. The l = 0.13 um unit has its fingers on a 0.51 um pitch, against 0.88 um in the l = 0.5 um unit, so each drain finger's Metal1 couples more strongly to the source fingers beside it. A trial extraction with the sources taken straight down to the tie strips, as in the mirror rows, still gave 269 fF. Our first drawing of the cascode had 0.6 um bars across the middle of the fingers and the TAIL straps on Metal3, and gave 297 fF. Moving the bars to the ends of the fingers and the straps up to Metal4 brought it to 266 fF.

## Verification

`signoff run signoff/output_stage.toml` runs DRC in the kit's KLayout deck, LVS in Magic and netgen, the extraction, the `output_stage` bench on the extracted netlist at tt, slow_cold and fast_hot, and the planted fault. The bench drives the stage through 62.5 ohm per side with 0.25 V per side just below VCC, as the middle limiter does, and loads each output with 50 ohm to VCC and 150 fF. ISWING is 0.52 mA, VBT sinks 4 mA, and NB and VBN come from one diode-connected unit of each line.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| stage_swing, per side | at least 0.5 V | 0.685 V | 0.674 V | 0.688 V |

These are from the last `signoff run signoff/output_stage.toml`, which ended in SIGNOFF PASS with no DRC errors and an LVS match of 37 devices and 10 ports. The same bench on the schematic netlist, run through a copy of this configuration with no layout, gives the swing within 0.2 mV at every corner, so the swing follows the circuit and not the wiring. Before the cascode it was 0.699 V, 0.660 V and 0.717 V.

The planted fault `tests/cases/output_stage_bt_via.patch` leaves out the Via1 row on the OUTP end of XRTP. LVS then finds that OUTP lacks one rppd end and that the resistor's end is a net of its own.
