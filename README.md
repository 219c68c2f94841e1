# LEIRA-DRIVE

LEIRA-DRIVE is a 25 Gb/s NRZ limiting modulator driver for the transmitter of an optical link, delivered as transistor-level IP on IHP SG13G2. It takes 300 mVppd at its matched 50 ohm inputs and drives 1.0 Vppd, 0.5 Vpp or more per side, into 50 ohm per side from one supply of 2.375 to 2.625 V, over -40 to 105 C. A small crossing-shift pair moves the eye crossing by injecting a DC offset into the middle limiter's loads, ahead of the last limiting stage. An offset servo holds the input stage's output at zero average offset, so that device mismatch does not move the crossing.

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
| INP, INN | in | 300 mVppd at the pins | 50 ohm each to VTERM (VCC - 0.4 V), AC-coupled in the benches |
| OUTP, OUTN | out | 0.69 Vpp per side at tt (prbs bench, `signoff run` below, output stage extracted) | open collectors with 50 ohm back-terminations to VBT; OUTP is in phase with INP |
| ISWING | in | 0.52 mA into the pin | output tail is about 50 times this plus a 1 mA floor; stated range 0.40 to 0.60 mA; the pin carries 30 pF of decoupling |
| IREF | in | 100 uA into the pin | the pin sits at about 1.2 to 1.5 V, so a mirror feeding it from VCC has about 0.9 V of headroom at 2.375 V |
| XCP, XCN | in | both VCC - 0.7 V at neutral | XCP - XCN from -0.2 to +0.2 V moves the crossing from 38.3 to 61.3% at slow_cold and 39.8 to 59.9% at slow_hot (crossing bench, `signoff run` below, output stage extracted); positive raises it |

## Results

The figures below come from `signoff run signoff/leira_drive.toml` on this design (7 minutes on 8 cores), and `.ci/run` on a clean clone repeats it. It ends in SIGNOFF OPEN: the one failure, the model's swing row, is on the pending list. In every bench the output stage is its extracted layout, with its parallel MOS fingers merged (`tools/merge_parallel.py`), and the other blocks are schematics with estimated wire loads (`signoff` labels every row "on the schematic", because its header lists the schematic cells only). None is from a model yet.

This design is not signed off: the model, its bench and wiring fault, the datasheet and the drawn leaf schematics are not built.

| Row | Limit | Worst over the corners | Corner |
|---|---|---|---|
| PRBS7 bit errors | 0 | 0 | every corner and mismatch sample |
| Swing per side | at least 0.5 V | 0.679 V | slow_hot |
| Rise, 20 to 80% | at most 16 ps | 10.2 ps | slow_hot |
| Fall, 80 to 20% | at most 16 ps | 7.6 ps | slow_hot |
| Deterministic jitter | at most 6 ps | 0.37 ps | slow_cold |
| Deterministic jitter, 30 mismatch samples at tt | at most 6 ps | 1.21 ps | sample 13 |
| Crossing at neutral, 30 mismatch samples at tt | 40 to 60% | 45.9 to 54.1% (sigma 2.0%) | samples 13 and 26 |
| Differential bandwidth | at least 14 GHz | 18.1 GHz | slow_hot (21.2 GHz at tt) |
| Input return loss to 12.5 GHz | at least 10 dB | 10.9 dB | slow_cold |
| Swing change, -40 to 105 C | within 10% | +0.97% | fast_cold |
| Power | at most 250 mW | 204 mW | tt |
| Vce of any conducting npn13G2, PRBS7 | at most 1.6 V | 1.559 V | slow_cold |
| Vce, crossing control at its extremes | at most 1.6 V | 1.574 V | slow_cold |
| Vce in DC input sweeps, -40 to 105 C | at most 1.6 V | 1.549 V | slow_cold |
| Vce in DC input sweeps, ISWING 0.40 / 0.60 mA | at most 1.6 V | 1.539 / 1.542 V | slow_cold |
| Swing change at the crossing control's extremes | at most 2% | 1.70% | slow_hot |
| Crossing range, stretch | 35 to 65% | 39.8 to 59.9%, missed | slow_hot |
| Servo phase margin | at least 45 deg | 78.5 deg | fast_cold |
| Servo return ratio at 1 kHz | at least 4 | 4.75 | slow_hot |
| Servo settling, 4 us after a 50 mV preset | at most 2 mV | 1.51 mV | slow_hot |
| Servo high-pass corner | at most 1 MHz | 0.74 MHz | fast_cold |
| Bias cell settling after the supply ramp | at most 1 us | 0.16 us | slow_hot |
| Bias loop phase margin | at least 45 deg | 80.5 deg | fast_hot |
| lv device voltage, bias cell ramps / whole driver ramps / ISWING at zero | at most 1.32 V | 0.80 / 1.00 / 1.00 V | slow_cold |

Both planted circuit faults were caught (`servo_injection_swapped` fails the servo gain row, `vbn_amplifier_inputs_swapped` the bias start-up row). `signoff run signoff/output_stage.toml` passed on the drawn stage: zero DRC errors, LVS match, stage swing at least 0.674 V at slow_cold against 0.5 V, and the via-slip fault fails LVS.

Rows not met, and parts not built, stand in `signoff/pending`, which `make test` prints. `make crossed` runs every bench at four crossed corners (process against supply and temperature, transistors against passives) into `doc/crossed_corners.md`. There every row holds as at the locked corners, with the swing change at the control's extremes at most 1.72% (ff, passives bcs, 2.375 V, 105 C) and the lv devices at most 1.08 V; only the stretch crossing range falls short there too (39.1 to 60.5%). The first crossed run, on the circuit before the cascoded tail, had found three cases, all since mended: the swing change at 3.1 to 4.8%, the bias cell's reference copy at 1.325 V against the 1.32 V lv rating during the fast supply ramp (now held by a diode-connected unit on each drain), and the servo_loop bench, which did not finish at ff, passives bcs, 2.375 V, 105 C. `doc/ladder.md` is from `make ladder` on this circuit, with the schematic of every block.

ngspice needs help to find this chain's operating point. 10 Gohm from every node to ground (`rshunt`, in the configuration's SPICE options) moved the outputs by 0.16 mV at tt when it was added (op of the prbs deck, before the cascoded tail), and every bench of the chain seeds its operating point with the node voltages of the chain settled after a supply ramp (`build/nodeset/leira_drive.inc`, written by `tools/nodeset.py`). The reasons are in `doc/failures.md`.

## Matching and the offset servo

The kit draws npn13G2 mismatch once per instance, as a 10% sigma on emitter area whatever Nx. In the first cut the input pair's offset (22 mV sigma at its output) set the crossing, which spread over 31.4 to 57.2% in 30 samples at tt (prbs bench, schematic, first cut). The input pair, the middle limiter's followers and the middle pair are now separate Nx=1 instances (two, two and four per side) with the same total emitter area as before.

The offset servo (`cells/offset_servo.cir`) senses the middle followers' outputs (FP and FN) through 200 kohm and 15 pF, amplifies the difference with eight Nx=1 units per side, and steers a 1 mA injection pair between the input stage's two 100 ohm loads. It can move the input stage output by up to 100 mV differential. The loop has one dominant pole at the sense capacitor, so the signal path has a high-pass corner at the loop's unity-gain frequency, below 1 MHz at every corner. PRBS7 at 25 Gb/s has nothing under 197 MHz. The benches take their operating point at zero input, where the servo nulls the offset, and the transient is far too short for the sense capacitor to move. The servo sits ahead of the crossing-shift pair, because sensing after the middle loads would cancel the crossing control.

The servo_loop bench breaks the loop at the sense inputs with both Middlebrook injections. It prints the phase margin, the signed return ratio at 1 kHz (a reversed servo fails it), the corner, and what is left 4 us after 50 mV is put across the sense capacitor with a static input. The planted fault `servo_injection_swapped` swaps the injection bases and fails the gain row.

With the servo and the split instances, the crossing at neutral spreads over 45.9 to 54.1% in the same 30 samples (sigma 2.0%, against 5.9% before), and the deterministic jitter is at most 1.21 ps (4.8 ps before), in the `signoff run` above.

In DC the servo answers a static input, which a data stream never lets it do. The vce_dc bench therefore sweeps the input twice in one transient for each setting: first in a few hundred nanoseconds, far faster than the servo, so that its sense capacitor keeps its zero-input voltage as under data, and then over tens of microseconds, so that the servo answers as in DC.

## Bandwidth

The servo's sense and injection and the drawn output stage together took the chain to 13.6 GHz at slow_hot (ac bench, output stage extracted, before the change that follows). The middle limiter now has 50 ohm loads with 6 mA, and its tail is split in two with 20 ohm and 210 fF between the halves. The RC puts a zero near the middle load's pole, and the chain's response still rolls off with no peaking: 18.1 GHz at slow_hot and 21.2 GHz at tt in the `signoff run` above, output stage extracted. A 5 kohm piece at each sense tap hides the long sense resistor's capacitance from the followers.

## The VBT sink and the crossing control

The back-terminations return to VBT, and the output's idle-high level sits H_out = 25 ohm x (I_VBT + I_tail / 2) below VCC. The VBT sink's base hangs from a Vbe multiplier, so its current falls with temperature, and a tap of the ISWING line pulls it down by 25 times any rise in ISWING, so that H_out does not follow ISWING. At tt H_out falls from 0.555 V at -40 C to 0.391 V at 105 C. Over process it spreads much more (0.42 to 0.72 V cold), which is on the pending list. These levels are from DC runs of the chain on the schematic, before the crossing-shift cascodes and the cascoded tail, and the temperature sweep was not repeated since. On the present circuit the ladder report gives 0.444 V at tt, 0.424 V at slow_cold and 0.712 V at fast_cold (`make ladder`, schematic).

The crossing-shift pair steers 1.5 mA between the 50 ohm middle loads, 75 mV at full steer, through cascodes on VCAS. At an extreme the middle output's offset makes the output pair's common emitter step by about 60 mV between the two data states, and a plain lv NMOS tail followed that step by about 2% of its current (crossing deck with the output stage's schematic, settled levels at tt). The tail is therefore cascoded: 50 units of L = 0.13 um whose gate comes from one such unit on 1.2 kohm, fed through 5 kohm from VCC and held by 5 pF, so that at the crossing point the 55 tail units sit at 0.23 to 0.34 V over the cold corners and tt (`make ladder`, schematic). The headroom is least at slow_cold, where the cascode then has 0.11 V across it, so it holds the tail firmly only in the settled states, which is where the swing is judged. With the middle swing at 0.3 V per side, the output pair also stays fully switched in the state with less drive. The swing changes by at most 1.70% at the extremes (slow_hot, `signoff run` above), against 4.7% before. The attempts that led here are in `doc/failures.md`.

## Building and testing

```
make test     # netlists, the output stage layout and extraction, the measurement tests, signoff run on every configuration, the pending list
make sim      # the prbs bench at tt, with its figures
make layout   # the output stage GDS in build/layout (part of make all)
make crossed  # every bench at the crossed corners, into doc/crossed_corners.md (not part of make test)
```

`make ladder` records every npn13G2's Vbe and Vce, each lv device's Vds, each stage's idle-high level and swing, and the pole budget in `doc/ladder.md`, and is not part of `make test`. `make plots` redraws `doc/eye_tt.png` from the prbs bench at tt, and needs matplotlib. `make layout-plot` redraws `doc/output_stage_layout.png` with KLayout's Python module.

![Differential eye and outputs at tt, prbs bench](doc/eye_tt.png)

The project needs `signoff`, its sign-off command, together with ngspice, xschem, Magic, KLayout's Python module (in `$PYTHON_EXE`) and the IHP SG13G2 kit under `PDK_ROOT`. `signoff run` judges every bench against the locked limits at every corner and prints a verdict as its last line. Only `SIGNOFF PASS` there is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is where this design stands.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE netlist per leaf block (`.cir`), with the reason for each size beside the device, and the xschem schematic and symbol drawn from it by `tools/spice2sch.py` |
| `layout/` | `output_stage.tcl`, the Magic script that draws the output stage |
| `spice/` | `leira_drive.spice`, which connects the leaf blocks |
| `benches/` | ngspice decks, the shared fixture and the PRBS7 source (generated by `benches/prbs7.py`) |
| `measure/` | eye, edge, stress and small-signal measurements used by the benches, tested in `tests/` |
| `tools/` | schematic drawing, kit PCells for the layout, the merge of parallel fingers in the extraction, probe lists and the operating-point seed for the benches, the ladder report, the crossed-corner runs, plots |
| `signoff/` | `leira_drive.toml`, `output_stage.toml`, the copy of the locked limits, `pending` |
| `tests/` | tests of the measurements; `tests/cases/` holds the planted faults |
| `doc/` | design review, failures, output stage layout, crossed corners, ladder report |

The schematics are generated: edit the `.cir` netlist and run `make`, which redraws the schematic and netlists it with xschem, keeping estimated wire loads for simulation and dropping them (`lvs_ignore`) for LVS.
