# Drawn schematics, part a

The input stage, middle limiter, crossing-shift pair and offset servo are drawn in xschem, wire by wire, and each `cells/NAME.sch` is now the source of its cell. The drawings keep every instance name, internal net name and device parameter of the earlier cells, so the seed, probe lists, ladder report and layout checks still find what they refer to. Wire loads stay on the page as `capa` instances with `lvs_ignore=open`, so they appear in `build/netlist` and drop out of `build/lvs`.

## Netlist match

These results compare the drawn cells against the netlists that xschem wrote from the generated schematics at commit d1d9dc8. `tools/match_netlists.py` runs netgen on the two netlists for the topology, then compares every instance's nodes, model and parameters by name. A cell passes when both the simulation netlist and the LVS netlist give "0 differences by name" and the tool exits with 0.

### input_stage

```
python3 tools/match_netlists.py /work/runs/reference_netlists/netlist/input_stage.spice build/netlist/input_stage.spice --cell input_stage --report build/match/input_stage.netlist.out
input_stage: netgen match (20 and 20 devices after netgen's merges); 22 and 22 instances, 0 differences by name

python3 tools/match_netlists.py /work/runs/reference_netlists/lvs/input_stage.spice build/lvs/input_stage.spice --cell input_stage --report build/match/input_stage.lvs.out
input_stage: netgen match (16 and 16 devices after netgen's merges); 18 and 18 instances, 0 differences by name
```

### mid_limiter

```
python3 tools/match_netlists.py /work/runs/reference_netlists/netlist/mid_limiter.spice build/netlist/mid_limiter.spice --cell mid_limiter --report build/match/mid_limiter.netlist.out
mid_limiter: netgen match (28 and 28 devices after netgen's merges); 36 and 36 instances, 0 differences by name

python3 tools/match_netlists.py /work/runs/reference_netlists/lvs/mid_limiter.spice build/lvs/mid_limiter.spice --cell mid_limiter --report build/match/mid_limiter.lvs.out
mid_limiter: netgen match (22 and 22 devices after netgen's merges); 30 and 30 instances, 0 differences by name
```

### xshift_pair

```
python3 tools/match_netlists.py /work/runs/reference_netlists/netlist/xshift_pair.spice build/netlist/xshift_pair.spice --cell xshift_pair --report build/match/xshift_pair.netlist.out
xshift_pair: netgen match (10 and 10 devices after netgen's merges); 10 and 10 instances, 0 differences by name

python3 tools/match_netlists.py /work/runs/reference_netlists/lvs/xshift_pair.spice build/lvs/xshift_pair.spice --cell xshift_pair --report build/match/xshift_pair.lvs.out
xshift_pair: netgen match (8 and 8 devices after netgen's merges); 8 and 8 instances, 0 differences by name
```

### offset_servo

```
python3 tools/match_netlists.py /work/runs/reference_netlists/netlist/offset_servo.spice build/netlist/offset_servo.spice --cell offset_servo --report build/match/offset_servo.netlist.out
offset_servo: netgen match (20 and 20 devices after netgen's merges); 36 and 36 instances, 0 differences by name

python3 tools/match_netlists.py /work/runs/reference_netlists/lvs/offset_servo.spice build/lvs/offset_servo.spice --cell offset_servo --report build/match/offset_servo.lvs.out
offset_servo: netgen match (18 and 18 devices after netgen's merges); 34 and 34 instances, 0 differences by name
```

## Chain at tt

With the drawn cells in place, the prbs bench at tt (`signoff sim signoff/leira_drive.toml prbs --corner tt --samples 0`) gives the same figures as the generated cells did.

| Result | Value |
|---|---|
| swing_vpp | 0.69258 V |
| rise_ps | 8.8512 ps |
| fall_ps | 6.0251 ps |
| dj_ps | 0.23227 ps |
| crossing_pct | 49.786 % |
| bit_errors | 0 |
