# Drawn schematics of the output stage and the bias cell

The output stage and the bias cell are now drawn in xschem, and `cells/output_stage.sch` and `cells/bias_cell.sch` are their source. The Makefile no longer writes a schematic from `cells/*.cir`.

The output stage reads from left to right. INP and INN pass the 25 ohm stoppers into the emitter followers, whose sinks hang below them, and FP and FN drive the two halves of the switching pair, drawn mirror-symmetric with four units a side. The back-terminations sit above the collectors and return to VBT, and OUTP and OUTN leave on the right. The cascoded tail is drawn under the pair, with the swing mirror and the floor device beside it and the cascode gate reference (XRGT, XMSD, XRGS and XCG) on its left.

The bias cell is drawn in two bands. The upper band holds the NB master with its cascode, start-up clamp and helper follower, then the VCAS tap over the VBN replica, the first stage of the error amplifier, the VBN reference with its own start-up clamp, the second stage, and the Miller followers with the VBN line driver. The lower band holds the VBT sink, from the Vbe multiplier that sets VTC and the pull-downs on the sink base (the ISWING tap and the Widlar sink) to the cascode base line and the four cascoded legs.

Every instance name, internal net name and device parameter is the one in the cell's `.cir` file, and the wire loads stay as `capa` instances with `lvs_ignore=open` on the nets they load. Connections are wires, except the supply rails and a few nets that run between groups, which use labels. In the output stage these are INN at the right-hand follower and VBN, NB and ISWING at their devices. In the bias cell they are NB, VBN, VCAS and NBDRV, ISWING at the tap, vbnf at the second tail, and the returns of the two Miller capacitors to ya and yb.

## Netlist match

These runs compare the drawn cells against the netlists that xschem wrote from the generated schematics at commit d1d9dc8, which are kept in `/work/runs/reference_netlists`. Each run must print "0 differences by name" and exit 0.

### output_stage

```
$ python3 tools/match_netlists.py /work/runs/reference_netlists/netlist/output_stage.spice build/netlist/output_stage.spice --cell output_stage --report build/match/output_stage.netlist.out
output_stage: netgen match (31 and 31 devices after netgen's merges); 37 and 37 instances, 0 differences by name
$ python3 tools/match_netlists.py /work/runs/reference_netlists/lvs/output_stage.spice build/lvs/output_stage.spice --cell output_stage --report build/match/output_stage.lvs.out
output_stage: netgen match (31 and 31 devices after netgen's merges); 37 and 37 instances, 0 differences by name
```

### bias_cell

```
$ python3 tools/match_netlists.py /work/runs/reference_netlists/netlist/bias_cell.spice build/netlist/bias_cell.spice --cell bias_cell --report build/match/bias_cell.netlist.out
bias_cell: netgen match (74 and 74 devices after netgen's merges); 74 and 74 instances, 0 differences by name
$ python3 tools/match_netlists.py /work/runs/reference_netlists/lvs/bias_cell.spice build/lvs/bias_cell.spice --cell bias_cell --report build/match/bias_cell.lvs.out
bias_cell: netgen match (71 and 71 devices after netgen's merges); 71 and 71 instances, 0 differences by name
```

## Chain check

With the output stage redrawn, `signoff run signoff/output_stage.toml` still ends in SIGNOFF PASS (DRC, LVS against the drawn layout, and the extracted stage_swing row). With both cells redrawn, the prbs bench at tt (`signoff sim signoff/leira_drive.toml prbs --corner tt --samples 0`) gives the figures it gave on the generated schematics.

| swing_vpp | rise_ps | fall_ps | dj_ps | crossing_pct |
|---|---|---|---|---|
| 0.69258 V | 8.8512 | 6.0251 | 0.23227 | 49.786 |
