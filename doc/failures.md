# Design failures

Each note gives what failed, why, and what was done. Each note names the run behind its figures; where none is named, the run was on the schematics with estimated wire loads.

## VTERM sink over 1.6 V Vce

The first input stage hung its two 4 mA VTERM sinks straight off VTERM. Their emitters sit about 0.2 V above VSS, so the prbs bench at tt printed vce_max_v = 1.88 V in `xdut.xin.xqta`. A 150 ohm rppd in each sink's collector now drops 0.6 V, which brings the input stage's largest Vce to 1.53 V at fast_cold (`make ladder`). The sinks are current sources, so VTERM's impedance is unchanged.

## Crossing-shift pair Vce at 2.625 V

Worked by hand before the block was simulated: with its bases at VCC - 0.7 V and its collectors on the middle loads, the device carrying 10% of the tail at a control extreme sits at about 1.62 V Vce at fast_cold, and a collector resistor does not help at that small current. A diode-connected npn13G2 in series with each collector takes one Vbe off instead. The block's DC sweep over the full control range then gave at most 0.80 V at fast_cold, and the chain's crossing bench keeps every device under 1.6 V.

## Output pair Vce at slow_cold

With the planned 13 units per side and 10 mA followers, the output pair reached 1.608 V at its 10% point at slow_cold in a block DC sweep. The worst corner is slow_cold rather than fast_cold, because the slow transistors raise Vbe while the high-resistance corner lowers H_out. The pair is now 16 units per side and the followers run at 8 mA, which lowers both Vbe. The block then gave 1.583 V, and the chain's prbs bench gives 1.54 V there. The cost was about 1 GHz of stage bandwidth.

## Follower sinks near 1.6 V at fast_hot

In both the middle limiter and the output stage, a hot follower has its smallest Vbe, so its sink's collector rides highest. The middle follower sinks would have reached about 1.65 V and the output follower sinks about 1.59 V. A 100 ohm level shift in the middle limiter and a 20 ohm collector resistor in each output sink hold them to 1.52 V and 1.53 V in block simulations.

## Middle tail current high

80 NB units gave 4.6 mA rather than 4 mA, because the tail drain sits at 0.4 to 1.0 V while the bias master sits near 0.3 V, and channel-length modulation at L = 0.5 um adds the rest. The tail is 70 units, 3.6 to 4.3 mA over the corners.

## VBN reference from an rppd

A 0.5 mA reference fed from VCC through an rppd would have moved about 20% with a 5% supply change, because the reference npn13G2 has only 0.5 to 0.65 V of headroom at its collector. The bias cell instead servos a replica sink against a 100 uA copy of IREF through a 5:1 resistor ratio, which keeps one VBN unit within 0.5% of 0.5 mA over the corners. An lv PMOS mirror was rejected, because its drain starts at 0 V with its source at VCC during a 10 ns ramp, which breaks the 1.32 V rule.

## Input tail current low

The input stage's tail emitter resistor was drawn at 76 ohm where 400/6 = 67 ohm was meant, so the tail ran at 2.71 mA rather than 3 mA (`make ladder` at tt). The resistor is now 0.76 um long.

## Output pair in soft saturation when hot

With a fixed 4 mA VBT sink, H_out is 0.456 V at tt (`make ladder`). The conducting output device then has its base-collector junction forward-biased by 0.25 V at tt and up to 0.38 V at fast_hot (block simulation), against the plan's 0.15 V. The edges are not slower for it, but the base current it draws is why, in the signoff run, the crossing bench at tt shows 0.675 V of swing at the control extremes against 0.712 V from the prbs bench at neutral. The cure is the temperature-following VBT sink, which lowers H_out when hot; it is not built yet. The sink is built now (see the VBT sink below), and the swing loss at the control's extremes turned out to have other causes (see the swing at the crossing control's extremes).

## Output stage layout too capacitive

The first drawing of the output stage put 47 fF on each output and 13 fF between OUTP and OUTN, which gave 16.7 GHz at tt and 14.3 GHz at slow_hot with the extracted stage. The cause was 2.5 um TopMetal1 output buses 1.7 um apart and a Metal3 tail bar beside every collector stack. Minimum-width buses 4.4 um apart, with the tail metal kept off the collector stacks, brought it to 37 fF per output and 8 fF between them, and to 17.2 and 14.7 GHz. The first DRC pass also found Metal2 and Metal3 pads under the minimum area at the via stacks and 0.29 um of pSD spacing between stacked sinks, and the first LVS pass one emitter-resistor VSS jog that missed its line. All were fixed in the script.

## Probe names lost in the extraction

With the extracted output stage the prbs measurement stopped with `no vector v(xdut.xout.cp1)`, because the follower sink nets were unlabelled and the parallel pair units lose their schematic names in Magic's netlist. The sink nets are now labelled in the layout, and the probe list is made from the extracted netlist on every build.

## Offset servo

- The first servo sensed the input stage outputs. Its sense resistors, the injection pair's collector-base capacitance and a common-mode shift took the chain to 13.8 GHz at slow_hot (schematic). Sensing the middle followers' outputs and 1 pF across the injection bases gave 14.5 GHz.
- The loop gain was 3.4 at slow_hot, because the injection pair's input resistance loads the sense outputs when beta is low. The sense point moved to the followers, where a larger load drop fits.
- A large static input switches the sense pair, and the device at 10% of its tail reached 1.72 V at slow_cold in the DC sweeps. Level-shift diodes in the sense collectors and a VBN tail fixed it.
- With 48 kohm loads the sense pair saturated at slow_hot (0.15 V Vce, gain 3.9). The loads are 40.5 kohm.
- After a 50 mV preset, 2.87 mV was left at 4 us at slow_hot, because the loop slewed on its injection range. The injection tail went from 0.6 to 1 mA.
- With the servo free, the DC sweeps read the output pair's Vce about 20 mV low, because in DC the servo answers the swept input. The vce_dc bench also sweeps with the sense capacitor held.
- The 200 kohm sense resistors carry about 18 fF at each end in the kit's model, on the middle followers' outputs. The follower-to-pair stage fell from 55 to 43 GHz at slow_hot. A 5 kohm piece at the tap now hides the long piece's capacitance.

## Bandwidth with the servo and the drawn output stage

With the servo, the split pairs and the extracted output stage together, the ac bench gave 13.64 GHz at slow_hot, under the 14 GHz of the specification. Stage by stage (AC transfer between the stage nodes at slow_hot) the output stage sat at 21 GHz and the middle stage at 30 GHz. The middle loads went from 62.5 to 50 ohm with the tail from 4 to 4.8 mA, the tail was split in two with 20 ohm and 210 fF of degeneration between the halves, and the sense resistors were split as above. The chain now gives 16.9 GHz at slow_hot and 20.0 GHz at tt (`signoff sim signoff/leira_drive.toml ac`, extracted output stage) with no peaking.

## VBT sink

- The temperature reference is a Vbe multiplier. With its collector on the reference line it reached 1.61 V Vce at tt in the prbs bench. A 150 ohm collector rppd brings it to 1.54 V or less.
- The sink's cascode first took its base from the reference line, which sits above VBT when cold, so the cascode saturated, and the swing_temp operating point found a false solution with a swing of -1.31 V. The cascode now has its own 1.5 Vbe base line.
- With two self-heating sink halves on one emitter resistor (and the two Widlar halves on another), ngspice lost the operating point at -4 C at the slow corners in swing_temp and at ISWING = 0.60 mA at tt in vce_dc. Each leg now has its own ballast resistor.
- The ISWING tap's standing drop (0.83 mA on 312 ohm) was a fixed current on an absolute resistance, so the resistor corner moved the sink's base by about 26 mV against a bracket of about 80 mV. A 100 uA NB copy (Mcc, under a VBN cascode) now pulls the multiplier's base node, which lifts VTC by the same drop on Rtc1, so the standing part cancels in every resistor corner and the sink falls with IREF. With the multiplier at 1.25 Vbe, a 0.8 mA Widlar and the Widlar diode fed from VCC (which offsets the multiplier's own rise with VCC), the sink runs 5.37 mA at slow_cold and 7.32 mA at fast_cold, 1.08 and 1.70 mA hot, 3.51 mA at tt (prbs bench at nominal ISWING, schematic blocks with the output stage extracted, `signoff sim` into a scratch folder). A VCC step of 0.25 V still moves it by 0.47 mA at -40 C.
- The first hold-down for VBN without IREF pulled the second stage's output (yo). That device is off in normal use with yo near VCC, and the prbs bench read its leakage as a conducting npn13G2 at 1.87 to 2.02 V Vce. It now sits on VBNDRV, about 1 V, and takes the line driver's current (at most 2.4 mA through Rvbnc) when IREF is missing.
- The sink followed the plan at tt only. H_out is 0.555, 0.454 and 0.391 V at -40, 27 and 105 C at tt, but 0.421 to 0.339 V at the slow corners and 0.722 to 0.470 V at the fast ones (schematic DC runs of the chain). The hbt corner and the supply feed of the reference multiplier set most of the spread. The repairs above narrowed it, and the feeds into VBT described under "The outputs' idle-high level over process" closed it.

## Swing at the crossing control's extremes

The project row asks that the swing at either control extreme differs from neutral by at most 2%. It was 4 to 5% on the first cut, and 8.8% at tt after the crossing-shift tail went to 2 mA into 50 ohm loads. Two mechanisms were found. At an extreme, the middle output's offset leaves the output pair not fully switched in one state (about 0.6 mA stays in its off side). And the output tail's drain steps by about 50 mV between the two states, so its drain-to-gate capacitance kicks the ISWING mirror line, which recovers over nanoseconds, and the tail current differs between the states. The VBT level does not set it: with the sink at 4 mA or 0.5 mA the change was the same. Three attempts are recorded below, each from the crossing bench at tt with the extracted output stage.

1. Middle swing from 0.24 to 0.32 V per side (tail 6.4 mA into 50 ohm), so the offset is a smaller part of the output pair's drive: 8.8% became 6.3%, and the control range narrowed to 38.0 to 61.6%.
2. Middle loads back at 62.5 ohm with the 4.8 mA tail (0.30 V per side): 8.3%, with the range at 34.9 to 64.7%, because the offset grew with the load.
3. Attempt 1 with 30 pF of cap_cmim on the ISWING line: 3.1%, with the range at 37.1 to 62.5%.
4. The 0.24 V middle swing with 30 pF of cap_cmim on the ISWING line, which is the circuit kept: 5.8%, with the range at 35.5 to 64.1%. Attempt 3 was better at tt, but its larger middle swing raises the crossing level that the output pair's Vce follows, and the crossing bench at slow_cold already gives 1.575 V without it.

A larger middle swing and a tail that does not move its own gate line both help, and the next step was a cascoded tail drain.

The settled levels of the final clean-clone run at tt (crossing bench, extracted output stage, control at -0.2 V against neutral) split the two mechanisms. OUTP: high 9 mV lower, low 12.8 mV lower; OUTN: high 2.4 mV lower, low 25 mV higher. Through the 25 ohm that each output sees, the off side leaks 0.36 mA in the state with the smaller drive, and the tail carries about 0.6 mA more than at neutral in one state and 0.6 mA less in the other. So most of the 3.9% at tt is the tail current following its own drain step between the states (about 4.5% of 27 mA for a step of the order of the 75 mV offset), not incomplete switching. The output tail's lv NMOS sits at 0.36 to 0.67 V Vds at balance (ladder report), near the edge of saturation, where its output conductance is high. This points at a cascoded output tail, which the headroom ladder must make room for.

The fifth attempt, a cascoded tail, is the circuit kept. Each figure below was run on the crossing deck of a sign-off run with the output stage's schematic in place of its extraction, at the low and neutral settings. A plain lv NMOS gains little from a longer channel (L = 1 um with twice the width gave 7 mS of output conductance at 27 mA against 8.4 mS, DC sweep at tt), and an npn tail has an Early voltage of about 5 V, so the tail drain needs a cascode. A 50-unit cascode with L = 0.13 um takes the tail drain's step from the tail current, but three further things mattered. The cascode's gate must be held by a capacitor, since the step reaches it through the drain-to-gate capacitance (2.4 to 3.5 % without one, 0.9 % at tt with 5 pF). The tail units must sit well into saturation under the cascode, because at 0.16 V they were near triode and their current still followed the 3 mV that the cascode's source moves (3.1 to 3.4 % at tt). And the off side's leak then sets the rest (3.1 % at slow_hot with the 4.8 mA middle tail, 1.8 % with 5.4 mA and 1.2 % with 6 mA). A reference cascode on the master, which would match the two drain voltages, broke the chain's operating point in 3 of the 15 cases of the crossing deck (three settings at five corners, one case at tt and two at fast_hot), and so did every option set tried against it (other 10 Gohm shunt values, gmin 1e-13, no first Newton iteration, more gmin steps, source stepping only, and a ramped transient operating point); a plain diode master with 55 tail units instead of 50 solves all 15. With the cascode gate from its own leg (one cascode unit on 1.2 kohm, fed through 5 kohm from VCC, 5 pF) and the 6 mA middle tail, the crossing bench gives 0.78 to 1.64 % (slow_hot) at the five corners on the schematic (`signoff sim` of the crossing bench with the output stage's schematic), against 2.9 to 4.7 % before.

## Operating point lost at fast_hot

With the crossing-shift tail at 2 mA (four units, 50 ohm degeneration) the whole driver found no operating point at fast_hot: dynamic and true gmin stepping, source stepping and the transient operating point all failed, in the VTERM sink, so the ac and swing_temp benches gave nothing there. Swapping one block at a time back to its earlier netlist in a plain operating point at fast_hot found the crossing-shift pair alone: with its 1.5 mA tail the operating point converges at once. The tail is back at 1.5 mA, which gives 75 mV at full steer into the 50 ohm loads and narrows the control range. Attempt 4 in the next section was made with the 2 mA tail.

## No operating point at tt

On a clean clone, `signoff run` found no operating point for the whole driver at tt in the prbs and crossing benches, and at -40 C at tt in swing_temp: dynamic and true gmin stepping, source stepping and the transient operating point all failed, and ngspice reported a self-heating bipolar's temperature going to NaN on the way. The same circuit solved at the four other corners.

The diagnosis used plain operating points of the prbs bench's fixture (`op` on the deck that `signoff sim` wrote, schematic blocks with the extracted output stage). Those at tt, -40 C, with self-heating turned off block by block (a diagnosis only), solved only when it was off in the crossing-shift pair, either in its pair or in its diode-connected level shifters alone. Those shifters became cascodes on VCAS, which also keeps the pair's collectors still when the middle loads swing with data. That solved tt at 27 and -40 C, but a wider grid (three processes, -40 to 105 C in five steps, both supply ends) still failed in a few cases, the vce_dc fixture failed at tt, -40 C, and slow_cold then failed in the prbs, crossing and ac benches. The first-cut bias cell in place of the new one failed 5 of 32 grid cases, skipping the first Newton solve failed 3, and the KLU solver 11, so the weakness is spread through the chain and not in one block.

A ramped-supply transient operating point as fallback was tried next. With the benches' 100 nF input coupling (10 us into 100 ohm) it ended before the coupling had charged, so the prbs run at tt (`signoff sim signoff/leira_drive.toml prbs --corner tt`) began with the input common mode 0.4 V low, and the input pair read 1.75 V Vce. Its outputs did end within 13 uV of the Newton solution at tt, but at slow_cold, with the cascodes, the ramp itself failed with "timestep too small".

What mended it: 10 Gohm from every node to ground (`rshunt` in the configuration's SPICE options). All 32 grid cases solve in 5 to 21 s, and the outputs move by 0.16 mV at tt against the unaided solution there. 1 Gohm solved them too, but moved the outputs by 1.6 mV through the servo's sense nodes. The input coupling in the benches is now 10 nF (1 us), which is still far below anything in PRBS7 at 25 Gb/s, so that if ngspice ever falls back to its own transient operating point (10 us by default) the coupling has charged by its end.

## Operating point seed

The cascoded tail brought the trouble back. With the 10 Gohm shunts, the crossing deck's operating point failed in 3 of 15 cases with a reference cascode on the master, and 1 of 30 mismatch samples of the prbs bench at tt failed with the cascode kept (`signoff sim` of the prbs bench with 30 samples, schematic output stage). Stopping the Newton solve after its first iteration showed every node at NaN already, and that stayed so with self-heating turned off in every npn13G2, every rppd replaced by an ideal resistor and the bench's current sources made plain DC sources (a diagnosis only). So the solve from all nodes at zero breaks at once, and whether gmin stepping then recovers depends on small details, which is why a new device or another mismatch draw can lose the operating point while the circuit itself is sound. A transient from zero with the supply ramped and `uic` has no such trouble, because every capacitor loads the first steps.

So `make` now writes build/nodeset/leira_drive.inc (tools/nodeset.py): the whole driver at tt, extracted output stage, 13 us after a 2 us supply ramp, as `.nodeset` lines, and every bench of the chain includes it. A seed only starts the solve, so each operating point is still its own corner's and sample's. With it all 30 mismatch samples solve (29 of 30 without), and the failing sample's outputs agree within 4 uV with the solution reached from a converged neighbour's state (op of that sample's deck, schematic output stage). The seed's own transient is not immune either: with a 1 us ramp and a 20 ns largest step it stopped at 0.78 us on the same NaN, while 1 us with a 2 ns step, 2 us with a 5 ns step and 10 us with a 20 ns step all ran, and the 2 us ramp is kept (its state agrees with the 1 us one within 0.3 mV on every named node). One deck does not take the seed: the ladder report's AC pole deck ended in a segmentation fault of ngspice at tt with it, also with only the seed's nodes that exist in that deck, and runs without it, so `tools/ladder.py` leaves the seed out there.

## CI time

The first clean-clone CI of the servo and the drawn stage took 64 minutes and ended in time-outs. The vce_dc bench ran 26 sweep pairs of 620 DC points at each corner, and ngspice took about 0.5 s a DC point with the self-heating bipolars, so it passed 30 minutes at tt. It is now one transient a setting, a fast sweep for the held servo and a slow one for the free servo, at about 40 ms a step. The prbs and crossing benches settle 25 bits (1 ns) before the measured period instead of 50, and run at reltol 1e-3, which gave the same figures to 0.2 fs and 0.01 mV at tt (the prbs deck run both ways by hand). The whole `.ci/run` now takes 29.6 minutes on a clean clone. The servo_loop bench had kept the bias cell's old port list, so it gave no figure, and the planted servo fault then counted as uncatchable; its bias cell now has the ISWING port, and tests/test_chain_wiring.py holds the bench's copy of the chain to spice/leira_drive.spice (it fails on the old bench).

The cascoded tail doubled the extracted output stage's MOS count. Magic writes every finger as a device, 1,470 of them with 380 shorted dummies, and a crossing transient at tt took 540 s against 18 s for the same deck with the output stage's schematic, so `signoff run` had passed 45 minutes in the mismatch samples when it was stopped. tools/merge_parallel.py now merges the fingers that share all four nets and their geometry into m-multiplied devices (10 in all), drops the shorted dummies and keeps every capacitor, and the driver's configuration names that netlist as the output stage's extraction. The prbs bench at slow_hot gives the same figures both ways (swing 0.67852 against 0.67845 V, rise 10.204 against 10.204 ps, Vce 1.4585 against 1.4585 V, `signoff sim` of the prbs bench), and a prbs transient at tt takes 39 s.

## Bias cell reference at the crossed corners

`make crossed` found the bias cell's reference copy xbias.xmref at 1.325 V (slow_devices_bcs_hv_cold) and 1.322 V (ss_wcs_hv_cold) during the 10 ns supply ramp, over the 1.32 V lv rating; the locked corners give at most 1.294 V. One attempt, not kept: equal rppd bleeds from the master and reference drains to VSS. With 100 kohm (3 uA) and with 300 kohm (1 uA) the ramp peak fell to 0.80 V at both crossed corners and at most 0.92 V at the locked ones, but the bleed on the master's drain is fed from IREF, so every NB copy lost its share: at slow_hot the replica tail settled at 94.8 uA against 95.9 uA before, outside the start-up bench's 5% window, and bias_startup failed there (`signoff sim signoff/leira_drive.toml bias_start bias_loop`, schematic). What was kept is a diode-connected npn13G2 unit on each of the two drains. While NB is still low in the ramp it holds the drain near one Vbe, and at the 0.3 V working drain it passes about 1 nA at 105 C, so the NB copies are untouched. The ramp peak is 0.80 V at both crossed corners and 0.80 V at the locked ones (bias_start at slow_devices_bcs_hv_cold and ss_wcs_hv_cold, and at the five locked corners, `signoff sim`, schematic), and bias_startup stays at 0.158 us (slow_hot).

## Servo loop bench at a crossed corner

At ff, passives bcs, 2.375 V, 105 C (`make crossed`), the servo_loop bench had not finished after 30 minutes, and a rerun of its deck by hand was still in dynamic gmin stepping of its first operating point after 4 minutes. The bench takes four operating points (one for each analysis), and at this corner each crawls instead of failing. The bench itself was not changed. After the bias cell's start-up clamps went in, the same corner finished in about four minutes, with its first operating point in 13 s (phase margin 91.3 deg, loop gain 8.8, settling 0.09 mV, corner 0.31 MHz, `signoff sim tools/crossed_corners.toml servo_loop --corner ff_bcs_lv_hot`, output stage extracted). Nothing in the clamps should help a DC solve, so we read this as the chain's operating point being sensitive to small changes of the netlist, as in the notes above, and not as a cure. The operating-point seed (above) is what is meant to make it hold; with it, `make crossed` ran the bench at all four crossed corners.

## Benches

- The first vce_dc bench swept the input in 5 mV steps with a fine sweep of only +-4 mV, but the output pair switches over about +-40 mV of input EMF. Its 10% point fell between two coarse samples, so the figure depended on where the samples landed: 1.604 V before the input tail fix and 1.561 V after it, at ISWING = 0.40 mA and slow_cold. With 0.2 mV steps over +-50 mV the figure is 1.603 V, and the row stays on the pending list. The ladder report got the same finer sweep.

- The chain start-up bench stopped with "timestep too small" at fast_cold, 2 ps into the run. The bench held the crossing control at VCC - 0.7 V while VCC itself started at zero, so the control forward-biased the pair's base-collector junctions. The control now follows VCC.
- The first ac bench kept the 180 degree phase of the INN source in its single-ended run, so the INN return loss came out negative. The single-ended runs now set the phase to zero.
- The vce_dc bench lost its operating point at ss MOS, hbt wcs, res and cap bcs and 2.625 V from 20 C up, so Vce over temperature there was unknown. Two things failed. A sweep that starts with the input stage fully switched (EMF at -0.3 V) found no operating point there even from a fresh start, and the second point of a fine sweep (0.2 mV from zero) ran out of the default 50 iterations in the VTERM sink, after which every later temperature failed from the state it left. Every sweep now starts at zero input and runs outward, with 500 iterations a point (`itl2`). The bench converges at every temperature of that corner, with the worst Vce 1.545 V at ISWING = 0.40 mA (`signoff sim tools/crossed_corners.toml vce_dc --corner slow_devices_bcs_hv_cold`, schematic, first-cut circuit), and slow_cold gives the same figures as before.

## Model swing from a soft limiter

The model's first fit took the output stage's limit level straight from the swing that its block run measures with the output stage driven at the middle limiter's full level. A tanh of the fitted small-signal gain (6.5 at tt) is still 0.5% short of its limit at that drive, where the switched pair is fully over, and the middle tanh was softer still, so the model's swing came out 1.2% below the chain's at tt (model bench, `signoff sim signoff/leira_drive.toml model --corner tt`, output stage extracted). The bench now drives the output stage at the middle limiter's own settled level for the PRBS7 drive at the pins, taken from the input and middle block runs, and sets the tanh's limit so that the model's own settled middle level gives the measured swing. The error at tt fell to 0.24% in the same bench.

## Model bench netlist

The first model bench named only the output stage in its `cell` key, and its block decks stopped at "unknown subckt" for the bias cell, because the command's netlist holds only the cells that the bench lists. The bench now lists every leaf block, so the chain run at the end has the offset servo too.

## Crossing range (stretch)

The stretch rows ask for a crossing from 35% or less to 65% or more over the control range. With the crossing-shift pair's 1.5 mA tail steering 75 mV of differential offset into the 50 ohm middle loads, the crossing bench reaches 39.8 to 59.9% at slow_hot and 38.3 to 61.3% at slow_cold (`signoff run`, output stage extracted), and the model gives 41.2 to 58.8% at tt (`make model-records`). The crossing moves about 10 points per 75 mV at slow_hot, so the stretch needs about 112 to 125 mV. Three attempts, each run with the crossing bench at slow_hot, slow_cold and fast_hot (`signoff sim signoff/leira_drive.toml crossing`, output stage extracted), all on top of the present circuit:

| Attempt | Crossing at slow_hot | Swing change at the extremes (limit 2%) | Largest Vce at the extremes (limit 1.6 V) |
|---|---|---|---|
| 2.5 mA crossing-shift tail (five VBN units), 40 ohm degeneration | 35.4 to 64.3% (33.4 to 66.2% at slow_cold) | 3.34% slow_hot, 3.02% slow_cold | 1.610 V slow_cold |
| 2.0 mA tail (four units), 50 ohm degeneration | 37.4 to 62.3% | 2.46% slow_hot, 2.17% slow_cold | 1.590 V slow_cold |
| 2.5 mA tail and a 7 mA middle tail (0.35 V per side), so that the weaker state keeps more drive | 36.2 to 63.5% | 2.72% slow_cold, 2.34% slow_hot | 1.629 V slow_cold |

Every attempt that widens the range breaks the project's crossing_swing row, and the larger ones the Vce row at the extremes too. A larger offset on one middle load moves that side's level further, and the output stage's settled levels then follow it, which is the same mechanism that the cascoded tail had to hold at 75 mV. The crossing-shift pair stays at 1.5 mA, and the two stretch rows stay printed as missed with the best figures above, until an output stage with more headroom (the cascoded output stage that the specification plans next) takes the larger offset.

## VTERM sinks over mismatch

The 150 ohm collector resistors of the VTERM sinks (see the first note) turned the sinks' current error into Vce at about 0.26 V per mA, and every VBN current follows one IREF copy. Over 30 mismatch samples of the prbs bench the sink xin.xqta reached 1.638 V at fast_cold, and 1.6 V with IREF 7% low. Each resistor is now a diode-connected npn13G2 (Nx=8, the sink's own size), which takes one Vbe whatever the current, so the sink's Vce moves by millivolts per mA. The prbs bench at fast_cold then named the output stage's follower sink as the worst device, at 1.436 V, and no longer the VTERM sink (`signoff sim signoff/leira_drive.toml prbs --corner fast_cold --samples 0`, output stage extracted, before the bias cell's repairs).

## Supply ramp with IREF at zero

The first iref_zero deck took its nominal currents from an operating point before the ramps, with the supply written as `dc {vdd} pwl(...)` so that the operating point saw the full supply. ngspice then stopped every corner at the ramp's first time point ("timestep too small; initial timepoint", in the VTERM diode), because the DC value also seeded the ramp's start. Runs of the same deck by hand passed or failed on small changes (a smaller first step, one more saved vector), so the cure was not taken from them. The supply is now a plain ramp, as in chain_start, and the nominal currents come from the last point of a third ramp with IREF present, 2 us after the supply settles. The bench runs at all five corners (`signoff sim signoff/leira_drive.toml iref_zero`, output stage extracted).

## VBT as an AC ground

VBT hung on the bias cell's sink with about 5 fF, so it followed the outputs in common mode. The s22 bench gave |Scc22| of +0.34 dB at tt and +0.39 dB at slow_cold, and each output's own eye crossed at 62.6 to 63.4% with up to 3.9 ps of dj (prbs bench at tt, slow_hot and fast_cold, output stage extracted). Two 5 pF cap_cmim from VBT to VCC were drawn beside the back-terminations, because the kit caps one MIM plate at 5625 um². With 10 pF alone |Scc22| was still slightly above 0 dB up to about 13 MHz (+0.003 dB at tt, +0.017 dB at slow_cold), because the output pair's self-heating gives its collectors a small negative common-mode conductance (about -7.4 uS per side at tt), against which 10 pF is still about 3 kohm at 10 MHz. A damper of 5 kohm and 1.8 pF from VBT to VSS adds about 50 uS there and nothing at DC. The kit's rule Rppd.c allows only the PCell's one contact bar on an rppd head, so the back-termination path could not get more contact rows, and its rating is taken from its vias and metal, with the head covered by the rppd's own 1.2 mA/um.

## Nothing held off without IREF

The iref_zero bench (10 ns and 10 us ramps with IREF at zero, output stage extracted) found three paths in turn.

1. VBN's amplifier had its tails on VBN itself, so without IREF its loads lifted VBN to about 0.95 V. The tails now run from NB copies, and a hold-down (Qkill) pulls the line driver's output down when NB is missing. The replica xbias.xqrep still reached 2.0 V at slow_hot, because the one hold-down transistor with 27 uA of base drive could not take the line driver's 2.4 mA there.
2. With VBN down, the VBT sink still ran (its ISWING tap is switched by VBN), and its cascodes reached 1.85 to 2.0 V Vce. A second hold-down (Qkill2) now pulls the sink's cascode line down.
3. ISWING still ran the output tail, and with the followers' sinks off the output pair passed 1.6 V Vce at 0.5 to 0.6 mA during both ramps (1.64 V at slow_cold, 1.63 V at fast_cold). A third hold-down (Qkill3) shunts the ISWING line.

The three share one base line fed by 15.5 kohm from VCC, held down by four NB units when IREF is present, with 200 fF from VCC so that a 10 ns ramp lifts it at once. With all three in place the bench gives at most 1.03 V for any npn13G2 over 10% of its nominal current, and 1.26 V for the lv devices, at every corner (`signoff sim signoff/leira_drive.toml iref_zero`, output stage extracted). The IREF offset copy's drain (ccm) floats without IREF, and the fast_hot ramp stopped with "timestep too small" in it until it got a diode clamp like the master's.

## The outputs' idle-high level over process

After the bias cell's first repair the ratings bench still missed two rows: a back-termination carried 12.07 mA at fast_cold with IREF 10% high (1.207 mA/um against 1.2), and the settled conducting output pair unit sat at 0.458 to 0.474 V Vce at fast_hot against 0.5 V. At the same time the prbs bench needed H_out high enough at slow_cold for 1.53 to 1.55 V Vce, so that 30 mismatch samples stay under 1.6 V. H_out is 25 ohm times the sink current plus half the tail, so at fast_hot with ISWING at 0.60 mA the tail's own share (about 0.39 V) was already too much, whatever the sink did. Each attempt below is the ratings bench at fast_cold, fast_hot and slow_cold with IREF at 90, 100 and 110 uA, and the prbs bench at slow_cold (schematic blocks, output stage extracted, `signoff sim` in a scratch copy).

| Attempt | fast_cold back-termination, IREF 110 uA | fast_hot settled Vce, worst | slow_cold Vce (prbs) |
|---|---|---|---|
| sink as repaired | 12.07 mA | 0.458 V | 1.532 V |
| Widlar pull-down 28% stronger | 10.83 mA | 0.482 V | 1.580 V |
| 310 ohm from VCC into VBT | 10.54 mA | 0.514 V | 1.583 V |
| the same with a 20% lighter Widlar | 11.21 mA | 0.492 V | 1.554 V |
| IREF offset halved, multiplier at 1.45 Vbe | 11.61 mA | 0.497 V | 1.560 V |
| ISWING tap 25% stronger, multiplier at 1.29 Vbe | 10.94 mA | 0.518 V | 1.605 V |
| 310 ohm feed and a diode (Nx=10, 60 ohm) from VCC into VBT, Widlar 28% lighter | 10.53 mA | 0.507 V | 1.555 V |
| the same with a Widlar shunt taking 3 to 5% of ISWING (kept) | 10.55 mA | 0.541 V | 1.553 V |

The feeds from VCC (the row before the last) are what the first full `signoff run` held, with 7 mV of margin at fast_hot with IREF at 110 uA. The resistor feed acts as a conductance on VBT, which lets H_out sit below the tail's share when hot and compresses its spread over process by about 14%. The diode conducts when VCC - VBT (twice H_out) passes its Vbe, which falls with temperature, so it lowers H_out hot and at the fast corner's high level and hardly at all at slow_cold. Over 30 mismatch samples at fast_hot with IREF at 110 uA, though, the settled unit fell to 0.483 V (ratings bench, `signoff sim` with samples). Most of its 12 mV sigma comes from the output tail's mirror master, one 10 um² device that sets the whole 27 mA, through both the swing and the tail's share of H_out. A Widlar output in the bias cell (Qsh, 3.2 kohm) now takes about 17 uA of ISWING cold and 25 uA hot, so the tail runs 3 to 5% under 50 times ISWING. That gave 0.541 V at fast_hot with IREF at 110 uA at nominal mismatch, and 1.553 V at slow_cold in the prbs bench, at the cost of about 3.5% of swing (0.654 V at slow_hot against 0.680 V, same runs). The margins are still small, because the sink spreads over process. A sink whose reference does not follow the hbt and resistor corners would widen them.

## rppd density with IREF high and mismatch

With IREF at 110 uA every VBN current is 10% higher, and 30 mismatch samples added up to 8% more (ratings bench at fast_hot and slow_cold with samples). The output followers' sink emitter resistors (4 um wide) reached 1.211 mA/um at fast_hot, and the offset servo's injection resistors (1 um) sat at 1.12 mA/um at nominal mismatch. The four emitter resistors are now 4.5 um by 0.595 um (49.84 against 49.91 ohm at 27 C, kit's rppd alone), with two Via1 rows on each head and Metal3 over the emitter link, and the injection resistors 1.2 um by 2.03 um (496 against 494 ohm). At slow_hot with IREF at 110 uA the emitter resistors then carry 1.033 mA/um (`signoff sim signoff/leira_drive.toml ratings --corner slow_hot`, output stage extracted).

## VBN current mismatch

Every VBN sink follows one IREF copy. Over 30 samples of the bias cell alone the VBN current spread with a sigma of 3.2% before the repairs and 2.6% after them, against the 1% asked for (bias cell bench with the probe sink free of mismatch). Switching mismatch off part by part gave 2.4% from the master and its reference copy, 1.7% from the replica sink, 0.42% from the resistor ratio and 0.44% from the amplifier's first stage. The kit draws lv NMOS threshold mismatch as 3.9 mV over the square root of the area in um² (m counted), so the copy needs about nine times its area at the same current density to get under 1%. With IREF fixed at 100 uA that means a longer channel, and a long-channel master moves NB against the 0.5 um copies in the other blocks by about 45 mV over the corners even at L = 1 um. This was not solved. The ratings hold over mismatch without it, because the sinks' Vce no longer follows their current (see VTERM sinks over mismatch).

## Planted fault in the bias cell after its repair

The planted swap of the VBN amplifier's inputs was caught by bias_startup before the repairs. With the repaired cell its faulty copy still fails the row at slow_cold, slow_hot and fast_hot (2.0 to 2.5 us), and at tt in the last run, but at tt and fast_cold the 10 us ramp stopped with "timestep too small" at the same time point (10.7 us at tt) whichever device ngspice named (three variants of the cell were tried), and with the last circuit it still stops at fast_cold. Since the VBT sink's upper cascode (see Bias cell start-up with IREF present) the faulty copy also stops at fast_hot, 140 ns into the fast ramp in xbias.xqvbttop, and fails at tt, slow_cold and slow_hot (2.5 us). With no value at a corner the fault check counts no catch. The fault stays planted and is listed as a miss in `signoff/pending`. The hold-down added with the repair got its own planted slip (its feed resistor on VSS), which the iref_zero bench caught at every corner (1.76 to 2.52 V). Since the start-up clamps of the next note it fails at tt, fast_cold, fast_hot and slow_cold (1.67 to 1.84 V, in the output stage and xbias.xqamp1a) and gives 1.56 V at slow_hot (`signoff sim signoff/leira_drive.toml iref_zero` on a fault copy, output stage extracted).

## Each output's own crossing

A modulator arm sees one output, so each side's own eye must cross within 40 to 60%. With VBT floating it crossed at 62.6 to 63.4%, and the VBT capacitors brought it to 58.4 to 59.8% (prbs bench, `signoff run`, output stage extracted). What is left is a common-mode bump at every transition: at slow_cold the outputs' common mode sits 65 mV above its settled level at the differential crossing, because the output pair's common emitter dips by about 62 mV there (half the tail in each device, and the middle limiter's own common-mode dip of 29 mV passed on by the followers), and the charge that the tail node gives up comes out of the pair's collector currents (prbs deck at slow_cold with the inner nodes saved, in a scratch copy). The bump is a fixed voltage, so a smaller swing raises the crossing: the ISWING shunt above took slow_cold from 59.83% to 60.06%, and half of it to 59.96%, while the settled Vce over mismatch needs more than half of it (0.499 V at fast_hot with IREF at 110 uA and half the shunt, 30 samples). The middle limiter's split-tail capacitor was then raised from 210 fF to 430 fF (59.87%) and to 600 fF (59.74%, kept), which sharpens the middle edges, at the cost of 0.4 to 0.5 dB of peaking in the chain's response (ac bench at slow_hot and tt, bandwidth 21.7 and 26.4 GHz against 17.9 and 20.9 GHz before), all `signoff sim` in a scratch copy. Capacitors from each output to the tail node would cancel the bump, but about 0.33 pF on each output costs more bandwidth than the chain has.

## Model bench block run at fast_hot

With the ISWING shunt in the bias cell, the model bench's middle-limiter block run lost its operating point at fast_hot (Newton, gmin and source stepping and the transient operating point all failed, first in xbias.xqmcas), so model_swing had no value there (`signoff run`, output stage extracted). The chain benches had not failed, because they seed the solve with the chain's settled state. The block decks now take the same seed, with the `xdut.` prefix dropped so that the names match blocks placed at the top level; ngspice ignores the seeds of blocks that a deck leaves out. The model bench then gave 0.03% at fast_hot and 0.28% at tt (`signoff sim signoff/leira_drive.toml model`, output stage extracted).

## Bias cell start-up with IREF present

The chain_start ramps, judged like iref_zero (largest Vce of any npn13G2 while it carries over 10% of its nominal current), gave 2.03 to 2.69 V in the bias cell. In the 10 ns ramp no bias current flows until VCC is full, because IREF charges the 4 pF Cnb at 100 uA and NB only starts at about 35 ns. Every current then rises 40 to 130 ns after VCC, and a device whose collector load is a resistor reaches 10% of its current with nearly the whole supply across it. Three parts of the cell were changed for this.

- The helper follower's collector (hcol) hung on 8 kohm, which drops nothing at the 12 to 16 uA it carries when it starts. It now sits on a 1.5 Vbe multiplier (Qhmult) fed by 2.8 kohm, at 1.14 to 1.32 V.
- The reference cascode xbias.xqrcas had Mref on from NB while VBN was still held low, so rdrain fell to VSS with cref near VCAS. A 1.5 Vbe clamp (Qrcl) now sits across it. Its current still ends in Mref, so zref does not move. In normal use its divider (94 kohm) takes 8 to 11 uA from Qrcas, and the clamp leaks a little when hot, so rdrain sits 1 to 17 mV higher than before (17 mV at fast_hot) and VBN moves by at most 2 mV.
- VBT stays near VCC until the output tail comes up, while Qkill2 releases the sink's cascode line within a few ns. The four legs now share one upper cascode (Qvbttop, 16 units) with its base at 0.81 VCC from a divider. Its emitter node needed a 100 fF wiring estimate, because without it the bias_start bench's fast ramp stopped with "timestep too small" at fast_hot, 0.2 ps into the run, with the node floating between two off devices. A 100 kohm leak in its place did not cure it.

| Device | Before | After |
|---|---|---|
| xbias.xqhelp | 2.02 to 2.38 V | 0.95 to 1.17 V |
| xbias.xqrcas | 2.20 to 2.69 V | 0.98 to 1.21 V |
| xbias.xqvbtc1 to 4 | 2.32 to 2.57 V | 1.01 to 1.56 V (fast_hot) |
| xbias.xqvbttop (new) | | 1.15 to 1.48 V |

These are the chain_start bench at the five corners (`signoff sim signoff/leira_drive.toml chain_start`, measured with `python3 -m measure.post ramp`, schematic blocks with the extracted output stage), both ramps. The rows that the bias cell touches held at every corner they were run at. The table gives the worst corner of each, from the same kind of run (ratings with IREF at 90, 100 and 110 uA, prbs at tt, slow_cold, fast_cold and fast_hot).

| Row | Before | After |
|---|---|---|
| bias_startup | 0.271 us | 0.286 us (fast_hot) |
| bias_stability | 75.0 deg | 75.6 deg (fast_hot) |
| mos_bias_start, mos_chain_start | 1.016 V, 1.241 V | 1.016 V, 1.241 V |
| mos_iswing_zero, mos_iref_zero | 1.003 V, 1.255 V | 1.003 V, 1.255 V |
| vce_iref_zero | 1.033 V | 1.345 V (slow_cold) |
| vce_static | 1.569 V | 1.569 V (slow_cold) |
| settled_vce | 0.541 V | 0.541 V (fast_hot) |
| rppd_density | 1.055 mA/um | 1.054 mA/um (fast_cold) |
| prbs swing, vce | 0.660 V, 1.554 V | 0.660 V, 1.554 V |
| power at tt | 200.9 mW | 203.3 mW |

vce_iref_zero is now the multiplier Qhmult, which runs without IREF with its Vce equal to the line voltage.

What is left, all in the 10 ns ramp unless stated:

- The replica xbias.xqrep reads 2.06 to 2.54 V. Its collector sits at VCAS less 2.6 kohm times its current, which is 0.13 V below VCAS at 10% of 0.5 mA whatever the speed of the start. No cascode fits, because zrep is only 0.25 V above VBN at slow_cold. A clamp across it has no window: it must conduct by 1.5 V at -40 C but stay off at fast_hot, where the replica's own Vce is 1.1 V, and any divider current adds to the sensed replica current and moves every VBN current.
- xbias.xqtail2 (1.64 to 2.04 V) and xbias.xqamp1b (1.70 to 1.87 V) carry about 10% while the first stage's outputs are near VCC. Qkill lets VBN go when NB is about 0.45 V, the amplifier's tails have no current then (vbnf is held down with VBN), and the line driver takes VBN from 0.3 V to 1.38 V in about 3 ns.
- VBN sinks in the other blocks read 1.63 to 1.89 V (xmid.xqsp and xqsn, xservo.xqit and xqt, and the output stage's four follower sinks). The input stage's sinks are left to that stage's own change. With VBN's wiring load raised to 1 nF on an earlier form of these changes, so that VBN took about 400 ns to rise, these gave the same figures (xmid.xqsp 1.635 V against 1.624 V at tt, 1.843 V against 1.847 V at fast_hot). At 10% of their current the stages above them have dropped almost nothing, so a slower VBN from the bias cell cannot bring them under 1.6 V.
- In the 10 us ramp at slow_cold, xbias.xqmillb reads 1.76 V (VCC about 2.03 V) and xbias.xqmcas 1.61 V.

Two further attempts were not kept (chain_start at the five corners, each in a scratch copy of the chain deck run with ngspice). Running the amplifier's tail cascodes from their own VBN-like line, up with VCC, left the release as it was, because NB was still only 0.47 V when kb fell and the tails carried little. xbias.xqrep stayed at 2.11 to 2.53 V and xbias.xqmcas rose to 1.95 V at slow_cold. With that line in place, a pull-down on crep (one unit, base fed from kb through 10 kohm) brought xbias.xqrep under 1.6 V at four corners but left 1.71 V at slow_cold, and the pull-down itself then read 1.79 V on its leakage with crep high.

## Input tail Vce after the VTERM cut

VTERM now sits 0.2 V under VCC from a 4 mA sink, in place of 0.4 V and 8 mA, which takes 4 mA off VCC at tt. Raising VTERM by 0.2 V raised the input tail's Vce by as much, to 1.574 V at fast_hot with 600 mVppd at the pins (prbs bench, `signoff sim` at input_scale = 2), from 1.391 V, which made it the worst conducting npn13G2 of the chain. A 67 ohm resistor in the tail's collector now drops 0.2 V at 3 mA and the tail is back at 1.394 V. At 600 mVppd the input pair's base-collector junction is forward by up to 0.34 V (0.12 V before), and its Vce at half current falls to 0.53 V hot, which leaves no room for a smaller VTERM drop.

## High-swing stage: the pair's room at fast_hot

With the driver's follower levels the variant's tail sat at 0.92 V at fast_hot, which with VCCO at 3.135 V and the on side 1.5 S below it left 0.655 V for the pair and the cascode together at the top of ISWING (0.342 V and 0.313 V settled, ratings bench of the variant, first cut of the stage). A fixed shift lower would have taken the tail's room at slow_cold. A 150 ohm level shift with 4 pF across it now sits between each follower and its pair, and its sink reads the tail node through 20 kohm and 2 pF, so the shift grows until the tail sits at 0.38 to 0.43 V settled at every corner: about 0.45 V of shift at fast_hot and almost none at slow_cold. The pair then keeps 0.553 V and the cascode 0.528 V at fast_hot (`signoff sim signoff/leira_drive_hv.toml ratings`, schematic).

## High-swing stage: the cascode's window

A VCASH made from VCCO less a resistor copy of the tail current put the cascodes' emitters 0.1 to 0.2 V too high at the fast corners, where they settled at 0.31 to 0.40 V of Vce. VCASH now follows VBTH, which sits exactly one swing below VCCO whatever the resistor corner, through a follower, 110 ohm and a diode. A copy of the level-shift sink's current through the 110 ohm takes out the 0.15 V drift of the cascode's Vbe over temperature, and the settled cascode holds 0.53 to 0.60 V at the top of ISWING (ratings bench of the variant, schematic).

## High-swing stage: the tail's kill

The first kill device on ISWING (2 um, with a weak pull-down stack) left its gate at 0.45 to 0.6 V, so it took about 8% of the mirror's reference in normal operation and never held the tail off in a ramp. It is now 20 um by 0.13 um, and its gate stack sinks 0.5 mA against 95 uA. A saturated npn13G2 in that stack stopped ngspice at the first time point twice, so the stack is lv NMOS only, and VBN, which reaches 1.39 V in a 10 ns ramp, reaches it through a 10 k / 40 k divider. With the mirror's master at 0.74 mA in one 20 um unit, the ISWING line sat low enough that the bias cell's VBT sink cascodes reached 1.63 to 1.78 V at fast_hot; a 28.4 um master restores the driver's line level.

## VBT sink in the high-swing variant

The variant's back-terminations return to VBTH inside its own output stage, so nothing draws current out of VBT there, and the bias cell's VBT line first sat on the cell's own feeds. The sink then ran from VCC through Rpu and through Qpd and Rpd, and with its cascode lines it took 8.2 mA at tt for nothing. The variant drew 255.7 mW at tt against the 250 mW limit (123.4 mW from VCC and 132.3 mW from VCCO, prbs bench, schematic blocks, `signoff sim` in a scratch copy). The whole sink current also passed Rpd, which carried 1.75 mA/um at fast_cold against 1.2, and 2.07 mA/um with IREF at 110 uA (ratings bench of the variant). A scratch copy with only the legs' emitter links left open stopped the current, but the dead cascodes then sat near 1.6 V with nA flowing, and a dead device's nominal current is near zero, so the ramp benches count any current in it as conducting.

The sink now has an off state chosen by a new pin, VBTON. Rpu, Qpd, the cascode line's feed (Rcbf) and the upper cascode's divider hang from VBTON in place of VCC. The driver ties it to VCC, which leaves them as they were, and the variant ties it to VSS. The legs' bases reach vbtg through an lv PMOS switch (Mbase, 800 um), and Mbaseoff holds them at VSS while the switch is off. The switch's gate (sinkoff) sits at 0.45 VCC on a divider of its own, and Moff pulls it to VSS whenever the upper cascode's divider is fed, from a tap at 0.3 VCC on that divider. With VBTON on VSS every sink device has its base at its emitter or nothing on its collector, and Rpu, Qpd and Rpd carry nothing. In the driver the switch drops 0.01 to 0.08 mV of base current, VBT moves by 0.03 to 0.09 mV, and the cell takes 11 to 15 uA more from VCC for the divider (bias cell operating point with the bias_loop bench's loads at the five corners, scratch runs).

We did not put the switch under the legs' emitter resistors. There its on-resistance adds to the legs' 12.5 ohm of ballast, where 0.25 ohm would move the sink by about 1.5%, and its gate could not take the cascode line, which reaches 1.38 V at slow_cold. In the base line it carries only the base current.

Four things were met on the way, each in the benches named (schematic blocks, `signoff sim` in scratch copies).

1. Moff first took its gate from the cascode multiplier's base (cbb). Qkill2 holds that line down until IREF is up, so the driver's sink would have started from a switched-off base line, with the switch holding vbtg across it during every start. The tap on the upper cascode's divider rises with VCC from the start of a ramp instead.
2. With the tap at 0.45 VCC, Moff's own gate set the driver's static lv figure at 1.12 to 1.18 V (ratings bench). At 0.3 VCC it is 0.71 to 0.79 V.
3. With the switch in place the bias_start bench's fast ramp stopped with "timestep too small" at fast_hot, 99 ns into the run in xbias.xqvbttop, as the cascode line was released. A pmos of 200 or 400 um, or a smaller pull-down, stopped at the same point. With 200 fF on the upper cascode's emitter node (vbtcas) in place of 100 fF the run settles in 0.286 us, as before the switch. This is a wiring estimate, so the layout must give the node that much.
4. In a fast ramp the legs' bases first rise with vbtg to about 0.5 V, because sinkoff at 0.45 VCC trails vbtg until VCC passes about 1 V, while the pull-down is still off. A sinkoff that followed VCC from the start (a diode-connected unit under a divider) left the peak at 0.52 V, so it was not kept. The legs then carry at most 58 nA per emitter unit, with 0.20 V of Vce (vcc_first bench of the variant at tt).

The results below are from `signoff sim` at the five corners in scratch copies, before the pin and with the circuit kept. The driver's benches run the extracted output stage with schematic blocks, the variant's run every block as its schematic, and bias_start and bias_loop run the bias cell's schematic alone.

| Figure | Before | After |
|---|---|---|
| Variant power at tt, VCC and VCCO (prbs) | 123.44 and 132.28 mW, 255.71 mW in all | 102.88 and 132.28 mW, 235.16 mW in all |
| Variant swing and largest Vce at tt (prbs) | 0.9562 V, 1.4449 V | 0.9562 V, 1.4449 V |
| Variant's largest rppd density (ratings) | 2.07 mA/um in xbias.xrpd at fast_cold | 1.028 mA/um in xout.xrtp at tt, with Rpd and Rpu carrying nothing (fast_cold not run) |
| Driver swing, largest Vce and power at tt (prbs) | 0.6648 V, 1.447 V, 193.12 mW | 0.6648 V, 1.447 V, 193.16 mW |
| Driver back-termination current (ratings, IREF at 90, 100 and 110 uA) | 6.822 to 10.545 mA | the same within 2 uA |
| Driver settled Vce (ratings) | 0.5411 V at least | the same within 0.03 mV |
| Driver rppd density and static Vce (ratings) | 1.0545 mA/um, 1.5744 V at most | unchanged |
| Driver static lv voltage (ratings) | 1.003 V at most (slow_cold) | 1.115 V at most (slow_cold, xbias.xmbaseoff) |
| bias_startup, bias_stability | 0.126 to 0.286 us, 75.65 deg at least | the same (0.286 us at fast_hot) |
| lv voltage in bias_start | 0.90 to 1.02 V | 1.00 to 1.25 V (xbias.xmbaseoff) |
| lv voltage in the driver's chain_start | 0.98 to 1.24 V | 1.00 to 1.25 V, up by 0.15 to 0.23 V at tt, slow_cold and fast_cold (xbias.xmbaseoff) |
| Largest Vce in the driver's chain_start (a pending row) | 2.19 to 2.54 V | 2.19 to 2.53 V, 2.49 V against 2.45 V at fast_hot |
| Variant's switched-off sink devices in vcc_first (tt, slow_cold, fast_cold) | | at most 0.12 uA per emitter unit, at most 0.23 V of Vce |
| Variant's largest lv voltage in vcc_first | | 1.17 to 1.30 V (xbias.xmbase) |

Two points stay open. The lv devices on the legs' base line see vbtg whenever the switch is off or the line is pulled down, and vbtg climbs to about 1.25 V during a start before the ISWING tap comes up, so the driver's lv figures rose by up to 0.23 V, and the variant's switch reaches 1.30 V in the fast ramp at slow_cold, 20 mV under the 1.32 V rating. A pull-down that puts no lv pair across vbtg would restore the margin. The variant's vcc_first bench still stops with "timestep too small" at slow_hot and fast_hot in xbias.xqvbttop, as it did before the pin (at 1.01 us and 3.3 ns), and its chain_start and iref_zero benches stop in the output stage's cascode (xout.xqca1) within 2 ps of the start, before and after.

## Variant's uic benches with VCCO full at zero time

The variant's chain_start bench stopped 2 ps into its 10 ns ramp at every corner ("timestep too small" in the output cascodes), so vce_vcco_first and its neighbours had no value. The bench holds VCCO full from the first time point while every node starts at zero (`uic`), so that point had to charge VBTH's 10 pF and every other capacitor on VCCO at once. The variant's copies of chain_start and iref_zero now ramp VCCO in their first nanosecond, still well ahead of VCC's 10 ns ramp, and the driver's decks are unchanged. A scratch copy of the tt deck ran through both ramps that way.

Once iref_zero ran through, it showed the tail device xout.xmst at 1.333 V at fast_hot. With IREF missing the tail is off and TAIL floats one tiny Vbe under the pair's bases, which sit at 1.91 V there. A 2 kohm rppd from TAIL to VSS brings it to 1.268 V (iref_zero deck at fast_hot, scratch run, schematic) and takes 0.2 mA, about 0.55% of the tail, in normal operation.

## Variant start-up with VCCO up

vce_vcco_first still misses in the output stage's own devices, and no gate on VCC or on the follower level can mend it. These are the stage's worst conducting devices, from `signoff sim signoff/leira_drive_hv.toml chain_start` at the five corners on the schematic:

| Corner | Pair unit, 10 ns ramp (VCC full) | Pair unit, 10 us ramp | VCASH sink QFX, 10 us ramp | VCASH sink QXC, 10 ns ramp | Whole chain outside the stage |
|---|---|---|---|---|---|
| tt | 2.04 V | 2.38 V | 2.37 V | 2.51 V | 2.37 V (xbias.xqrep) |
| fast_cold | 2.20 V | 2.47 V | 2.49 V | 2.75 V | 2.52 V (xbias.xqrep) |
| fast_hot | 2.13 V | 2.64 V | 2.62 V | 2.69 V | 2.48 V (xbias.xqrep) |
| slow_cold | 1.82 V | 2.16 V | 2.16 V | 2.58 V | 2.23 V (xbias.xqrep) |
| slow_hot | 1.88 V | 2.29 V | 2.29 V | 2.42 V | 2.18 V (xbias.xqrep) |

The first column decides it. The pair units break 1.6 V 40 to 80 ns after VCC is full, when the kill device lets go, so holding the tail until VCC or the followers are up only moves the fault to the moment the gate opens. Nothing in the stage drops voltage from VCCO until the tail runs. VBTH sits below VCCO by the tail's share of the swing, so at 10% of the tail (the row's threshold) it is only 0.09 V down, VCASH follows it 0.1 to 0.3 V lower, and the pair's Vce is about VCASH minus the pair's base. With VCC full and the bases at the follower level (1.39 V at tt) that would be about 1.6 V at tt, and 0.17 V more where VCCO is 3.465 V. As run it is 2.0 V, because TF charged to 0.45 V while the tail was held off and floated high, so the level-shift sinks pull the bases a further 0.55 V down just as the tail starts. QXC (its MOS reads TF too) conducts while the tail is still held off, with its collector one Vbe under VCCO. The vcc_first bench meets the same thing when VCCO ramps in 10 ns under a biased chain: QXC 2.08 V, QFX 1.97 V and the pair 1.87 V at tt, and QXC 2.05 V at fast_cold (`signoff sim signoff/leira_drive_hv.toml vcc_first`, schematic).

A fix has to drop voltage from VCCO before the tail current does. One way is to take VCASH from a fixed drop below VCCO, set by a bias current, until the tail has about half its current, and hand over to the VBTH follower above that. TF would also be held at zero while the kill is on, so that the level-shift and VCASH sinks start from zero. At VCCO = 3.465 V the pair and cascode then share about 3.0 V at the 10% point, so the hand-over level must split it within about 0.1 V at every corner. That is a new circuit with its own window.

One attempt, not kept, tested the first half in scratch runs of the chain_start deck at the five corners (schematic). A follower off a 10k/40k rppd divider from VCCO, with a diode from VCASH to its emitter, held VCASH at or below 0.8 VCCO, and a small NMOS on K held TF at zero while the kill was on. Normal operation did not move (VCASH 2.242 V at tt and 2.330 V at fast_cold, as before). In the 10 ns ramp the pair units fell to 1.33 V at tt and under 1.52 V at fast_cold, slow_cold and slow_hot, but fast_hot still gave 1.76 V. Three things were left. In the 10 us ramp the tail still starts with VCC near 1.6 V (pair 1.67 to 2.09 V), so a gate on the follower level is needed as well. The VCASH sinks QFX and QXC stayed at 1.67 to 2.65 V, because they draw through ER, which the VBTH follower holds one Vbe under VCCO however low VCASH is, so the ceiling belongs on that follower's base. The level-shift and follower sinks read 1.52 to 1.78 V while VBN overshoots to 1.47 V.

## vcc_first stopping in the bias cell

The vcc_first bench stops with "timestep too small" in xbias.xqvbttop, the VBT sink's upper cascode, at fast_hot (3.3 ns, VCC still ramping and VCCO at zero) and at slow_hot (54 ns; 1.01 us, as VCCO starts, before the tail bleed). Earlier runs also stopped at fast_cold (49 ns). The time point moves with small changes of the netlist. With the output stage taken out of the chain (a diagnosis only), fast_hot still stops at 3.3 ns in the same device, so the bias cell does it alone there. The slow_hot deck of that time ran through without the stage, so there the stage at least sets the moment. Feeding the tail's gate through 3 kohm and shunting it there instead of at ISWING, so that the bias cell's xqsh no longer sees ISWING pulled to VSS, changed neither stop. In the variant the VBT sink's collector has only its pull-ups, and the bench should be run again once that sink can be switched off.

## Output cascodes as multi-emitter devices

The pair sets the current, so the cascodes' mismatch hardly matters, and they no longer need one instance per unit. With three Nx=7 devices a side, the prbs bench's operating point at tt failed after gmin stepping, source stepping and the transient operating point, even with a regenerated seed. Seven Nx=3 devices a side solved, as the 21 units had. With seven a side, the prbs deck at tt took 45.4 s against 52.1 s, with both decks run side by side on the same machine load (6,868 time points each). Its figures held: swing 0.95618 V both ways, largest Vce 1.445 against 1.4449 V, rise 9.89 against 10.03 ps (`signoff sim signoff/leira_drive_hv.toml prbs --corner tt`, schematic).

## CI time with two products

With the variant's configuration, `make test` signs off about 330 more runs, each of the variant's benches about 40% longer than the driver's (its stage has 14 more cascode devices and 42 separate pair units), and `.ci/run` took 65 minutes on 8 cores against 30 (clean clone, both configurations side by side). Attempts, each on the prbs bench at tt with `signoff sim`: KLU as the linear solver gave the same 22.6 s (device evaluation, not the matrix, takes the time); a 2 ps step limit in place of 1 ps took 18 s but moved the rise time by 0.45 ps and the largest Vce by 4 mV, so it was not kept; the ratings bench's four operating points as DC continuation took 46 s against 13 s; the variant's cascodes as seven Nx=3 devices a side in place of 21 units took 45.4 s against 52.1 s (kept). The configurations now run side by side, so that one's last slow runs overlap the other's. About half of the time is the mismatch samples of the prbs and ratings benches at three corners in each product.

## Wide Metal2 too close at the sink emitter resistors

At each of the four sink emitter resistors, the Metal2 link on the emitter head ran 0.23 um from the VSS head's Metal2 strip over 4.2 um. Both are wider than 0.39 um, so rule M2.e asks for 0.24 um. The sign-off's DRC passed it, because the kit's deck checks M2.e as a separation between the metal and its own wide part, which finds nothing between two wide lines. The same strip, 0.77 um tall, was rated 1.54 mA and carried the resistor's whole current, up to 4.65 mA (`signoff sim signoff/leira_drive.toml ratings --corner slow_hot --samples 0`, IREF at 110 uA, output stage extracted). Fix: the strip reaches the VSS line 2.75 um tall (5.5 mA), 0.25 um below the link, and `make layout-rules` checks the wide-metal spacing rules on the drawn stage. The extraction keeps 1366 fF of wiring, and the `output_stage` bench on it gives 0.686 V per side at tt as before (`signoff sim signoff/output_stage.toml output_stage --corner tt`).
