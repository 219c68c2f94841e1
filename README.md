# LEIRA-DRIVE

LEIRA-DRIVE is a 25 Gb/s NRZ limiting modulator driver for the transmitter of an optical link, delivered as transistor-level IP on IHP SG13G2. It takes 200 to 600 mVppd (300 mVppd nominal) at its matched 50 ohm inputs and drives 1.0 Vppd, 0.5 Vpp or more per side, into 50 ohm per side from one supply of 2.375 to 2.625 V, over -40 to 105 C. A small crossing-shift pair moves the eye crossing by injecting a DC offset into the middle limiter's loads, ahead of the last limiting stage. An offset servo holds the input stage's output at zero average offset, so that device mismatch does not move the crossing.

```
 INP/INN ─► input stage ─► middle limiter ────────► output stage ─► OUTP/OUTN
 50 ohm to    npn pair,  ▲  followers, npn pair  ▲   followers,        50 ohm rppd
 VTERM        100 ohm    │  with npn cascodes,   │   npn pair,         back-terminations
              loads      │  50 ohm loads, RC     │   cascoded tail,    to VBT
                         │  degenerated tails    │   50 x ISWING
                         │       │ FP/FN         │
              offset servo ◄─────┘               │  senses the follower outputs, injects into the input loads
 XCP/XCN ─► crossing-shift pair ─────────────────┘  offset current into the middle loads
 IREF ────► bias cell ─► NB (MOS gate line), VBN (npn base line), VCAS (cascode bases), VBT sink
 ISWING ──► output tail mirror, and a tap in the bias cell that sets the VBT sink
```

The output stage is drawn in Magic from the kit's PCells, and every bench of the driver simulates its extracted netlist (`doc/output_stage_layout.md`). The other five blocks are schematics with estimated wire loads. There is no logic in the IP. Every control is an analog current or voltage, so no OpenROAD flow applies and there is no logic fault to plant.

## Ports

| Port | Direction | Nominal | Notes |
|---|---|---|---|
| VCC, VSS | supply | 2.5 V, 0 | 2.375 to 2.625 V |
| INP, INN | in | 300 mVppd at the pins | stated range 200 to 600 mVppd; 50 ohm each to VTERM (VCC - 0.2 V), AC-coupled in the benches |
| OUTP, OUTN | out | 0.66 Vpp per side at tt (prbs bench, `signoff run` below, output stage extracted) | open collectors with 50 ohm back-terminations to VBT, which 10 pF holds as an AC ground for common mode; OUTP is in phase with INP |
| ISWING | in | 0.52 mA into the pin | output tail is about 50 times this plus a 1 mA floor, less the 3 to 5% of ISWING that the bias cell takes (more when hot); stated range 0.40 to 0.60 mA; the pin carries 30 pF of decoupling |
| IREF | in | 100 uA into the pin | stated range 90 to 110 uA; with IREF missing the bias lines are held down, but the chain still draws supply current and the output pair units still conduct a few percent of their nominal current, at a Vce that passes 1.6 V at the cold corners with VCC at 2.625 V, so IREF missing is not a standby state; the pin sits at about 1.2 to 1.5 V, so a mirror feeding it from VCC has about 0.9 V of headroom at 2.375 V |
| XCP, XCN | in | both VCC - 0.7 V at neutral | XCP - XCN from -0.2 to +0.2 V moves the crossing from 38.3 to 61.3% at slow_cold and 40.1 to 59.7% at slow_hot (crossing bench, `signoff run` below, output stage extracted); positive raises it |

## Results

The figures below come from `signoff run signoff/leira_drive.toml` in `.ci/run` on a clean clone of this design, which signs off the driver and the variant side by side. It ends in SIGNOFF OPEN: every row but one holds at every corner, at both ends of the ISWING and IREF ranges and in every mismatch sample that it runs, and three of the four planted circuit faults are caught. The row that fails is the Vce of the bias cell's devices while the chain starts up, and the fourth fault is a listed miss (both below). In every bench of the chain the output stage is its extracted layout, with its parallel MOS fingers merged (`tools/merge_parallel.py`), and the other blocks are schematics with estimated wire loads. The bias_start and bias_loop benches hold the bias cell's schematic alone. `signoff` labels every row "on the schematic", because its header lists the schematic cells only. The model_swing row compares the real-number model with the chain on transistors (see The model below).

`signoff/pending` holds what is open. The drawing of the rest of the signal path is not built yet. Judged through the supply ramps and the start-up after them, the bias cell breaks the 1.6 V Vce rating at every corner (row `vce_chain_start`): its replica xbias.xqrep reaches 2.06 to 2.54 V 40 to 130 ns after VCC is full, when its current passes 10% with its collector resistor still dropping almost nothing, and the VBN sinks of the other blocks reach 1.63 to 1.89 V as VBN comes up. Three recorded attempts cleared the helper, the reference cascode and the VBT sink, which had been worse, but not these (`doc/failures.md`, Bias cell start-up with IREF present). The stretch crossing range gates nothing and is missed, and three recorded attempts show it out of reach with this output stage (`doc/failures.md`, Crossing range). The planted swap of the bias cell's VBN amplifier inputs still fails the start-up row at four corners, but at fast_cold its faulty copy stops ngspice in the slow supply ramp, so the fault check counts no catch; it stays planted as a listed miss (`doc/failures.md`, Planted fault in the bias cell after its repair).

The table is written by `tools/datasheet.py` from that run's `values.csv` (`make datasheet`), as is the fuller one in `doc/datasheet.md`, so the two agree. Worst is the figure nearest its limit over the corners, and over the fixed-seed samples at tt for the mismatch rows. Where several corners tie, all are named.

<!-- results table, generated by tools/datasheet.py from build/signoff/leira_drive/spec/values.csv, signoff/leira_drive.limits.toml and signoff/leira_drive.toml; edit the tool, not this table -->
| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| PRBS7 bits received wrong at the output, typical corner | at most 0 | 0 | tt | met |
| PRBS7 bits received wrong at the output | at most 0 | 0 | every corner | met |
| Output swing per side, settled levels of 25 Gb/s PRBS7 | at least 0.5 V | 0.6537 V | slow_hot | met |
| Output rise time, 20 to 80 percent | at most 16 ps | 11.35 ps | slow_hot | met |
| Output fall time, 80 to 20 percent | at most 16 ps | 7.165 ps | slow_hot | met |
| Deterministic jitter, peak to peak, noiseless devices | at most 6 ps | 0.4068 ps | slow_hot | met |
| Deterministic jitter with device mismatch, typical corner | at most 6 ps | 1.286 ps | tt sample 4 | met |
| Differential small-signal bandwidth, -3 dB | at least 14 GHz | 21.66 GHz | slow_hot | met |
| Input return loss up to 12.5 GHz | at least 10 dB | 10.95 dB | slow_cold | met |
| Swing change from -40 to 105 C at a fixed control current | -10 to 10 % | -1.369 % | slow_cold and slow_hot | met |
| Power at 2.5 V, 27 C, typical corner | at most 250 mW | 193.2 mW | tt | met |
| Largest Vce of any conducting npn13G2 | at most 1.6 V | 1.553 V | slow_cold | met |
| Largest Vce of any conducting npn13G2, crossing control at its extremes | at most 1.6 V | 1.573 V | fast_hot | met |
| Bias cell settling after the supply ramp | at most 1 us | 0.2859 us | fast_hot | met |
| Phase margin of the bias cell loop | at least 45 deg | 75.65 deg | fast_hot | met |
| Model against transistors, output swing | at most 5 % | 0.5401 % | slow_cold | met |
| Output swing per side, stretch | at least 0.6 V | 0.6537 V | slow_hot | met (stretch) |
| Lowest eye crossing over the control range | at most 35 % | 40.1 % | slow_hot | missed (stretch) |
| Highest eye crossing over the control range | at least 65 % | 59.69 % | slow_hot | missed (stretch) |
| Largest voltage across any lv device of the bias cell during the 10 ns and 10 us supply ramps | at most 1.32 V | 1.246 V | slow_cold | met |
| Largest voltage across any lv device of the whole driver during the 10 ns and 10 us supply ramps | at most 1.32 V | 1.245 V | slow_cold | met |
| Largest voltage across any lv device with ISWING at zero | at most 1.32 V | 1.25 V | slow_cold | met |
| Largest Vce of any npn13G2 above 10% of its nominal current through the 10 ns and 10 us supply ramps and the start-up after them | at most 1.6 V | 2.534 V | fast_cold | missed, pending: not met, in the shared bias cell and the VBN sinks of the other blocks: best 2.06 to 2.54 V over the corners (xbias.xqrep in the 10 ns ramp, 40 to 130 ns after VCC is full; chain_start bench, schematic blocks with the extracted output stage, scratch runs of the repaired cell), limit 1.6 V. |
| Largest current per emitter unit of any npn13G2 through the 10 ns and 10 us supply ramps and the start-up after them | at most 3.5 mA | 2.948 mA | fast_cold | met |
| Largest Vce of any conducting npn13G2 in DC sweeps of the input from -40 to 105 C in 15 C steps | at most 1.6 V | 1.542 V | slow_cold | met |
| Largest Vce of any conducting npn13G2 in a DC sweep of the input at ISWING = 0.40 mA | at most 1.6 V | 1.534 V | slow_cold | met |
| Largest Vce of any conducting npn13G2 in a DC sweep of the input at ISWING = 0.60 mA | at most 1.6 V | 1.541 V | slow_cold | met |
| Largest Vce of any conducting npn13G2, every one of 30 mismatch samples at the extreme corners | at most 1.6 V | 1.575 V | fast_hot sample 3 | met |
| Largest current per um of width in any rppd, static data states, ISWING at 0.40 and 0.60 mA, IREF at 90, 100 and 110 uA | at most 1.2 mA/um | 1.054 mA/um | fast_cold iref_scale=1.1 | met |
| Largest current in either back-termination, against the rating of its drawn vias and metal at 105 C | at most 19.8 mA | 10.54 mA | fast_cold iref_scale=1.1 | met |
| Smallest Vce of a settled conducting output pair unit, static data states, ISWING at 0.40 and 0.60 mA | at least 0.5 V | 0.5411 V | fast_hot iref_scale=1.1 | met |
| Largest Vce of any conducting npn13G2 in the static data states, ISWING at 0.40 and 0.60 mA, IREF at 90 to 110 uA | at most 1.6 V | 1.574 V | slow_cold iref_scale=1.1 | met |
| Largest voltage across any lv device in the static data states, ISWING at 0.40 and 0.60 mA, IREF at 90 to 110 uA | at most 1.32 V | 1.115 V | slow_cold iref_scale=1.1 | met |
| Largest current per um of width in any rppd, 30 mismatch samples with IREF at 110 uA | at most 1.2 mA/um | 1.111 mA/um | fast_cold iref_scale=1.1 sample 28 | met |
| Largest current in either back-termination, 30 mismatch samples with IREF at 110 uA | at most 19.8 mA | 11.11 mA | fast_cold iref_scale=1.1 sample 28 | met |
| Smallest Vce of a settled conducting output pair unit, 30 mismatch samples with IREF at 110 uA | at least 0.5 V | 0.5046 V | fast_hot iref_scale=1.1 sample 20 | met |
| Largest Vce of any conducting npn13G2 under PRBS7, IREF at 90 and 110 uA | at most 1.6 V | 1.587 V | slow_cold iref_scale=1.1 | met |
| Output swing per side under PRBS7, IREF at 90 and 110 uA | at least 0.5 V | 0.6497 V | slow_hot iref_scale=0.9 | met |
| Largest Vce of any npn13G2 above 10% of its nominal current, 10 ns and 10 us supply ramps with IREF at zero | at most 1.6 V | 1.345 V | slow_cold | met |
| Largest voltage across any lv device, 10 ns and 10 us supply ramps with IREF at zero | at most 1.32 V | 1.255 V | fast_hot | met |
| PRBS7 bits received wrong at the output, input at 200 and 600 mVppd | at most 0 | 0 | every corner | met |
| Largest Vce of any conducting npn13G2 under PRBS7, input at 200 and 600 mVppd | at most 1.6 V | 1.564 V | slow_cold input_scale=0.6667 | met |
| Common-mode output return loss from 1 to 12.5 GHz | at least 6 dB | 7.324 dB | slow_cold | met |
| Smallest return loss of Sdd22 and Scc22 from 10 MHz to 40 GHz, so the outputs are passive | at least 0 dB | 0.7161 dB | slow_hot | met |
| Each output's own eye crossing, the side farther from 50 percent | 40 to 60 % | 59.91 % | slow_hot | met |
| Swing change per side with the crossing control at either extreme, against neutral | at most 2 % | 1.35 % | slow_hot | met |
| Swing change per side with the crossing control at either extreme, ISWING at 0.40 and 0.60 mA | at most 2 % | 1.54 % | slow_hot iswing_scale=1.1538 | met |
| Eye crossing with the control at neutral, every one of 30 mismatch samples | 40 to 60 % | 56.11 % | tt sample 17 | met |
| Deterministic jitter, every one of 30 mismatch samples | at most 6 ps | 1.68 ps | tt sample 17 | met |
| Phase margin of the offset servo loop, broken at the servo's sense inputs | at least 45 deg | 78.45 deg | fast_cold | met |
| Return ratio of the offset servo loop at 1 kHz, signed, so a reversed servo fails | at least 4 | 4.756 | slow_hot | met |
| Sense capacitor voltage left 4 us after a 50 mV preset, static input | at most 2 mV | 1.504 mV | slow_hot | met |
| High-pass corner of the signal path that the servo makes, taken as the loop's unity-gain frequency | at most 1 MHz | 0.7398 MHz | fast_cold | met |
<!-- end of results table -->

Three planted circuit faults were caught: `servo_injection_swapped` fails the servo gain row, `vbn_hold_down_dead` (the hold-down's feed resistor on VSS) the IREF-at-zero Vce row at every corner, and the top-level wiring slip `output_floor_on_vbn` the model's swing row (11.0 to 24.5% over the corners). `vbn_amplifier_inputs_swapped` is the listed miss above. `signoff run signoff/output_stage.toml` passed on the drawn stage: zero DRC errors, LVS match, stage swing at least 0.674 V at slow_cold against 0.5 V, and the via-slip fault fails LVS. The kit's DRC deck finds no break of the wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f) between two lines that are both wide, so `make layout-rules` checks those rules on the drawn stage in `make test` and finds none (`doc/output_stage_layout.md`, Verification).

Rows not met, and parts not built, stand in `signoff/pending`, which `make test` prints. `make crossed` runs every bench at four crossed corners (process against supply and temperature, transistors against passives) into `doc/crossed_corners.md`; it was last run before the model bench existed, and not since the repairs of the review of the driver as built, so its record is of the earlier circuit. There every row held as at the locked corners, with the swing change at the control's extremes at most 1.72% (ff, passives bcs, 2.375 V, 105 C) and the lv devices at most 1.08 V; only the stretch crossing range falls short there too (39.1 to 60.5%). The first crossed run, on the circuit before the cascoded tail, had found three cases, all since mended: the swing change at 3.1 to 4.8%, the bias cell's reference copy at 1.325 V against the 1.32 V lv rating during the fast supply ramp (now held by a diode-connected unit on each drain), and the servo_loop bench, which did not finish at ff, passives bcs, 2.375 V, 105 C. `doc/ladder.md` is from `make ladder` on this circuit, with the schematic of every block.

ngspice needs help to find this chain's operating point. 10 Gohm from every node to ground (`rshunt`, in the configuration's SPICE options) moved the outputs by 0.16 mV at tt when it was added (op of the prbs deck, before the cascoded tail), and every bench of the chain seeds its operating point with the node voltages of the chain settled after a supply ramp (`build/nodeset/leira_drive.inc`, written by `tools/nodeset.py`). The reasons are in `doc/failures.md`.

## LEIRA-DRIVE-HV, the high-swing variant

The second product is the same chain with a cascoded output stage (`cells/output_stage_hv.sch`) whose loads and back-terminations return to a second supply, VCCO, for at least 0.9 Vpp per side. On the 2.5 V supply a cascode buys nothing, because its Vbe comes straight out of the swing. VCCO is independent of VCC, and every other block stays on VCC and is shared with the driver. The variant's top level is `spice/leira_drive_hv.spice` and its sign-off configuration is `signoff/leira_drive_hv.toml`, which includes the same locked limits and adds the variant's own rows.

```
 MOUTP/MOUTN ─► followers (VCC) ─► level shift ─► pair ─► npn cascodes ─► OUTP/OUTN
   from the      10 units,          150 ohm with    21 units   21 units a side,   50 ohm rppd back-terminations
   middle        VBN sinks          4 pF, sink      a side     bases on VCASH     to VBTH (decoupled, no DC sink)
   limiter                          reads the tail      │                         load 50 ohm to VCCO, 50 + 100 fF
                                                        └─ lv tail, 80 units mirrored from ISWING, about 37 mA,
                                                           held off unless VCASH, NB and VBN are up
 VBTH ──► follower, 110 ohm and a diode ──► VCASH (follows VCCO less the swing)
```

| Port | Direction | Nominal | Notes |
|---|---|---|---|
| VCC, VSS | supply | 2.5 V, 0 | 2.375 to 2.625 V, every block but the output loads |
| VCCO | supply | 3.3 V | 3.135 to 3.465 V, independent of VCC; loads, back-terminations and VCASH |
| INP, INN | in | 300 mVppd at the pins | as the driver |
| OUTP, OUTN | out | at least 0.9 Vpp per side | open collectors of the cascodes, 50 ohm rppd back-terminations to VBTH; 50 ohm to VCCO in the benches |
| ISWING | in | 0.52 mA into the pin | tail about 70 times ISWING plus the share that an rppd from VCC adds to the mirror's master |
| IREF | in | 100 uA into the pin | as the driver; with IREF missing the bias lines are held down, but the chain still draws supply current and the output pair units still conduct a small fraction of their nominal current, at a Vce that passes 1.6 V at the cold corners with VCC at 2.625 V, so IREF missing is not a standby state |
| XCP, XCN | in | both VCC - 0.7 V at neutral | as the driver |

VBTH has no DC path but the two back-terminations, so it sits at the outputs' mean: the off side is S/2 and the on side 3S/2 below VCCO, and the swing per side is S = I_tail x (50 ohm || R_bt). The pair's collector then sits one Vbe under VCASH, which follows VBTH, so the pair takes up the difference between the rails (0.51 to 1.09 V). Either supply may come up first, and IREF may be missing. The tail runs only when VCASH (from VCCO), NB and VBN are all up, so with VCCO at zero no current enters through the pair's bases.

The table comes from `signoff run signoff/leira_drive_hv.toml` in the same clean-clone `.ci/run` (every block schematic, estimated wire loads). That run ends in SIGNOFF FAIL. Several supply-order rows have no value at slow_hot or fast_hot, because the 10 ns ramp stops in the switched-off VBT sink of the bias cell, and model_swing has no value at slow_cold. Those rows were added to `signoff/pending` after the run, and no run has been made since. The rows that are not met are in `signoff/pending` with their figures:
- the start-up Vce in both supply orders (2.4 to 2.75 V in the stage's VCASH sinks and pair, and the bias cell's own 2.06 to 2.54 V);
- the swing change at the crossing control's extremes (2.44 to 2.84%), because the tail is one device deep;
- the common-mode output passivity at 10 MHz (-0.014 dB at fast_cold).
The planted fault `cascode_base_on_vcc` is caught.

<!-- hv results table, generated by tools/datasheet.py from build/signoff/leira_drive_hv/spec/values.csv, signoff/leira_drive.limits.toml and signoff/leira_drive_hv.toml; edit the tool, not this table -->
| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| PRBS7 bits received wrong at the output, typical corner | at most 0 | 0 | tt | met |
| PRBS7 bits received wrong at the output | at most 0 | 0 | every corner | met |
| Output swing per side, settled levels of 25 Gb/s PRBS7 | at least 0.5 V | 0.91 V | slow_cold | met |
| Output rise time, 20 to 80 percent | at most 16 ps | 11.71 ps | slow_hot | met |
| Output fall time, 80 to 20 percent | at most 16 ps | 6.293 ps | slow_hot | met |
| Deterministic jitter, peak to peak, noiseless devices | at most 6 ps | 0.4438 ps | slow_hot | met |
| Deterministic jitter with device mismatch, typical corner | at most 6 ps | 1.234 ps | tt sample 3 | met |
| Differential small-signal bandwidth, -3 dB | at least 14 GHz | 26.57 GHz | slow_hot | met |
| Input return loss up to 12.5 GHz | at least 10 dB | 10.95 dB | slow_cold | met |
| Swing change from -40 to 105 C at a fixed control current | -10 to 10 % | 0.7588 % | slow_cold and slow_hot | met |
| Power at 2.5 V, 27 C, typical corner | at most 250 mW | 235.9 mW | tt | met |
| Largest Vce of any conducting npn13G2 | at most 1.6 V | 1.517 V | fast_cold | met |
| Largest Vce of any conducting npn13G2, crossing control at its extremes | at most 1.6 V | 1.517 V | fast_cold | met |
| Bias cell settling after the supply ramp | at most 1 us | 0.2859 us | fast_hot | met |
| Phase margin of the bias cell loop | at least 45 deg | 75.65 deg | fast_hot | met |
| Model against transistors, output swing | at most 5 % | not run | – | not run, pending: no value at slow_cold: the model bench's chain run of the variant completes, but ngspice prints "singular matrix" at xout.xqvc while gmin stepping finds its operating point, and the bench's runner counts that word as a failed run (clean-clone CI run); 2.05 to 2.88 % at the other four corners, limit 5 % |
| Output swing per side, stretch | at least 0.6 V | 0.91 V | slow_cold | met (stretch) |
| Lowest eye crossing over the control range | at most 35 % | 38.48 % | slow_hot | missed (stretch) |
| Highest eye crossing over the control range | at least 65 % | 61.29 % | slow_hot | missed (stretch) |
| Output swing per side of the high-swing variant, settled levels of 25 Gb/s PRBS7 | at least 0.9 V | 0.91 V | slow_cold | met |
| Output swing per side of the high-swing variant, VCCO at 3.135 and 3.465 V | at least 0.9 V | 0.91 V | slow_cold vcco=3.135 | met |
| Output swing per side of the high-swing variant, stretch | at least 1 V | 0.91 V | slow_cold | missed (stretch) |
| Largest Vce of any conducting npn13G2 under PRBS7, VCCO at 3.135 and 3.465 V | at most 1.6 V | 1.517 V | fast_cold vcco=3.465 | met |
| Smallest Vce of a settled conducting output cascode or pair unit, VCCO at 3.135 and 3.465 V, IREF at 90 and 110 uA | at least 0.5 V | 0.5161 V | fast_cold iref_scale=1.1 vcco=3.135 | met |
| Largest Vce of any conducting npn13G2 in the static data states, VCCO at 3.135 and 3.465 V, IREF at 90 and 110 uA | at most 1.6 V | 1.558 V | slow_cold iref_scale=1.1 vcco=3.135 and slow_cold iref_scale=1.1 vcco=3.465 | met |
| Largest Vce of any npn13G2 above 10% of its nominal current, VCC ramped first and VCCO after it, in 10 ns and 10 us | at most 1.6 V | not run | – | not run, pending: not met: 2.18 to 2.31 V where it runs (xbias.xqrep and xbias.xqamp1b, the shared bias cell's start-up; the stage's own worst is xout.xqxc at 2.08 V when VCCO ramps), limit 1.6 V, and at slow_hot ngspice stops with "timestep too small" in xbias.xqvbttop 4.3 ns into the fast ramp, so the row has no value there (vcc_first bench, schematic, signoff sim at each corner). |
| Largest collector current per emitter unit of any npn13G2, VCC ramped first and VCCO after it, in 10 ns and 10 us | at most 3.5 mA | not run | – | not run, pending: no value at slow_hot: the vcc_first bench stops in xbias.xqvbttop (see vce_vcc_first); 2.06 to 2.94 mA per emitter unit where it runs, limit 3.5 mA |
| Largest voltage across any lv device, VCC ramped first and VCCO after it, in 10 ns and 10 us | at most 1.32 V | not run | – | not run, pending: no value at slow_hot: the vcc_first bench stops in xbias.xqvbttop (see vce_vcc_first); at most 1.24 V where it runs, limit 1.32 V |
| Largest Vce of any npn13G2 above 10% of its nominal current, VCC ramped in 10 ns and 10 us with VCCO up | at most 1.6 V | not run | – | not run, pending: not met: 2.42 to 2.75 V over the corners (xout.xqxc, a VCASH sink, and the pair units at 1.82 to 2.64 V; chain_start bench of the variant, VCC ramped with VCCO up, schematic, signoff sim at each corner), limit 1.6 V. |
| Largest collector current per emitter unit of any npn13G2, VCC ramped in 10 ns and 10 us with VCCO up | at most 3.5 mA | not run | – | not run, pending: no value at slow_hot or fast_hot: the variant's 10 ns ramp stops with "timestep too small" in xbias.xqvbttop, the upper cascode of the bias cell's VBT sink, which the variant switches off (clean-clone CI run); met at the other corners. |
| Largest voltage across any lv device of the whole variant, VCC ramped in 10 ns and 10 us with VCCO up | at most 1.32 V | not run | – | not run, pending: no value at slow_hot or fast_hot: the variant's 10 ns ramp stops with "timestep too small" in xbias.xqvbttop, the upper cascode of the bias cell's VBT sink, which the variant switches off (clean-clone CI run); met at the other corners. |
| Largest Vce of any npn13G2 above 10% of its nominal current, 10 ns and 10 us VCC ramps with VCCO up and IREF at zero | at most 1.6 V | not run | – | not run, pending: no value at slow_hot or fast_hot: the variant's 10 ns ramp stops with "timestep too small" in xbias.xqvbttop, the upper cascode of the bias cell's VBT sink, which the variant switches off (clean-clone CI run); met at the other corners. |
| Largest collector current per emitter unit of any npn13G2, 10 ns and 10 us VCC ramps with VCCO up and IREF at zero | at most 3.5 mA | not run | – | not run, pending: no value at slow_hot or fast_hot: the variant's 10 ns ramp stops with "timestep too small" in xbias.xqvbttop, the upper cascode of the bias cell's VBT sink, which the variant switches off (clean-clone CI run); met at the other corners. |
| Largest voltage across any lv device, 10 ns and 10 us VCC ramps with VCCO up and IREF at zero | at most 1.32 V | not run | – | not run, pending: no value at slow_hot or fast_hot: the variant's 10 ns ramp stops with "timestep too small" in xbias.xqvbttop, the upper cascode of the bias cell's VBT sink, which the variant switches off (clean-clone CI run); met at the other corners. |
| Largest voltage across any lv device of the bias cell during the 10 ns and 10 us supply ramps | at most 1.32 V | 1.246 V | slow_cold | met |
| Largest voltage across any lv device with ISWING at zero | at most 1.32 V | 1.234 V | slow_cold | met |
| Largest Vce of any conducting npn13G2 in DC sweeps of the input from -40 to 105 C in 15 C steps | at most 1.6 V | 1.52 V | fast_cold | met |
| Largest Vce of any conducting npn13G2 in a DC sweep of the input at ISWING = 0.40 mA | at most 1.6 V | 1.506 V | fast_cold | met |
| Largest Vce of any conducting npn13G2 in a DC sweep of the input at ISWING = 0.60 mA | at most 1.6 V | 1.506 V | fast_cold | met |
| Largest Vce of any conducting npn13G2, every one of 30 mismatch samples at the extreme corners | at most 1.6 V | 1.536 V | fast_cold sample 30 | met |
| Largest current per um of width in any rppd, static data states, ISWING at 0.40 and 0.60 mA, IREF at 90, 100 and 110 uA | at most 1.2 mA/um | 1.061 mA/um | fast_cold iref_scale=0.9 | met |
| Largest current in either back-termination, against the rating of the driver's drawn vias and metal at 105 C | at most 19.8 mA | 11.67 mA | fast_cold iref_scale=0.9 | met |
| Smallest Vce of a settled conducting output cascode or pair unit, static data states, ISWING at 0.40 and 0.60 mA | at least 0.5 V | 0.5236 V | fast_hot iref_scale=0.9 | met |
| Largest Vce of any conducting npn13G2 in the static data states, ISWING at 0.40 and 0.60 mA, IREF at 90 to 110 uA | at most 1.6 V | 1.558 V | slow_cold iref_scale=1.1 | met |
| Largest voltage across any lv device in the static data states, ISWING at 0.40 and 0.60 mA, IREF at 90 to 110 uA | at most 1.32 V | 1.177 V | fast_cold iref_scale=0.9 and fast_cold iref_scale=1 and fast_cold iref_scale=1.1 | met |
| Largest current per um of width in any rppd, 30 mismatch samples with IREF at 110 uA | at most 1.2 mA/um | 1.078 mA/um | fast_cold iref_scale=1.1 sample 6 | met |
| Largest current in either back-termination, 30 mismatch samples with IREF at 110 uA | at most 19.8 mA | 11.86 mA | fast_cold iref_scale=1.1 sample 6 | met |
| Smallest Vce of a settled conducting output cascode or pair unit, 30 mismatch samples with IREF at 110 uA | at least 0.5 V | 0.5205 V | fast_hot iref_scale=1.1 sample 28 | met |
| Largest Vce of any conducting npn13G2 under PRBS7, IREF at 90 and 110 uA | at most 1.6 V | 1.569 V | slow_cold iref_scale=1.1 | met |
| Output swing per side of the high-swing variant under PRBS7, IREF at 90 and 110 uA | at least 0.9 V | 0.9091 V | slow_cold iref_scale=1.1 | met |
| PRBS7 bits received wrong at the output, input at 200 and 600 mVppd | at most 0 | 0 | every corner | met |
| Largest Vce of any conducting npn13G2 under PRBS7, input at 200 and 600 mVppd | at most 1.6 V | 1.52 V | fast_cold input_scale=2 | met |
| Common-mode output return loss from 1 to 12.5 GHz | at least 6 dB | 6.974 dB | slow_hot | met |
| Smallest return loss of Sdd22 and Scc22 from 10 MHz to 40 GHz, so the outputs are passive | at least 0 dB | -0.0145 dB | fast_cold | missed, pending: not met: Scc22 of the variant reaches 1.0004 (-0.004 dB of return loss) at 10 MHz at tt and falls under 1 by 11 MHz (s22 bench of the variant, schematic, signoff sim at tt), limit 0 dB from 10 MHz to 40 GHz. |
| Each output's own eye crossing, the side farther from 50 percent | 40 to 60 % | 58.03 % | slow_hot | met |
| Swing change per side with the crossing control at either extreme, against neutral | at most 2 % | 2.752 % | fast_hot | missed, pending: not met: 2.44 to 2.75 % over the corners (crossing bench of the variant, schematic, signoff sim at each corner), limit 2 %. |
| Swing change per side with the crossing control at either extreme, ISWING at 0.40 and 0.60 mA | at most 2 % | 2.841 % | fast_cold iswing_scale=0.7692 | missed, pending: not met: 2.52 to 2.84 % (crossing bench at ISWING 0.40 and 0.60 mA), limit 2 %, for the same reason as crossing_swing; no attempt made yet |
<!-- end of hv results table -->

## Matching and the offset servo

The kit draws npn13G2 mismatch once per instance, as a 10% sigma on emitter area whatever Nx. In the first cut the input pair's offset (22 mV sigma at its output) set the crossing, which spread over 31.4 to 57.2% in 30 samples at tt (prbs bench, schematic, first cut). The input pair, the middle limiter's followers and the middle pair are now separate Nx=1 instances (two, two and four per side) with the same total emitter area as before.

The offset servo (`cells/offset_servo.sch`) senses the middle followers' outputs (FP and FN) through 200 kohm and 15 pF, amplifies the difference with eight Nx=1 units per side, and steers a 1 mA injection pair between the input stage's two 100 ohm loads. It can move the input stage output by up to 100 mV differential. The loop has one dominant pole at the sense capacitor, so the signal path has a high-pass corner at the loop's unity-gain frequency, below 1 MHz at every corner. PRBS7 at 25 Gb/s has nothing under 197 MHz. The benches take their operating point at zero input, where the servo nulls the offset, and the transient is far too short for the sense capacitor to move. The servo sits ahead of the crossing-shift pair, because sensing after the middle loads would cancel the crossing control.

The servo_loop bench breaks the loop at the sense inputs with both Middlebrook injections. It prints the phase margin, the signed return ratio at 1 kHz (a reversed servo fails it), the corner, and what is left 4 us after 50 mV is put across the sense capacitor with a static input. The planted fault `servo_injection_swapped` swaps the injection bases and fails the gain row.

With the servo and the split instances, the crossing at neutral spreads over 44.6 to 54.4% in 30 samples (sigma 2.0%, against 5.9% before), and the deterministic jitter is at most 1.50 ps (4.8 ps before), in the `signoff run` above. The kit draws each instance's mismatch in the order of the netlist, so the drawn schematics, which list the same devices in another order, give other samples for the same seeds: on the generated schematics the same run gave 45.9 to 54.1% and 1.21 ps.

In DC the servo answers a static input, which a data stream never lets it do. The vce_dc bench therefore sweeps the input twice in one transient for each setting: first in a few hundred nanoseconds, far faster than the servo, so that its sense capacitor keeps its zero-input voltage as under data, and then over tens of microseconds, so that the servo answers as in DC.

## Bandwidth

The servo's sense and injection and the drawn output stage together took the chain to 13.6 GHz at slow_hot (ac bench, output stage extracted, before the change that follows). The middle limiter now has 50 ohm loads with 6 mA, and its tail is split in two with 20 ohm and 600 fF between the halves. The RC puts a zero near the middle load's pole. With 210 fF the chain rolled off with no peaking (17.9 GHz at slow_hot and 20.9 GHz at tt, output stage extracted, an earlier `signoff run` of these repairs); 600 fF sharpens the middle edges, which lowers each output's own eye crossing (see Ratings in every legal state), and gives 0.3 to 0.7 dB of peaking near 10 GHz (ac bench of the `signoff run` above): 21.7 GHz at slow_hot and 26.4 GHz at tt in the `signoff run` above. A 5 kohm piece at each sense tap hides the long sense resistor's capacitance from the followers.

## The VBT sink and the crossing control

The back-terminations return to VBT, and the output's idle-high level sits H_out = 25 ohm x (I_VBT + I_tail / 2) below VCC, where I_VBT is the net current drawn out of VBT. The VBT sink's base hangs from a Vbe multiplier, so its current falls with temperature, and a tap of the ISWING line pulls it down by 25 times any rise in ISWING, so that H_out does not follow ISWING. A 100 uA copy of IREF lifts the multiplier by the tap's standing drop on a resistor of the same kind, so that the tap does not move the sink with the resistor corner. At 105 C and ISWING = 0.60 mA the tail's own share is about 0.39 V, which leaves the settled conducting output pair unit too little Vce at fast_hot, so VBT is also fed from VCC: by 310 ohm, which acts as a conductance on VBT and compresses the spread of H_out over process, and by a diode with about 60 ohm, which conducts when VCC - VBT (twice H_out) passes its Vbe and so pulls H_out down hot and at the fast corners. A Widlar output in the bias cell also takes 3 to 5% of the ISWING current, more when hot, so the tail and swing are that much under 50 times ISWING and the settled unit keeps its Vce over mismatch. In the ratings bench of the `signoff run` above (output stage extracted) H_out is 0.44 to 0.48 V cold and 0.34 to 0.38 V hot over the process corners and both ISWING ends, and the settled conducting unit keeps at least 0.541 V of Vce (fast_hot, IREF at 110 uA), and 0.512 V over 30 mismatch samples there. Two 5 pF cap_cmim from VBT to VCC and a 5 kohm, 1.8 pF damper to VSS make VBT an AC ground for common mode, while its DC level still follows temperature and ISWING. The sink, its cascode lines and both feeds hang from the bias cell's VBTON pin, which the driver ties to VCC. The high-swing variant, whose back-terminations return inside its own output stage, ties VBTON to VSS, and a PMOS switch in the sink's base line then holds every sink device at zero current (Design failures, VBT sink in the high-swing variant).

The crossing-shift pair steers 1.5 mA between the 50 ohm middle loads, 75 mV at full steer, through cascodes on VCAS. At an extreme the middle output's offset makes the output pair's common emitter step by about 60 mV between the two data states, and a plain lv NMOS tail followed that step by about 2% of its current (crossing deck with the output stage's schematic, settled levels at tt). The tail is therefore cascoded: 50 units of L = 0.13 um whose gate comes from one such unit on 1.2 kohm, fed through 5 kohm from VCC and held by 5 pF, so that at the crossing point the 55 tail units sit at 0.23 to 0.34 V over the cold corners and tt (`make ladder`, schematic). The headroom is least at slow_cold, where the cascode then has 0.11 V across it, so it holds the tail firmly only in the settled states, which is where the swing is judged. With the middle swing at 0.3 V per side, the output pair also stays fully switched in the state with less drive. The swing changes by at most 1.35% at the extremes at nominal ISWING and 1.54% at ISWING = 0.60 mA (slow_hot, `signoff run` above), against 4.7% before the cascoded tail. The attempts that led here are in `doc/failures.md`.

## Ratings in every legal state

A device rating holds in every legal state, not only at the nominal corners: every corner, 30 mismatch samples at slow_cold, fast_cold and fast_hot, both static data states, both ends of ISWING (0.40 and 0.60 mA) and of IREF (90 and 110 uA), and supply ramps with IREF missing. The Vce rule's mismatch samples run at nominal IREF. At slow_cold with IREF at 110 uA the bias cell's Miller follower xbias.xqmillb, just under 1.6 V without mismatch, passes 1.6 V in some mismatch samples. The benches behind the rows are these.

| Bench | What it runs | What it prints |
|---|---|---|
| prbs | PRBS7 with mismatch samples, at both IREF ends and at 200 and 600 mVppd of input | the largest conducting Vce, the swing and the errors, counted at the centre of the eye |
| ratings | operating points of the whole chain with the input held high and low, ISWING at both ends, IREF at 90, 100 and 110 uA | the largest current per um of width in any rppd, the largest back-termination current, the settled conducting output pair unit's Vce and Vbc, the largest Vce and lv device voltage |
| iref_zero | 10 ns and 10 us supply ramps from all nodes at zero with IREF missing | the largest Vce of any npn13G2 above 10% of its nominal current, and the largest lv device voltage |
| s22 | each output driven through its 50 ohm load, in differential and common mode | common-mode return loss from 1 to 12.5 GHz, and the smallest return loss of Sdd22 and Scc22 up to 40 GHz |

The VTERM sinks sit under diode-connected units instead of collector resistors, so their Vce does not follow their current, and over 30 samples the largest Vce is 1.573 V at slow_cold, 1.461 V at fast_cold and 1.574 V at fast_hot (1.628, 1.638 and 1.621 V before). The VBN currents still follow one IREF copy with a sigma of 2.6% (`doc/failures.md`, VBN current mismatch). With IREF missing, three hold-down transistors on one base line, which four NB units hold low whenever IREF is present, take VBN, the VBT sink's cascode line and the ISWING line down. The chain is still not off (Ports, IREF): the middle limiter's loads pull its outputs to VCC, the output followers stay up, and the tail's bleed resistor (XRBT) keeps the output pair units conducting. The vce_iref_zero row counts only npn13G2 above 10% of their nominal current, so it does not count them. The back-termination path was redrawn for 19.8 mA at 105 C, and the whole chain's worst current in it is 10.5 mA (fast_cold, IREF at 110 uA), 10.9 mA over mismatch. The densest rppd carries 1.11 mA/um over mismatch with IREF at 110 uA. Each output's own eye crosses at 58.4 to 59.9%, because the outputs' common mode rises by about 65 mV at each transition while the pair's common emitter dips (`doc/failures.md`, Each output's own crossing), and the eye is 39.5 to 40 ps wide at its centre. Every figure in this paragraph is from the `signoff run` above.

## The model

`model/leira_drive.sv` is a real-number model for Icarus (`iverilog -g2012`). The signal is differential and passes three stages, each a limiter y = L tanh(A x / L) followed by two real poles at a fixed 0.25 ps step. The input stage takes the pin voltage, so its poles include the pins' network. The crossing-shift pair adds SHIFT x (XCP - XCN) at the middle limiter's loads, after the middle pair has limited. The output stage's limit is the swing per side, linear in ISWING and in temperature, and the outputs sit H_out below VCC when high.

The `model` bench (`model/bench.py`, a command bench that lists every leaf block) fits the model at the corner that it is given, from block runs made in the same run, and then compares the model with the chain:

| Block run | Parameters |
|---|---|
| input stage from a matched 50 ohm source, loaded by the rest of the chain without the servo: DC sweep and AC | input gain and limit, two poles, the common mode that drives the next run |
| middle limiter and crossing-shift pair driven at that common mode: DC sweep, AC, and the control at -0.2, 0 and +0.2 V | middle gain and limit, two poles, offset per control volt, the settled level for the PRBS7 drive |
| output stage driven at the middle limiter's settled levels: DC sweep, AC, ISWING at 0.40, 0.52 and 0.60 mA, and -40 and 105 C | output gain, two poles, swing per mA and at zero, its temperature coefficient, H_out |

The model then runs the PRBS7 stimulus, the prbs bench's own deck runs the chain as `spice/leira_drive.spice` connects it on transistors, and both swings are measured by the prbs bench's settled-level code. The bench prints every fitted parameter and `swing_error_pct`, held by the row model_swing (at most 5%). A tanh is still short of its limit at the middle limiter's drive, so the output limit is set to give the measured swing at the model's own settled middle level. In the `signoff run` above (block runs on the schematics with the output stage extracted):

| Corner | Input gain | Middle gain | Output gain | Output poles (GHz) | Swing per mA (V) | Model swing (V) | Chain swing (V) | Error |
|---|---|---|---|---|---|---|---|---|
| tt | 3.13 | 1.75 | 6.45 | 23.1, 86.3 | 1.214 | 0.6632 | 0.6649 | 0.25% |
| slow_cold | 3.34 | 1.78 | 6.44 | 21.4, 84.7 | 1.212 | 0.6585 | 0.6621 | 0.55% |
| slow_hot | 2.71 | 1.58 | 5.13 | 21.4, 63.2 | 1.175 | 0.6499 | 0.6538 | 0.60% |
| fast_cold | 3.77 | 1.95 | 8.34 | 24.8, 124.5 | 1.177 | 0.6597 | 0.6614 | 0.25% |
| fast_hot | 2.76 | 1.66 | 6.09 | 24.4, 98.1 | 1.230 | 0.6602 | 0.6599 | 0.05% |

The block runs wire the blocks themselves, so a slip in the top level shows only as a gap between the model and the chain. The planted fault `output_floor_on_vbn` connects the output stage's NB pin to VBN in `spice/leira_drive.spice`, so the tail's 1 mA floor device takes its gate from the npn base line; the chain's swing then sits 11.0 to 24.5% away from the model's, and model_swing fails at every corner (fault check of the same `signoff run`, output stage extracted).

`make model-records` fits the model at tt and runs what is too long for CI on it: PRBS15 over the crossing control's range (eye, DJ and crossing at nine settings) and PRBS7 over ISWING from 0.30 to 0.70 mA. Its tables are in `doc/model_records.md` and its plots are in the datasheet, each marked as the model.

## Building and testing

```
make test     # netlists, the output stage layout, its wide-metal spacing check and extraction, the measurement tests, signoff run on every configuration, the pending list
make sim      # the prbs bench at tt, with its figures
make layout   # the output stage GDS in build/layout (part of make all)
make crossed  # every bench at the crossed corners, into doc/crossed_corners.md (not part of make test)
make datasheet  # the datasheet's runs and curves, the model records, then its tables and the one above from the last signoff run
make model-records  # PRBS15 and ISWING records on the model, fitted at tt (part of make datasheet)
make schematic-match  # the drawn cells against the generated schematics they replaced, into doc/schematic_match.md
```

`make ladder` records every npn13G2's Vbe and Vce, each lv device's Vds, each stage's idle-high level and swing, and the pole budget in `doc/ladder.md`, and is not part of `make test`. `make plots` redraws `doc/eye_tt.png` from the prbs bench at tt, and needs matplotlib. `make layout-plot` redraws `doc/output_stage_layout.png` with KLayout's Python module. `make datasheet` runs the prbs, ac and swing_temp benches into `build/datasheet` (about 2.5 minutes on two cores, `DATASHEET_JOBS` sets the cores), then `make model-records` (the whole target took 9.5 minutes with three cores for the benches and three model jobs, most of it in the model records), draws the curves of `doc/datasheet.md` with matplotlib, and regenerates the two tables from `build/signoff/leira_drive/spec/values.csv`, which `make signoff` writes.

![Differential eye and outputs at tt, prbs bench](doc/eye_tt.png)

The project needs `signoff`, its sign-off command, together with ngspice, xschem, Magic, Icarus Verilog (`iverilog`, installed by `.ci/run`), KLayout's Python module (in `$PYTHON_EXE`) and the IHP SG13G2 kit under `PDK_ROOT`. `make schematic-match` also needs netgen, and the plots need matplotlib. `signoff run` judges every bench against the locked limits at every corner and prints a verdict as its last line. Only `SIGNOFF PASS` there is signed off. The last `signoff run` of the driver ends in `SIGNOFF OPEN`, which means that everything that failed is on the pending list: here the start-up Vce row and the one planted fault that is not caught. The variant's verdict is in its own section.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the leaf blocks as xschem schematics and symbols, one block a file, with the reason for each size beside the device |
| `layout/` | `output_stage.tcl`, the Magic script that draws the output stage |
| `spice/` | `leira_drive.spice`, which connects the leaf blocks |
| `model/` | `leira_drive.sv`, the real-number model, its PRBS testbench, and the model bench that fits it from block runs |
| `benches/` | ngspice decks, the shared fixture and the PRBS7 source (generated by `benches/prbs7.py`) |
| `measure/` | eye, edge, stress and small-signal measurements used by the benches, tested in `tests/` |
| `tools/` | the netlist match of the drawn cells, kit PCells for the layout, the wide-metal spacing check of the drawn stage, the merge of parallel fingers in the extraction, probe lists and the operating-point seed for the benches, the ladder report, the crossed-corner runs, the model records, the datasheet's tables, plots |
| `signoff/` | `leira_drive.toml`, `output_stage.toml`, the copy of the locked limits, `pending` |
| `tests/` | tests of the measurements, the model's parameter extraction, the schematics and the tools; `tests/cases/` holds the planted faults and the tests' own inputs |
| `doc/` | datasheet, design review, failures, output stage layout, crossed corners, ladder report |

The schematics are the source. `make` netlists each one with xschem twice, keeping the estimated wire loads for simulation and dropping them (`lvs_ignore`) for LVS. They were first generated from hand-written netlists; `make schematic-match` compares the drawn cells with the generated ones of commit d1d9dc8 through netgen, device for device, and `doc/schematic_match.md` holds its record of that step (every cell matched). Every cell but the crossing-shift pair has been changed since, so a new run of it would report those differences; the output stage's LVS against its layout holds its schematic.
