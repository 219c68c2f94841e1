# Output stage layout

The output stage is the only drawn block of LEIRA-DRIVE. `layout/output_stage.tcl` places the kit's own PCells and draws straight metal between them in Magic, and `make layout` writes `build/layout/output_stage.gds`. The PCells come from KLayout's SG13_dev library, one KLayout process per cell (`tools/pcell.py`), and Magic reads them with `gds readonly true`, so their GDS is written back exactly as the kit drew it.

![Output stage layout](output_stage_layout.png)

The picture is drawn by `make layout-plot` (`tools/plot_layout.py`) from the GDS that `make layout` builds. The two large squares along the top are the VBT capacitors XCB1 and XCB2, the square over the mirror rows that reaches below the bottom bus is the cascode gate capacitor XCG, and the tall rectangle at the lower right is the damper capacitor XCD.

## Floorplan

The switching pair is one row of eight Nx=4 npn13G2 units in the order A B B A B A A B, where A is XQPA1 to XQPA4 (base FP, collector OUTN) and B is XQPB1 to XQPB4 (base FN, collector OUTP). Both sides have the same centroid, and the units share their substrate rings, so the pitch is 11.35 um. The followers sit at the two ends of the row, each above its two collector stoppers, its two Nx=8 sinks and their emitter resistors. The N half is the P half mirrored about the middle of the row.

The back-terminations XRTN and XRTP sit above the output buses, over pair units 3 and 4, with the Metal5 VBT bar across their upper heads. Directly above them, past the Metal5 VCC bar, are XCB1 and XCB2 (5 pF each, 57.7 um square). Their Metal5 bottom plates overlap the VCC bar, and a TopMetal1 tab from each top plate comes down over the VCC bar onto the VBT bar, so the path from each termination to its capacitor is a few microns long and about 9 um wide.

| Net | Route |
|---|---|
| OUTP, OUTN | Metal1 to Metal5 stack on each collector strip, a Metal5 strap up to a TopMetal1 bus above the row, one bus per side; a TopMetal1 tab on each bus for its back-termination |
| TAIL | Metal3 pad on each emitter band, a Metal4 strap down to a Metal4 plate, five Metal4 straps down over the cascode rows, a thin Metal2 drain bar in each cascode row, two narrow Metal3 straps on down to the floor devices |
| TS | thin Metal2 source bar in each cascode row, six Metal3 straps down through the mirror rows, Metal2 drain bar in each tail row |
| VGC | Metal2 from XRGT over the XMSD gate, Metal4 across to a Metal3 strap on the cascode gate bars, TopMetal1 tab onto the top plate of XCG |
| GS | Metal3 from the XMSD source bar down to XRGS |
| ISWING | Metal3 strap down the centre of the mirror rows to its pin above the bottom bus |
| FP, FN | follower emitter plate on Metal2, FP bus on Metal2 and FN bus on Metal3 under the row |
| VBT | Metal5 bar over the upper heads of both back-terminations, TopMetal1 tabs up to XCB1 and XCB2, a Metal4 line out to the right and down to XRD |
| VD | TopMetal1 tab from the lower end of XRD to the top plate of XCD |
| VCC | Metal5 straps from both follower collectors to a Metal5 bar along the top, the bottom plates of XCB1 and XCB2, a 1 um Metal5 drop from the P strap to XRGT |
| VSS | substrate-tie strips between the tail rows, Metal1 plates on the HBT ring contacts, Metal2 and Metal3 edges, bottom bus, the Metal5 bottom plates of XCG and XCD |

The tail is built from 10-finger lv NMOS units (w = 20 um, ng = 10) in two arrays under the pair, both centred on the pair's axis at x = 42.5 um. Directly under the Metal4 tail plate are five cascode rows, each with ten XMSC units (l = 0.13 um) between two dummies. Below them is the swing mirror, 12 rows by 7 columns of the l = 0.5 um unit, whose outer columns are dummies. One row holds the master XMSR in the centre, the floor devices XMSF on either side of it and two more dummies, and the other eleven rows hold the 55 tail units of XMST. We cannot centre that row exactly, because eleven full rows do not split evenly, so it is the sixth of twelve with five tail rows above it and six below. Every row of both arrays has a substrate tie strip below it.

In a cascode row the sources land on a thin Metal2 TS bar at the bottom of the fingers and the drains on a thin TAIL bar at the top, so neither bar runs over the other net's fingers. Straps run over the gaps between the units, TAIL and TS in turn from the centre out, so every unit has one of each beside it. The five TAIL straps are on Metal4 and rise straight into the tail plate. The six TS straps are on Metal3 and run down through every tail row of the mirror, whose Metal2 drain bars reach out over the dummies to the two outer straps. The floor devices drain into TAIL through two 0.6 um Metal3 straps that continue the second and fourth TAIL straps down to the master row. This keeps TAIL inside the five cascode rows, and the long wiring through the mirror is on TS, where capacitance matters much less.

The cascode gate is biased from a small group beside the P sinks. XRGT (5 kohm, 19.19 um long) hangs from a Metal5 drop off the P follower's collector strap, XMSD is one cascode unit between two dummies, and XRGS (1.2 kohm) takes GS to the VSS line. XCG (5 pF, 57.7 um square) is placed over the mirror rows. Its Metal5 bottom plate lands on the bottom VSS bus through Via3 and Via4, and its TopMetal1 top plate reaches VGC through a tab on the left.

The damper sits in the corner under the N sinks, which the mirrored half leaves empty because the cascode gate group is on the P side only. XRD is the same 5 kohm rppd as XRGT, fed from the VBT bar by a 0.6 um Metal4 line, and XCD (23 um by 53 um) has its Metal5 bottom plate on the bottom VSS bus. Its position does not matter electrically, because XRD is in series with it.

### Substrate contacts

Every HBT ring of the kit's npn13G2 cell is p+ Activ with no contacts, so the script paints a row of substrate contacts into the rings:

- the pair: along the bottom side of the whole row, which crosses all eight rings, and up the outer side of each end unit;
- each follower: up its side that faces the pair;
- each sink: up its side that faces its emitter resistor.

The pair and follower contacts of each half share a Metal1 plate in the 2 um gap between the follower ring and the end pair unit. The plate goes down to a Metal2 extension of the VSS line beside the sinks. Each sink's contacts reach the lower, VSS end of its own emitter resistor on Metal1. Each of the 14 rings now has 17 to 33 contacts in its own ring, where the nearest tie used to be 11.6 to 28 um away.

## Back-terminations

XRTP and XRTN are rppd 10 um wide and 1.655 um long (50 ohm). Each head carries a stack of Via1 to Via4, 9.8 um by 1.3 um and centred on the head's contact bar, with Metal1 to Metal5 around it. Each via level holds three rows of 24 cuts. The middle row sits over the contact bar, one row sits outside it and one sits over the end of the resistor body, so Metal1 carries current into the bar from both of its long edges. The lower (output) head of XRTP has 22 TopVia1 cuts straight onto a TopMetal1 tab of the OUTP bus. XRTN reaches the OUTN bus through a 9.9 um Metal5 drop under the OUTP bus, and its own 22 TopVia1 cuts land on a tab of the OUTN bus. Neither termination shares a via with a collector strap. The upper heads sit under the VBT bar, which is Metal5 21 um wide, so their current goes straight up into it.

We could not add contact rows to the rppd heads. The kit's rule Rppd.c sets the space from SalBlock to a contact on an rppd head at exactly 0.20 um (minimum and maximum), so only one row fits, and the kit's PCell draws it as a contact bar across the full width. The contact bar belongs to the resistor, so it is covered by the rppd's own rating.

## Current ratings

The ratings are the maximum current densities of the SG13G2 Process Specification (Rev. 1.2), section 2.15, given for 11 years at 105 C, and section 2.8 for rppd.

For each back-termination path, from its output bus to the VBT bar:

| Element | Rating | Drawn | Path rating |
|---|---|---|---|
| TopMetal1 output bus | 15 mA/um | 1.64 um | 24.6 mA |
| TopMetal1 tab on the bus | 15 mA/um | 10.4 um | 157 mA |
| TopVia1 array, one per termination | 1.4 mA per via | 22 vias | 30.8 mA |
| Metal5 drop (XRTN) and head plate (XRTP) | 2 mA/um | 9.9 um | 19.8 mA |
| Via4, Via3, Via2 and Via1 on each head | 0.4 mA per via | 72 vias at each level | 28.8 mA |
| Metal2, Metal3 and Metal4 on each head | 2 mA/um | 9.9 um | 19.8 mA |
| Metal1 on each head | 1 mA/um | 9.9 um on each long edge of the contact bar | 19.8 mA |

The path is therefore rated 19.8 mA, set by the 9.9 um of Metal1 to Metal5 on the heads and the drop. The resistor itself (section 2.8, IMRPPD, 1.2 mA/um) is rated 12 mA at 10 um, which stays lower than the path. The worst back-termination current must come from the whole chain, at every corner, in both data states and at both ends of ISWING. It is taken from the chain's ratings bench, not from the `output_stage` bench, whose VBT sink is an ideal 4 mA. In the last `signoff run signoff/leira_drive.toml` the worst was 10.53 mA, at fast_cold with ISWING at 0.40 mA and IREF at 110 uA (output stage extracted, other blocks schematic), against the path's 19.8 mA and the resistor's 12 mA.

For the rest of the stage:

| Item | Rating | Worst current | Drawn |
|---|---|---|---|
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
| Sink emitter resistor XRSP1, XRSP2, XRSN1 or XRSN2 (section 2.8) | 1.2 mA/um | 4.65 mA at slow_hot, IREF at 110 uA | 4.5 um, 5.4 mA |
| Via1 on each head of a sink emitter resistor | 0.4 mA per via | 4.65 mA | two rows, 20 vias on the emitter head and 22 on the VSS head, 8 mA |
| Metal2 and Metal3 from a sink's emitter plate to its resistor | 2 mA/um | 4.65 mA | 1.42 um on each layer, 5.7 mA |
| Metal2 from the VSS head of a sink emitter resistor to the VSS line | 2 mA/um | 4.65 mA | 2.75 um, 5.5 mA |

Note that the collector straps no longer carry back-termination current, because each termination has its own TopVia1 array.

### Sink emitter resistors

Every follower current is two Nx=8 sinks on VBN, and each sink has its own 50 ohm rppd emitter resistor. Every VBN current scales with IREF, so these resistors carry the most at slow_hot with IREF 10% high. At 4 um by 0.5 um they reached 1.168 mA/um in the last `signoff run signoff/leira_drive.toml`, and mismatch of the sinks can add up to about 8% in a 30-sample run, which takes them past the kit's 1.2 mA/um. They are now 4.5 um wide, which rates them for 5.4 mA.

The length was chosen for the same resistance. An operating point of the kit's rppd alone, with 0.2 V across each device at res typical, gave these figures:

| Device | 27 C | 105 C |
|---|---|---|
| 4 um by 0.5 um, as drawn before | 49.91 ohm | 49.12 ohm |
| 4.5 um by 0.59 um | 49.56 ohm (-0.70%) | 48.94 ohm (-0.37%) |
| 4.5 um by 0.595 um, as drawn | 49.84 ohm (-0.12%) | 49.23 ohm (+0.23%) |
| 4.5 um by 0.6 um | 50.13 ohm (+0.45%) | 49.52 ohm (+0.82%) |

The wider resistor grows to the right, towards the VSS line. Its emitter head's Metal2 therefore stops 0.3 um short of that line, and the last 0.3 um of the head has no via. One Via1 row on each head was rated for less than the resistor, and so was the 0.92 um Metal2 link from the sink's emitter plate. Each head now has two Via1 rows over Metal1 that runs out past its contact bar, and the link is 1.42 um of Metal2 with Metal3 over it, joined by Via2 along its length. The VSS head's Metal2 reaches the VSS line 2.75 um tall, which rates it for 5.5 mA, and its top edge stays 0.25 um below the link. Both are wider than 0.39 um and run side by side for 4.2 um, so the kit's rule M2.e asks for at least 0.24 um there.

The worst current in the table is from `signoff sim signoff/leira_drive.toml ratings --corner slow_hot --samples 0` on this layout (output stage extracted, other blocks schematic, no mismatch). Its operating points give 0.8415, 0.9371 and 1.0332 mA/um in the emitter resistors at IREF 90, 100 and 110 uA. The 4.65 mA at 110 uA plus 8% is 5.0 mA, within the resistor's 5.4 mA. The same run names the offset servo's XRIA and XRIB as the densest rppd of the chain, at 0.9147, 1.0172 and 1.1200 mA/um.

## VBT as a common-mode ground

The back-terminations return to VBT, whose DC level is set by the sink in the bias cell, so that H_out follows temperature and ISWING. The sink alone left VBT with a few femtofarads, so the outputs saw no termination in common mode. In the trial run described below, the layout before this change gave a largest |Scc22| of +0.34 dB at tt and +0.39 dB at slow_cold, which is a small gain rather than a loss. XCB1 and XCB2 put 10 pF from VBT to VCC (9 pF at the kit's low cmim corner, where the area capacitance is 0.9 of typical). The DC path of VBT is unchanged.

The capacitors alone left the outputs slightly active in common mode from DC to about 13 MHz (|Scc22| up to +0.017 dB at slow_cold). The npn13G2 model heats itself, and its current gain falls as it warms. A higher collector voltage therefore takes a little current away from the pair's collectors at a fixed tail current, which is a negative conductance of about -7.4 uS per side at tt. Splitting VBT from the bias cell in a trial deck showed that the sink itself is a positive 0.86 uS, so the negative part is in the pair. At 10 MHz the 10 pF still has about 3 kohm of reactance in common mode, so the 50 ohm terminations add almost no real part. XRD (5 kohm) and XCD (1.8 pF) in series from VBT to VSS add about 50 uS of conductance at 10 MHz and nothing at DC.

These figures come from a trial ac run of the chain (output stage extracted, no mismatch). It drives each output from a 50 ohm port returned to VCC, in place of the bench's 50 ohm load, keeps the pads and modulator segments of `benches/fixture.inc`, and has no row in any configuration.

| Corner | Common-mode return loss, 1 to 12.5 GHz | Largest \|Scc22\|, 10 MHz to 40 GHz | Largest \|Sdd22\|, 10 MHz to 40 GHz |
|---|---|---|---|
| tt | 7.97 dB | -0.020 dB | -1.37 dB |
| slow_cold | 7.32 dB | -0.010 dB | -1.36 dB |
| slow_hot | 7.39 dB | -0.023 dB | -1.61 dB |
| fast_cold | 8.33 dB | -0.016 dB | -1.25 dB |
| fast_hot | 8.26 dB | -0.016 dB | -1.42 dB |

The worst of the common-mode return loss is at 12.5 GHz, where the capacitor's path and the pair's collector capacitance take over. With the modulator segments left out (reference plane at the pads), the common-mode return loss in the band is at least 8.87 dB.

## Netlist changes for the layout

Three things in the output stage's netlist were changed for the drawing. All three keep the circuit the same apart from the parasitics that the model scales with the device.

- XQPA1/XQPA2 and XQPB1/XQPB2 (Nx=8 each) became XQPA1 to XQPA4 and XQPB1 to XQPB4 (Nx=4 each), so that the pair can be drawn as a common centroid of separate units. The emitter area per side is unchanged at 16 stripes. The kit's model scales the collector-substrate capacitance as Nx to the power 0.8, so four Nx=4 units carry about 2.4 fF more per side than two Nx=8 units.
- XRTP and XRTN went from 8 um by 1.27 um to 10 um by 1.655 um. Both give 50 ohm with the kit's contact resistance, and the wider one is rated for 12 mA.
- XRSP1, XRSP2, XRSN1 and XRSN2 went from 4 um by 0.5 um to 4.5 um by 0.595 um, as described under the sink emitter resistors above.

The kit allows at most 5625 um2 of MIM in one device (rule MIM.g), so the 10 pF on VBT is two devices, XCB1 and XCB2. The estimated wire loads (Cw lines) are gone, because every bench of `signoff/leira_drive.toml` now simulates the extracted stage.

## Extracted capacitance

`signoff extract signoff/output_stage.toml` gives a capacitance-only netlist in `build/extracted/output_stage.spice`, and `signoff run signoff/output_stage.toml` writes the same one to `build/signoff/output_stage/netlists/`. The figures below are from the last sign-off run, which found 1366 fF of wiring in all. The nets that set the bandwidth:

| Net | Total | Largest parts |
|---|---|---|
| OUTP | 42 fF | 16 fF to VSS, 11 fF to TAIL, 9 fF to OUTN, 4 fF to VBT |
| OUTN | 39 fF | 15 fF to VSS, 12 fF to TAIL, 9 fF to OUTP, 3 fF to VBT |
| FP | 35 fF | 15 fF to VSS, 6 fF to TAIL, 6 fF to VCC |
| FN | 37 fF | 13 fF to VSS, 10 fF to TAIL, 6 fF to VCC |
| TAIL | 267 fF | 145 fF to TS, 50 fF to VSS, 30 fF to VGC |
| TS | 496 fF | 266 fF to VSS, 145 fF to TAIL, 59 fF to ISWING |

The new back-termination path added about 4.5 fF to each output, of which about 1.5 fF lies between OUTP and OUTN, where the XRTN drop passes under the OUTP bus. Before it, OUTP and OUTN had 37 and 35 fF.

Most of the output-to-tail part is the kit's own collector strip beside the emitter band of each unit. The first drawing had 2.5 um output buses 1.7 um apart and a Metal3 tail bar along the whole row. That gave 47 fF per output with 13 fF between OUTP and OUTN, and the driver's bandwidth at tt was 16.7 GHz. Narrowing and separating the buses and cutting the tail bar back to a pad per unit brought it to 17.2 GHz.

TAIL to TS loads TAIL just as TAIL to VSS does, because TS sits at the cascode's source and moves very little. Before the cascode, TAIL had 250 fF, of which 153 fF to VSS and 55 fF to ISWING lay inside the mirror rows. Most of the 267 fF now lies inside the cascode units themselves. The l = 0.13 um unit has its fingers on a 0.51 um pitch, against 0.88 um in the l = 0.5 um unit, so each drain finger's Metal1 couples more strongly to the source fingers beside it. A trial extraction with the sources taken straight down to the tie strips, as in the mirror rows, still gave 269 fF. Our first drawing of the cascode had 0.6 um bars across the middle of the fingers and the TAIL straps on Metal3, and gave 297 fF. Moving the bars to the ends of the fingers and the straps up to Metal4 brought it to 266 fF.

## Verification

`signoff run signoff/output_stage.toml` runs DRC in the kit's KLayout deck, LVS in Magic and netgen, the extraction, the `output_stage` bench on the extracted netlist at tt, slow_cold and fast_hot, and the planted fault. The kit's deck checks the wide-metal spacing rules M1.e, M1.f, Mn.e and Mn.f as a separation between the metal and its own wide part, which finds nothing between two lines that are both wide. `make layout-rules` (`tools/metal_space_rules.py`, part of `make test`) checks those rules on the drawn stage in its place and finds no violation. Its test draws a copy with the planted slip `tests/cases/sink_vss_strip_close.patch`, which puts the VSS strip of each sink emitter resistor 0.23 um under the link, and the check reports M2.e at the four places. The bench drives the stage through 62.5 ohm per side with 0.25 V per side just below VCC, as the middle limiter does, and loads each output with 50 ohm to VCC and 150 fF. ISWING is 0.52 mA, VBT sinks 4 mA, and NB and VBN come from one diode-connected unit of each line.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| stage_swing, per side | at least 0.5 V | 0.686 V | 0.674 V | 0.688 V |

These are from the `signoff run signoff/output_stage.toml` in `.ci/run` on a clean clone of the layout with the redrawn VSS strips of the sink emitter resistors, which ended in SIGNOFF PASS with no DRC errors and an LVS match of 41 devices and 10 ports. The run before that redraw gave the same three figures. The same bench on the schematic netlist, run through a copy of this configuration with no layout, gave the swing within 0.2 mV at every corner before the VBT capacitors were added. It was not repeated since.

The planted fault `tests/cases/output_stage_bt_via.patch` leaves out the Via1 rows on the OUTP head of XRTP. LVS then finds that OUTP lacks one rppd end and that the resistor's end is a net of its own.

The chain was run on the new extraction with `signoff sim signoff/leira_drive.toml BENCH --corner C --samples 0` (output stage extracted, other blocks on their schematics). The "before" column is the same command on the layout as it was before the VBT capacitors and the new termination path. The single-ended crossing and the common-mode excursion were read from the prbs bench's own waveform over its measured PRBS7 period: the crossing is where OUTP meets OUTN, as a fraction of OUTP's settled swing, and the excursion is the peak-to-peak of (OUTP + OUTN) / 2.

| Bench and corner | Figure | Before | Now | Limit |
|---|---|---|---|---|
| prbs, tt | swing per side | 0.6926 V | 0.6926 V | at least 0.5 V |
| prbs, tt | rise and fall, 20 to 80% | 8.85 and 6.03 ps | 10.07 and 5.91 ps | at most 16 ps |
| prbs, tt | deterministic jitter | 0.232 ps | 0.237 ps | at most 6 ps |
| prbs, tt | differential eye crossing | 49.8% | 49.8% | |
| prbs, tt | single-ended eye crossing of OUTP | 65.3% | 61.3% | |
| prbs, tt | common-mode excursion, peak to peak | 167 mV | 152 mV | |
| prbs, slow_hot | swing per side | 0.6785 V | 0.6786 V | at least 0.5 V |
| prbs, slow_hot | rise and fall, 20 to 80% | 10.2 and 7.60 ps | 11.6 and 7.43 ps | at most 16 ps |
| ac, slow_hot | differential bandwidth | 18.07 GHz | 17.88 GHz | at least 14 GHz |
| ac, slow_hot | input return loss to 12.5 GHz | 11.22 dB | 11.22 dB | at least 10 dB |

After the sink emitter resistors were widened, the same ac command at slow_hot gave 17.87 GHz of bandwidth and 11.22 dB of input return loss. The prbs rows were not run again for that change.

The slow_hot "before" figures of the prbs bench are those of the last full sign-off run in `README.md`. The rise at tt got 1.2 ps slower, well inside the limit. Most of the common-mode excursion and of the offset in the single-ended crossing remains. We think they come from the unequal edges of the open-collector pair, which pulls an output down faster than the terminations pull it up, and a common-mode termination cannot remove that. This was not checked further.
