# LEIRA-DRIVE datasheet

LEIRA-DRIVE is a 25 Gb/s NRZ limiting modulator driver for the transmitter of an optical link, delivered as transistor-level IP on IHP SG13G2. It takes 300 mVppd at matched 50 ohm inputs and drives at least 0.5 Vpp per side (1.0 Vppd) into 50 ohm per side, from one supply of 2.375 to 2.625 V over -40 to 105 C. A crossing-shift pair (XCP, XCN) moves the eye crossing without touching the swing, and an offset servo keeps device mismatch from moving it. There is no logic in the IP. Every control is an analog current or voltage.

Every figure in this datasheet comes from transistor simulation in ngspice, except the model_swing row, which compares the real-number model with the transistors, and the model curves, which say so. The output stage is its extracted layout (parasitic capacitance only, parallel MOS fingers merged by `tools/merge_parallel.py`), and the other five blocks are schematics with estimated wire loads. The two bias cell benches (bias_start and bias_loop) simulate the bias cell's schematic alone.

## Block diagram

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

The input stage gives the first gain and sets the input match. The middle limiter gives the output followers their drive, and its cascodes take the excess Vce so that the output stage keeps its headroom. The crossing-shift pair steers up to 1.5 mA between the middle loads, which offsets the middle stage's output ahead of the last limiting stage. The output pair switches its tail (about 50 x ISWING) between the two outputs, each of which has a 50 ohm back-termination to VBT. The offset servo has a high-pass corner below 1 MHz at every corner, far under the lowest frequency of PRBS7 at 25 Gb/s (197 MHz).

## Pins

| Port | Direction | Nominal | Range | Notes |
|---|---|---|---|---|
| VCC | supply | 2.5 V | 2.375 to 2.625 V | the only supply |
| VSS | ground | 0 V | | |
| INP, INN | input | 300 mVppd at the pins | characterised at 300 mVppd only | 50 ohm each to VTERM, which sits at VCC - 0.4 V. AC-coupled in the testbenches (10 nF) |
| OUTP, OUTN | output | swing in the table below | | open collectors with 50 ohm rppd back-terminations to VBT. OUTP is in phase with INP |
| ISWING | input, current | 0.52 mA into the pin | 0.40 to 0.60 mA | sets the output tail. The pin carries 30 pF of on-chip decoupling |
| IREF | input, current | 100 uA into the pin | | reference for every other bias. The pin sits at 1.2 to 1.5 V |
| XCP, XCN | input, voltage | both at VCC - 0.7 V | XCP - XCN from -0.2 to +0.2 V | crossing control. Positive raises the crossing |

## Operating conditions

| Condition | Value | Notes |
|---|---|---|
| Supply | 2.375 to 2.625 V | 2.5 V nominal |
| Temperature | -40 to 105 C | the simulator's temperature. The npn13G2 model adds its own self-heating |
| ISWING | 0.40 to 0.60 mA, 0.52 mA nominal | output tail about 50 x ISWING plus a 1 mA floor, so 27 mA at nominal |
| IREF | 100 uA | fed from VCC, a mirror has about 0.9 V of headroom at 2.375 V |
| XCP, XCN | common level VCC - 0.7 V, difference -0.2 to +0.2 V | both at the common level for a neutral crossing |
| Input drive | 300 mVppd at the pins, from 50 ohm per side | PRBS7 at 25 Gb/s with 12 ps edges (20 to 80%), 50 fF of pad on each input |
| Load, each output | 50 ohm to VCC, 50 fF of pad and 100 fF of modulator segment | |

The corners of the table are these five:

| Corner | MOS | npn13G2, rppd, cap_cmim | VCC | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 2.5 V | 27 C |
| slow_cold | ss | wcs | 2.375 V | -40 C |
| slow_hot | ss | wcs | 2.375 V | 105 C |
| fast_cold | ff | bcs | 2.625 V | -40 C |
| fast_hot | ff | bcs | 2.625 V | 105 C |

## Ratings and design rules

Two device rules protect the transistors, and each is checked by its own rows in the table below.

- Every conducting npn13G2 (above 10% of its largest current) keeps Vce under 1.6 V. It is checked in every corner transient of the prbs and crossing benches, and in sweeps of the input over temperature and at both ends of the ISWING range (rows `vce`, `vce_crossing`, `vce_temperature`, `vce_iswing_low` and `vce_iswing_high`). The fast corners run at 2.625 V, so the rule is shown at the top of the supply range.
- No sg13_lv device sees more than 1.32 V between any pair of its terminals in any legal state, because the kit rates thin oxide for a 1.2 V supply. The states checked are 10 ns and 10 us supply ramps of the bias cell and of the whole driver from every node at zero, and ISWING at zero (rows `mos_bias_start`, `mos_chain_start` and `mos_iswing_zero`).

Apart from ISWING at zero and the supply ramps, nothing outside the operating conditions has been simulated. There is no rating above 2.625 V. The cells contain no ESD protection, and ESD has not been reviewed.

## Characteristics

The table is generated from the values of the last whole `signoff run signoff/leira_drive.toml`. Min and Max are over the five corners and Typ is tt. Rows with mismatch run only as fixed-seed samples at tt, so their range over the samples stands in its own column. A row with no figure in the run reads "not run". Stretch rows gate nothing.

<!-- datasheet table, generated by tools/datasheet.py from build/signoff/leira_drive/spec/values.csv, signoff/leira_drive.limits.toml and signoff/leira_drive.toml; edit the tool, not this table -->
Every figure is from `signoff run signoff/leira_drive.toml`, in the bench named on its line.

| Row | What it is | Limit | Min | Typ (tt) | Max | Mismatch samples | Unit | Met | Source | Bench |
|---|---|---|---|---|---|---|---|---|---|---|
| `function_tt` | PRBS7 bits received wrong at the output, typical corner | at most 0 | 0 | 0 | 0 | – |  | met | transistors, output stage extracted | prbs |
| `function` | PRBS7 bits received wrong at the output | at most 0 | 0 | 0 | 0 | – |  | met | transistors, output stage extracted | prbs |
| `swing` | Output swing per side, settled levels of 25 Gb/s PRBS7 | at least 0.5 | 0.6785 | 0.6926 | 0.6955 | – | V | met | transistors, output stage extracted | prbs |
| `rise` | Output rise time, 20 to 80 percent | at most 16 | 7.842 | 8.851 | 10.2 | – | ps | met | transistors, output stage extracted | prbs |
| `fall` | Output fall time, 80 to 20 percent | at most 16 | 4.857 | 6.025 | 7.595 | – | ps | met | transistors, output stage extracted | prbs |
| `dj` | Deterministic jitter, peak to peak, noiseless devices | at most 6 | 0.1596 | 0.2323 | 0.3738 | – | ps | met | transistors, output stage extracted | prbs |
| `dj_mismatch` | Deterministic jitter with device mismatch, typical corner | at most 6 | – | – | – | 0.1732 to 0.7042 (10 samples) | ps | met | transistors, output stage extracted | prbs |
| `bandwidth` | Differential small-signal bandwidth, -3 dB | at least 14 | 18.07 | 21.16 | 24 | – | GHz | met | transistors, output stage extracted | ac |
| `return_loss` | Input return loss up to 12.5 GHz | at least 10 | 10.93 | 12.04 | 13.47 | – | dB | met | transistors, output stage extracted | ac |
| `swing_temp` | Swing change from -40 to 105 C at a fixed control current | -10 to 10 | -0.7292 | 0.8434 | 0.9732 | – | % | met | transistors, output stage extracted | swing_temp |
| `power` | Power at 2.5 V, 27 C, typical corner | at most 250 | 203.6 | 203.6 | 203.6 | – | mW | met | transistors, output stage extracted | prbs |
| `vce` | Largest Vce of any conducting npn13G2 | at most 1.6 | 1.422 | 1.422 | 1.559 | – | V | met | transistors, output stage extracted | prbs |
| `vce_crossing` | Largest Vce of any conducting npn13G2, crossing control at its extremes | at most 1.6 | 1.434 | 1.434 | 1.574 | – | V | met | transistors, output stage extracted | crossing |
| `bias_startup` | Bias cell settling after the supply ramp | at most 1 | 0.09458 | 0.1188 | 0.1578 | – | us | met | transistors, schematic | bias_start |
| `bias_stability` | Phase margin of the bias cell loop | at least 45 | 80.47 | 81.38 | 82.16 | – | deg | met | transistors, schematic | bias_loop |
| `model_swing` | Model against transistors, output swing | at most 5 | 0.03264 | 0.2395 | 0.502 | – | % | met | model | model |
| `swing_stretch` | Output swing per side, stretch | at least 0.6 | 0.6785 | 0.6926 | 0.6955 | – | V | met (stretch) | transistors, output stage extracted | prbs |
| `crossing_low` | Lowest eye crossing over the control range | at most 35 | 38.26 | 39.11 | 39.76 | – | % | missed (stretch) | transistors, output stage extracted | crossing |
| `crossing_high` | Highest eye crossing over the control range | at least 65 | 59.91 | 60.47 | 61.33 | – | % | missed (stretch) | transistors, output stage extracted | crossing |
| `mos_bias_start` | Largest voltage across any lv device of the bias cell during the 10 ns and 10 us supply ramps | at most 1.32 | 0.6892 | 0.7398 | 0.7955 | – | V | met | transistors, schematic | bias_start |
| `mos_chain_start` | Largest voltage across any lv device of the whole driver during the 10 ns and 10 us supply ramps | at most 1.32 | 0.9474 | 0.9761 | 1.004 | – | V | met | transistors, output stage extracted | chain_start |
| `mos_iswing_zero` | Largest voltage across any lv device with ISWING at zero | at most 1.32 | 0.9461 | 0.9746 | 1.003 | – | V | met | transistors, output stage extracted | iswing_zero |
| `vce_temperature` | Largest Vce of any conducting npn13G2 in DC sweeps of the input from -40 to 105 C in 15 C steps | at most 1.6 | 1.451 | 1.451 | 1.549 | – | V | met | transistors, output stage extracted | vce_dc |
| `vce_iswing_low` | Largest Vce of any conducting npn13G2 in a DC sweep of the input at ISWING = 0.40 mA | at most 1.6 | 1.406 | 1.406 | 1.539 | – | V | met | transistors, output stage extracted | vce_dc |
| `vce_iswing_high` | Largest Vce of any conducting npn13G2 in a DC sweep of the input at ISWING = 0.60 mA | at most 1.6 | 1.371 | 1.371 | 1.542 | – | V | met | transistors, output stage extracted | vce_dc |
| `crossing_swing` | Swing change per side with the crossing control at either extreme, against neutral | at most 2 | 0.8303 | 1.03 | 1.703 | – | % | met | transistors, output stage extracted | crossing |
| `crossing_mismatch` | Eye crossing with the control at neutral, every one of 30 mismatch samples | 40 to 60 | – | – | – | 44.62 to 54.38 (30 samples) | % | met | transistors, output stage extracted | prbs |
| `dj_mismatch_30` | Deterministic jitter, every one of 30 mismatch samples | at most 6 | – | – | – | 0.15 to 1.498 (30 samples) | ps | met | transistors, output stage extracted | prbs |
| `servo_stability` | Phase margin of the offset servo loop, broken at the servo's sense inputs | at least 45 | 78.49 | 88.71 | 100.2 | – | deg | met | transistors, output stage extracted | servo_loop |
| `servo_gain` | Return ratio of the offset servo loop at 1 kHz, signed, so a reversed servo fails | at least 4 | 4.752 | 11.49 | 21.82 | – |  | met | transistors, output stage extracted | servo_loop |
| `servo_settle` | Sense capacitor voltage left 4 us after a 50 mV preset, static input | at most 2 | 1.443e-05 | 0.07571 | 1.511 | – | mV | met | transistors, output stage extracted | servo_loop |
| `servo_corner` | High-pass corner of the signal path that the servo makes, taken as the loop's unity-gain frequency | at most 1 | 0.1373 | 0.3476 | 0.7381 | – | MHz | met | transistors, output stage extracted | servo_loop |
<!-- end of datasheet table -->

## Curves

The eyes, the small-signal curves and the swing against temperature are from the runs that `make datasheet` keeps in `build/datasheet` (`signoff sim signoff/leira_drive.toml` on one bench at the corners named), drawn by `tools/plot_datasheet.py`. They are transistor runs with the output stage extracted and the other blocks schematic, as the title of each plot says.

![Differential eye and outputs at tt](datasheet_eye_tt.png)

*Differential eye over one PRBS7 period and the first nanosecond of both outputs, prbs bench at tt. Transistors, output stage extracted, other blocks schematic (`make datasheet`).*

![Differential eye and outputs at slow_hot](datasheet_eye_slow_hot.png)

*The same at slow_hot, the corner with the smallest swing and the slowest edges in the sign-off run. Transistors, output stage extracted, other blocks schematic (`make datasheet`).*

![Differential gain and input return loss](datasheet_ac.png)

*Differential gain and input return loss, ac bench at tt, slow_hot and fast_cold. Transistors, output stage extracted, other blocks schematic (`make datasheet`). The gain is given per volt of differential source EMF. A matched input sees half of the EMF, so the gain from the pins is about 6 dB higher where the match is good. The dotted lines mark the -3 dB frequency that the bench reports. Return loss is shown differentially and for the worse of the two pins driven alone with the other terminated.*

![Swing against temperature](datasheet_swing_temp.png)

*DC swing per side (the worse side) from -40 to 105 C at fixed ISWING, swing_temp bench at the five corners. Transistors, output stage extracted, other blocks schematic (`make datasheet`). The bench sets each temperature itself, so two corners that differ only in temperature give one curve, which is labelled with both.*

![Output swing against ISWING, model](model_swing_iswing.png)

*Output swing per side against ISWING on the model, PRBS7 at tt (`make model-records`, with the parameters that the model bench fitted at tt from its block runs). The swing line is fitted from output stage runs at 0.40, 0.52 and 0.60 mA, so the points outside the stated range are extrapolated. Model, not transistors.*

![Eye crossing against the crossing control, model](model_crossing_control.png)

*Eye crossing and deterministic jitter against XCP - XCN on the model, PRBS15 at tt (`make model-records`). The model's output stage is a symmetric tanh with two poles, so it moves the crossing a little less than the transistors do; the crossing_low and crossing_high rows above are the transistor figures. Model, not transistors.*

![PRBS15 eyes on the model](model_eye_prbs15.png)

*PRBS15 eyes on the model at both ends of the control range and at neutral (`make model-records`). Model, not transistors. The records are tabulated in `model_records.md`.*

![Output stage layout](output_stage_layout.png)

*Drawn layout of the output stage, the GDS that `make layout` writes, drawn by `make layout-plot`. Its extraction is what every chain bench simulates. The floorplan is described in `output_stage_layout.md`.*

## Not characterised

- Noise is not run. The testbenches' devices are silent in transient, so the jitter in the table is deterministic jitter only.
- Only the output stage is extracted. The input stage, middle limiter, crossing-shift pair, offset servo and bias cell are schematics with estimated wire loads.
- The stretch crossing range (35 to 65%) is missed at every corner. The rows `crossing_low` and `crossing_high` give the range reached. A larger crossing-shift current widens it, but in three recorded attempts it cost more swing at the control's extremes than the project's 2% allows (`failures.md`, Crossing range).
- The idle-high level of the outputs spreads much further over process than planned. It is on the project's pending list (`signoff/pending`, vbt_sink_temperature). The rows of the table are judged with the sink as it is.
