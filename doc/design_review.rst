Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who worked
concrete cases through it by hand from the model cards. A second set of cases
came later from another reading of the plan and the specification. This table
keeps each case, what it would have cost, what was done about it, and the bench
or run that now covers it. In the first table, figures are from schematic
simulations of the whole driver with estimated wire loads at the first cut's
landing (``signoff run signoff/leira_drive.toml``, or ``make ladder`` where
noted), unless a row names another run. The later sections name their runs.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 33 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The ladder put each pair's emitter at its idle level, but a device
       reaches 10% of its current only near the crossing, where the emitter is
       lower. No middle-stage H satisfied both the middle Vce and the output
       tail's headroom at the cold corners.
     - blocks the specification
     - Corrected ladder. The middle pair is cascoded (bases on VCAS, 0.11 to
       0.13 V below VCC), so H_mid is 0.03 V. The output pair runs near
       0.85 mA per unit at the crossing (16 units per side). Worst conducting
       Vce in the prbs bench is 1.55 V at fast_hot and 1.54 V at slow_cold.
     - ``prbs.vce_max_v`` at every corner; ``make ladder`` prints every Vbe,
       each npn13G2's largest Vce above 10% of its current in a DC sweep, and
       every lv device's Vds at tt, slow_cold and fast_cold
   * - An output pair of 43 small units loads each follower with about 1 pF and
       each output with 121 fF, which limits bandwidth to about 10 GHz.
     - loses bandwidth at every corner
     - 16 units per side, 8 mA followers, 62.5 ohm middle loads. Bandwidth is
       15.7 GHz at slow_hot and 18.5 GHz at tt. The output node is 260 fF
       rather than the planned 215 fF, and the middle load 50 fF, both with
       the bench loads in place.
     - ``ac.bw_ghz`` at every corner; pole budget in ``make ladder``
   * - VTERM from an rppd and a small sink is hundreds of ohms at 10 MHz, so
       the single-ended return loss would be 6.5 to 8.9 dB there, and a bench
       returning its ports to VTERM would hide it.
     - loses return loss at every corner
     - VTERM is a 50 ohm rppd from VCC with an 8 mA degenerated npn13G2 sink
       and 2.4 pF of cap_cmim. The bench returns both ports to ground through
       50 ohm. Worst case 10.9 dB at slow_cold, set by the single-ended match.
     - ``ac.rl_db`` at every corner (worse of differential and single-ended)
   * - At the crossing control's extremes one middle load loses its share of
       the crossing-shift current, which raises Vce, and only the neutral run
       checked Vce.
     - a Vce overstress passes unseen
     - The crossing bench prints Vce at both extremes. The crossing-shift pair
       itself has a cascode on VCAS in each collector. With its tail at
       1.5 mA the worst case is 1.569 V at fast_hot, in the output pair
       (``signoff sim signoff/leira_drive.toml crossing``, extracted output
       stage).
     - ``crossing.vce_max_v`` at every corner
   * - The start-up bench could not show start-up: an ideal IREF at zero VCC is
       ill-posed, the master's current equals IREF in any conducting state, and
       the gate-line load was missing.
     - start-up not shown
     - IREF comes from a bench mirror that needs 0.3 V of headroom and ramps
       with VCC, every node starts at zero, the gate and base lines carry their
       loads, and settling is judged on a replica tail within 5% of 100 uA.
       The bias cell as built has no start-up branch (see the departures
       below), so the two planned start-up faults cannot be planted as
       written. A swapped input pair in the VBN error amplifier is planted in
       their place and fails ``bias_startup``.
     - ``bias_start.settle_us`` at every corner; fault
       ``vbn_amplifier_inputs_swapped``
   * - With ISWING at zero, or before the bias starts, a thin-oxide sink sees
       the full node voltage, above the 1.32 V rating.
     - breaks the device rating in a legal state
     - Every sink and tail with room is an npn13G2 over rppd. Only the middle
       and output tails are lv NMOS, and the output tail keeps a 1 mA floor
       from NB. Worst case 0.99 V at fast_hot.
     - ``iswing_zero.mos_max_v`` and ``bias_start.mos_max_v`` at every
       corner (project rows, at most 1.32 V)
   * - The npn13G2 thermal time constant is about 4.9 ns, and an operating
       point taken with one side of each pair on lets offsets drift through
       the measured window, adding about 1 ps of DJ.
     - costs margin
     - The operating point is taken at zero differential input and the
       transient settles for 2 ns before the measured PRBS7 period.
     - ``prbs.dj_ps`` at every corner and ``dj_mismatch`` over 10 samples
   * - The back-terminations carry the output current, the output tail's DIBL
       moves the swing over temperature, the tail's drain capacitance kicks
       both outputs at each crossing, and the followers see a negative input
       resistance.
     - smaller points
     - Back-terminations 8 um wide. Output tail L = 0.5 um. A 25 ohm base
       resistor on each output follower. The input tail is an npn13G2 over
       rppd.
     - ``swing_temp.change_pct`` and ``prbs`` edges at every corner

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 33 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A VBT sink that falls with temperature carries about 1.9 mA at 70 C,
       between the tested temperatures, and then needs more emitter resistance
       than the cold end allows, so its Vce can pass 1.6 V at 2.625 V while
       every corner passes.
     - a Vce overstress passes unseen
     - The temperature-following sink is not built yet; this cut has a fixed
       4 mA sink with a 150 ohm collector resistor. The rule for the new sink
       is on the pending list. Every conducting npn13G2, the VBT sink among
       them, is now checked in DC from -40 to 105 C in 15 C steps at every
       corner. Worst case 1.54 V at fast_cold, in the output pair at -40 C.
     - ``vce_dc.vce_temp_v`` at every corner (project row
       ``vce_temperature``)
   * - Turning ISWING down lowers H_out, which pushes the output pair towards
       1.6 V Vce at -40 C, and every Vce bench used nominal ISWING.
     - a Vce overstress passes unseen
     - The ISWING range is stated as 0.40 to 0.60 mA. At 0.40 mA the output
       pair reaches 1.603 V at slow_cold, so the row is missed and listed.
       The fix is a VBT sink that rises by half of any fall in tail current,
       which is not built yet.
     - ``vce_dc.iswing_low_vce_v`` and ``vce_dc.iswing_high_vce_v`` at every
       corner (project rows ``vce_iswing_low`` and ``vce_iswing_high``)
   * - During a 10 ns supply ramp with the bias still low, the middle tail's
       drain can float to about 1.6 V, and the start-up bench held only the
       bias cell.
     - breaks the device rating during a ramp
     - rppd bleeds to VSS at the follower outputs and lv tail drains of the
       middle limiter (10 kohm, 5 kohm) and the output stage (1.9 kohm,
       1.2 kohm). The whole driver is ramped in 10 ns and in 10 us from all
       nodes at zero. Worst case 1.19 V at fast_cold.
     - ``chain_start.mos_max_v`` at every corner (project row
       ``mos_chain_start``, at most 1.32 V)

Departures from the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Departure
     - Reason
     - Covered by
   * - The bias cell has no start-up branch. IREF flows into the node that
       drives the NB helper follower, and the VBN amplifier's loads pull its
       output up while its tails are off, so neither loop has a zero-current
       state.
     - A branch that never has anything to do is one more device that can
       fail. The plan's two start-up faults are listed as not applicable.
     - ``bias_startup`` at every corner, with both ramps
   * - The NB and VBN drivers come out on their own pins, NBDRV and VBNDRV,
       which the chain joins to NB and VBN.
     - The loop-break bench needs a place to insert its sources in each loop.
     - ``bias_loop.phase_margin_deg``, the worse of the two loops
   * - VBN is servoed by a two-stage npn13G2 amplifier against a resistor ratio
       instead of being fed from an rppd.
     - An rppd feed would move the sinks by about 20% with a 5% supply change.
     - ``bias_loop`` prints both loops' margins
   * - Output followers at 8 mA and 16 units per side instead of 10 mA and 13.
     - The output pair was at 1.608 V at slow_cold with the planned sizes.
     - ``prbs.vce_max_v``
   * - The middle tail is 70 NB units, not 80.
     - Its drain sits 0.1 to 0.7 V above the master's, so 80 units gave 4.6 mA.
     - ``make ladder``

Findings from the block designs
-------------------------------

These came up while each block was designed on its own bench, and they correct
the plan's estimates rather than the circuits.

.. list-table::
   :header-rows: 1
   :widths: 35 40 25

   * - Finding
     - What it means for the design
     - Where it stands
   * - The output pair's worst 10% Vce is at slow_cold, not fast_cold. The slow
       transistors raise every Vbe while the high-resistance corner lowers
       H_out.
     - Sizing must be checked at slow_cold first.
     - ``prbs.vce_max_v``: 1.54 V at slow_cold, 1.55 V at fast_hot
   * - With a fixed H_out the conducting output device is forward-biased by
       0.25 V at tt and up to 0.38 V at fast_hot, against the plan's 0.15 V.
       Lowering the pair's bases to cure it raises the cold Vce and costs tail
       headroom.
     - The temperature-following VBT sink is needed for this as well as for
       Vce. Until then the output pair draws extra base current when hot, and
       the crossing control at its extremes costs about 5% of the swing at tt.
     - on the pending list (``vbt_sink_temperature``); noted in the failures
   * - The middle load pole is 42 GHz at slow_hot with the real output stage
       behind it, close to the plan's 40 GHz floor, because the next stage
       loads it with about 50 fF rather than the planned 47 fF in all.
     - Little margin for layout parasitics.
     - pole budget in ``make ladder``
   * - An idle-high level about 0.04 V below VCC and 0.25 V of swing from 4 mA
       cannot both hold with a plain load: 62.5 ohm gives 0.031 V and 0.25 V.
     - H_mid is 0.03 V at neutral.
     - ``make ladder``
   * - The middle stage's single-ended rise is about three times slower than
       its fall (14 ps against 4.5 ps on its own bench), because the cascode
       turns off through its passive load. The differential edge is
       symmetric at about 7 ps.
     - It matters for the crossing shift, which works on edge shape. A small
       sink on the cascode emitters is the first thing to try.
     - ``crossing`` bench; stretch rows on the pending list
   * - In the supply ramp the middle tail's drain is worst when VCAS rises
       with VCC, not with every bias line low, and its bleed moves it little
       (23 mV from 10 kohm to 5 kohm).
     - The whole-driver ramp bench is the one that counts.
     - ``chain_start.mos_max_v``
   * - The IREF pin sits at NB plus one Vbe, 1.2 to 1.5 V.
     - A mirror feeding IREF from VCC has about 0.9 V of headroom at 2.375 V.
     - stated in the README's port table

Review of the first cut
-----------------------

The first cut was read at its landing, with its benches repeated on the
schematic. Each finding below has its failing case from that reading, what was
done, and the run that now covers it. Figures are from ``signoff run
signoff/leira_drive.toml`` with the output stage extracted, unless the row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 12 33 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Mismatch moved the crossing more than the control did: 31.4 to 53.4%
       over 10 samples at tt, dj up to 4.8 ps, with sigma 22 mV of offset at
       the input stage's output. The kit draws npn13G2 mismatch once per
       instance whatever Nx.
     - the crossing feature fails die to die
     - Offset servo around the input stage (reviewed below), and the input
       pair, middle followers and middle pair split into separate Nx=1 units
       of the same area. Over 30 samples at tt the crossing spans
       44.6 to 54.4% (sigma 2.0%) and dj reaches 1.50 ps (``signoff run``
       on the drawn schematics, output stage extracted; the generated
       schematics listed the devices in another order and gave 45.9 to
       54.1% and 1.21 ps for the same seeds).
     - project rows ``crossing_mismatch`` and ``dj_mismatch_30``
   * - With a fixed 4 mA VBT sink the hot output pair was in soft saturation,
       and at ISWING = 0.40 mA the output pair reached 1.603 V.
     - a Vce row missed
     - The VBT sink now falls with temperature from a Vbe multiplier and rises
       by 25 times any fall in ISWING, through a tap of the ISWING line. The
       row is met at every corner: at most 1.539 V at ISWING = 0.40 mA
       and 1.542 V at 0.60 mA (both slow_cold, ``signoff run`` with the
       cascoded tail, output stage extracted). The sink follows the plan's
       H_out at tt only, and its spread over process is on the pending list.
     - ``vce_dc.iswing_low_vce_v`` at every corner; ``vbt_sink_temperature``
       on the pending list
   * - The crossing control's extremes cost about 5% of the swing.
     - the swing moves with the crossing
     - The cause is in the output stage, not the VBT level. At an extreme the
       output pair's common emitter steps by about 60 mV between the data
       states, and the lv tail's current followed the step (about 0.6 mA of
       27 mA either way); the off side also kept 0.36 mA in the state with
       less drive. The tail is now cascoded (50 units of L = 0.13 um, gate
       from a replica unit, 5 pF on the gate), and the middle limiter runs
       6 mA for 0.3 V per side. The change is 0.83 to 1.70% (slow_hot)
       against 2.9 to 4.7% before (``signoff run``, output stage extracted).
       A reference cascode on the master broke the chain's operating point,
       so the master stays a diode and the tail has 55 units rather than
       50. Five attempts are recorded in the failure notes.
     - project row ``crossing_swing`` (at most 2%)
   * - The vce_dc bench lost its operating point at ss MOS, hbt wcs, res and
       cap bcs, 2.625 V from 20 C up.
     - a Vce overstress could pass unseen
     - Every sweep starts from the operating point at zero input and runs
       outward, now as a transient: a fast sweep with the servo held, then a
       slow one with the servo free, one transient for each ISWING end and
       each temperature. With 10 Gohm from every node to ground the bench
       solves at every locked and crossed corner (worst 1.549 V at slow_cold
       in ``signoff run``, 1.527 V at the crossed corners in ``make crossed``,
       both with the cascoded tail). Every bench of the chain also seeds its
       operating point from the chain settled after a supply ramp, because the
       solve from zero goes to NaN at its first step. The first crossed run
       also found the bias cell's reference copy at 1.325 V in the fast ramp
       (now 0.80 V, with a diode-connected unit on each drain) and a
       servo_loop run that did not finish (it now finishes at every crossed
       corner).
     - ``make crossed``, results in ``doc/crossed_corners.md``
   * - The leaf schematics are drawn by a script from the SPICE netlists, as a
       grid of devices with net labels.
     - the schematic view is missing
     - Every leaf block is now drawn in xschem, wire by wire, with the
       reason for each size beside its device, and the drawing is the
       source; the generator and the hand-written netlists are gone. Each
       drawn cell's simulation and LVS netlists match those of the generated
       schematic at commit d1d9dc8 through netgen and by every instance's
       nodes and parameters (``make schematic-match``).
     - ``doc/schematic_match.md``; from then on the output stage's LVS
       against its layout, and ``tests/test_schematics.py``
   * - Return loss had 0.94 dB of margin at slow_cold and bandwidth 12% at
       slow_hot before any layout.
     - a row can fall when the layout is extracted
     - The servo and the drawn output stage took bandwidth to 13.6 GHz at
       slow_hot. 50 ohm middle loads and RC degeneration between split middle
       tails bring it to 18.1 GHz at slow_hot (21.2 GHz at tt) with the
       6 mA middle tail and the cascoded output tail. Return loss is
       10.93 dB at slow_cold, short of the 11 dB aim, because the input
       stage did not change (``signoff run``, output stage extracted; the
       13.6 GHz is from the ac bench before the middle limiter's change).
     - ``ac.bw_ghz`` and ``ac.rl_db`` at every corner, output stage extracted

Review of the offset servo
--------------------------

Matching set the crossing more than the crossing control did, so an offset servo
was added around the input stage and the middle pair was split into separate
units. Its plan was reviewed in the same way as the first plan, by hand from the
model cards. The servo as built differs from that plan in one respect that
answers several cases at once: it senses the middle limiter's follower outputs
(FP and FN) rather than the input stage outputs. They sit one Vbe lower and are
low impedance, so the sense pair has room for a large load drop, the long sense
resistors cost the signal path no bandwidth, and the followers' offset is inside
the loop.

.. list-table::
   :header-rows: 1
   :widths: 30 12 33 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - With its bases 0.15 V below VCC, the sense pair's VBN tail reaches
       1.8 V Vce at fast_hot.
     - high
     - The sense pair now sits a Vbe lower, so its VBN tail sits at 0.15 to
       0.5 V Vce (0.15 V at slow_cold, where it still carries its 25 uA). A level-shift diode in each sense collector covers the case
       that the DC sweeps found next: a large static input switches the sense
       pair, and the device passing 10% of the tail reached 1.72 V at
       slow_cold without the diodes. Every servo npn13G2 is in the probe list
       of every Vce bench.
     - ``prbs.vce_max_v``, ``crossing.vce_max_v``, ``vce_dc`` (free and
       held sweeps) and ``make ladder``
   * - The DC loop gain is 6 to 15, not 20 to 40, once the injection pair's
       input resistance, its own emitter resistance and the sense divider are
       counted.
     - medium
     - The loop is broken at the sense inputs, where a follower output of about
       20 ohm drives 200 kohm, with both Middlebrook injections, so the
       injection pair stays on the servo output. The sense pair's load drop is
       0.55 V. The injection units stay Nx=1, because their collectors land on
       the 100 ohm input stage output, where every femtofarad costs bandwidth.
       The return ratio at 1 kHz is 4.75 at slow_hot and 21.8 at
       fast_cold. The 30-sample run shows what is left.
     - ``servo_loop.loop_gain`` at every corner (project row ``servo_gain``,
       at least 4)
   * - With 2RC of 3 us the high-pass corner reaches 2.3 MHz at fast_cold.
     - low
     - 200 kohm and 15 pF (100 um square of cap_cmim) give 2RC = 6 us. The
       corner, taken as the loop's unity-gain frequency, is 0.14 MHz at
       slow_hot and 0.74 MHz at fast_cold.
     - ``servo_loop.hp_corner_mhz`` (project row ``servo_corner``, at most
       1 MHz)
   * - The servo removes only the offset before its sense point, and the
       followers and middle pair were single instances, so the lowest of 30
       samples could still fall under 40%.
     - medium
     - The crossing with mismatch off is 49.8% at tt, so it needs no
       centring. The input pair, the middle followers and the middle pair
       are separate Nx=1 units of the same total area, and the followers are
       inside the loop. With the servo's first version and the middle limiter
       before its last change, 30 samples at tt spanned 46.1 to 55.6%
       (schematic output stage), and an ideal null at the input stage output
       gave 45.6 to 55.4% on the same samples, so what is left comes from the
       stages after it. The figure for the circuit as it stands is in the
       review of the first cut above.
     - ``prbs.crossing_pct`` over 30 samples (project row
       ``crossing_mismatch``)
   * - A reversed servo settles at the balanced operating point and drifts
       only about 2% in 7.4 ns, and a phase margin read at the unity-gain
       frequency is the same for either sign.
     - medium
     - The loop gain row is signed, the phase margin is printed as 0 when the
       return ratio at 1 kHz is negative, and the bench puts about 50 mV
       across the sense capacitor with a static input, which must be gone to
       2 mV within 4 us. The planted fault ``servo_injection_swapped`` swaps
       the injection bases and fails the gain row.
     - project rows ``servo_gain``, ``servo_stability`` and ``servo_settle``;
       fault ``servo_injection_swapped``
   * - Thirty mismatch samples could push CI past 30 minutes if a prbs run
       takes minutes.
     - medium
     - No change. One prbs run at tt takes 15 to 35 s of one core here,
       depending on the load, so the 30 samples cost 8 to 18 CPU-minutes, or
       1 to 2 minutes on 8 cores.
     - ``crossing_mismatch`` and ``dj_mismatch_30`` in ``signoff run``

Review of the model
-------------------

The plan's reviewers left the model's structure to its landing. It was read
against the block runs that fit it and against the chain, at every corner of
``signoff run`` (block runs on the schematics, output stage extracted).

.. list-table::
   :header-rows: 1
   :widths: 30 12 33 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The block runs connect the blocks themselves, so a slip in the top
       level that they do not share could pass unseen, and a model fitted
       from them would agree with itself.
     - a wiring slip passes unseen
     - The bench runs the prbs bench's deck, whose chain is connected by
       ``spice/leira_drive.spice``, and compares its swing with the model's. The planted slip
       ``output_floor_on_vbn`` (the output stage's NB pin on VBN) moves the
       chain 10.6 to 22.3% away from the model.
     - row ``model_swing``; fault ``output_floor_on_vbn``
   * - A tanh of the fitted gain is still short of its limit at the middle
       limiter's drive, where the switched pair is fully over, so taking the
       measured swing as the limit left the model 1.2% low at tt (model
       bench, ``signoff sim signoff/leira_drive.toml model --corner tt``,
       output stage extracted).
     - costs margin on the 5% row
     - The output stage is driven at the middle limiter's settled level for
       the PRBS7 drive, and the tanh's limit is solved so that the model's
       own settled middle level gives the measured swing. The error is 0.03
       to 0.50% over the corners.
     - row ``model_swing`` at every corner
   * - A fit could be off by a factor of two or a sign, or read a missing or
       cut-short run as a number.
     - a wrong model passes
     - Signals with known gain, limit and poles, a swapped output, a stage
       that does not limit, and a missing and a cut-short block run are
       tested; the bench exits non-zero on any ngspice or measurement
       failure, so the row is then not measured and fails.
     - ``tests/test_model_extract.py``
   * - The model's output stage is a symmetric tanh with two poles. It has
       no asymmetry between rise and fall and no dependence of the tail on
       the common emitter, so its crossing at neutral is exactly 50% and it
       moves the crossing a little less than the transistors (41.2 to 58.8%
       at tt in ``make model-records`` against 39.1 to 60.5% in the crossing
       bench at tt).
     - model records are approximate on the crossing
     - No change. Only the swing is compared with the transistors, which the
       specification asks for; the crossing rows are held on transistors,
       and every model plot says it is the model.
     - the crossing bench; ``doc/model_records.md``

Review of the driver as built
-----------------------------

The driver was read again at the landing of its model and datasheet: its
netlists, the output stage's layout and extraction, the pending list and CI,
with further cases run on copies. Each finding below has its failing case from
that reading, what was done, and the run that now covers it. Figures are from
``signoff run signoff/leira_drive.toml`` after the repairs (output stage
extracted, other blocks schematic), unless the row names another run. The
figures before the repairs are from that reading, except where a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 12 33 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Over 30 mismatch samples of the prbs bench the largest conducting Vce
       reached 1.628 V at slow_cold, 1.638 V at fast_cold (the VTERM sink,
       whose collector resistor turned a current error into Vce) and
       1.621 V at fast_hot. Every VBN current follows one small IREF copy.
     - a rating broken on about one die in ten
     - The VTERM sinks hang under diodes instead of resistors. The bias cell
       was reworked (amplifier tails from NB copies, hold-downs, VBT feeds).
       Over the same 30 samples the worst Vce is now 1.539 to 1.573 V at
       slow_cold (sigma 8 mV), 1.427 to 1.461 V at fast_cold (9 mV) and
       1.530 to 1.574 V at fast_hot (13 mV), against 1.529 to 1.628 V
       (24 mV), 1.432 to 1.638 V (46 mV) and 1.512 to 1.621 V (24 mV)
       before (``signoff sim`` of the prbs bench with 30 samples on the
       circuit before the repairs). The IREF copies are not under 1%: the
       VBN current spreads with a sigma of 2.6%, against 3.2% before (bias
       cell alone, 30 samples), because a copy large enough needs a longer
       channel than the other blocks' NB copies. The failure notes give the
       figures.
     - project row ``vce_mismatch`` (30 samples at slow_cold, fast_cold and
       fast_hot). No lv row runs with samples: 30 samples of the ratings
       bench at slow_cold and fast_cold moved the largest lv voltage by at
       most 15 mV (0.99 to 1.01 V). Of 30 samples of the chain_start ramps
       at fast_hot (before the ISWING shunt and the wider resistors), 27
       gave at most 1.247 V against 1.241 V nominal, and 3 stopped with
       "timestep too small" in the VBT feed diode, so the ramps over
       mismatch are not fully shown
   * - VBT followed the outputs: common-mode output return loss about 0 dB
       with a small negative real part, 110 mV kicks of the output common
       mode, each output's own eye crossing at 63% with 3.2 to 3.9 ps of dj.
     - a reflection is not absorbed, and can be amplified
     - Two 5 pF cap_cmim from VBT to VCC beside the back-terminations, and a
       5 kohm, 1.8 pF damper to VSS for the pair's negative common-mode
       conductance below 13 MHz. The common-mode return loss is at least
       7.32 dB (slow_cold), the outputs are passive with 0.72 dB to spare
       (slow_hot), and each output's own eye crosses at 58.4 to 59.9% with
       at most 3.16 ps of dj. What is left is a 65 mV rise of the outputs'
       common mode at each transition, while the pair's common emitter dips;
       a larger capacitor across the middle limiter's split tails (600 fF
       instead of 210 fF) took 0.3% off it, and the row holds by 0.07% at
       slow_hot.
     - project rows ``cm_return_loss``, ``output_passive`` and
       ``side_crossing``; s22 and prbs benches at every corner
   * - A back-termination carried 9.0 to 9.5 mA at fast_hot through five
       TopVia1 rated 1.4 mA each, and 14.2 mA at fast_cold against the
       rppd's 12 mA. The layout notes took 8.9 mA from a stage bench with a
       fixed sink.
     - electromigration at the hot corner
     - Each back-termination has its own 22-cut TopVia1 array, 72 cuts per
       via level on each rppd head and a 9.9 um Metal5 drop, rated 19.8 mA
       by the process specification's figures at 105 C. The whole chain's
       worst is now 10.55 mA (fast_cold, IREF at 110 uA) and 10.94 mA over
       30 mismatch samples there, from the ratings bench, which runs the
       whole chain in both static data states at both ISWING ends.
     - project rows ``bt_current`` and ``bt_current_mismatch`` (the drawn
       path's 19.8 mA) and ``rppd_density``;
       ``doc/output_stage_layout.md``
   * - XRtcf carried 1.84 mA/um and XRcbf 1.54 mA/um at fast_hot.
     - electromigration at the hot corner
     - Both are wider. The ratings bench then found the output followers'
       sink emitter resistors and the offset servo's injection resistors at
       1.17 and 1.12 mA/um with IREF at 110 uA, and up to 1.21 mA/um over
       mismatch, so those are wider too. The largest density in any rppd of
       the chain is now 1.055 mA/um (fast_cold, IREF at 110 uA), and 1.113
       mA/um over 30 mismatch samples (slow_hot).
     - project rows ``rppd_density`` at every corner, both ISWING ends and
       IREF at 90, 100 and 110 uA, and ``rppd_density_mismatch``
   * - The VBT sink spread 3.5 times over process, and the output pair's
       settled on-device sat at 0.49 V Vce with its base-collector forward
       by 0.46 V at fast_cold (0.41 V at ISWING = 0.60 mA).
     - the fast-corner edges rest on saturation
     - The sink's ISWING tap no longer spreads with the resistor corner, and
       a 310 ohm resistor and a diode feed VBT from VCC, so that the
       outputs' idle-high level H_out can sit below the tail's own share
       when hot, and a Widlar shunt takes 3 to 5% of the ISWING current,
       more when hot. H_out now stays within 0.44 to 0.48 V cold and 0.34
       to 0.38 V hot over the process corners and ISWING ends (ratings
       bench). The sink device's own current, which now carries the feeds
       too, still spreads 1.19 to 1.43 times cold and up to 1.67 times hot
       at ISWING = 0.60 mA, where it is small (1.9 against 3.2 mA). The
       settled on-device keeps at least 0.541 V (fast_hot, IREF at
       110 uA), and 0.512 V over 30 mismatch samples there, with its
       base-collector forward by at most 0.35 V, so the review's 0.2 V aim
       for that junction is not met; the specification's rule is the 0.5 V
       of Vce. Eight attempts are in the failure notes.
     - project rows ``settled_vce`` at every corner, both ISWING ends and
       IREF at 90, 100 and 110 uA, and ``settled_vce_mismatch``
   * - With IREF 7% low the VTERM sink reached 1.6 V; with IREF at zero VBN
       settled near 0.95 V and the VTERM sinks conducted at 1.87 to 1.95 V.
     - a rating broken when the reference is low or late
     - The amplifier's tails run from NB copies, and three hold-downs on one
       base line take VBN, the VBT sink's cascode line and the ISWING line
       down whenever NB is missing. The stated IREF range is 90 to 110 uA.
       At its ends the largest Vce under PRBS7 is 1.582 V (slow_cold,
       110 uA) and the swing at least 0.650 V. With IREF at zero no npn13G2
       passes 10% of its nominal current above 1.033 V and no lv device
       passes 1.255 V, through both ramps at every corner. A planted slip in
       the hold-down (its feed on VSS) fails the IREF-at-zero row.
     - project rows ``vce_iref``, ``swing_iref``, ``vce_static``,
       ``mos_static``, ``vce_iref_zero`` and ``mos_iref_zero``; fault
       ``vbn_hold_down_dead``
   * - The prbs bench counted errors at the earliest sampling delay with no
       error, 0 to 2 ps after the latest output crossing.
     - the function row is weaker than it reads
     - Errors are counted at the middle of the widest span of delays with
       the fewest errors, found from one bit before the nominal delay. The
       bench also prints that span (39.5 to 40 ps) and the eye height at its
       centre (at least 1.29 V differential, 97.4% of the swing, at
       fast_cold).
     - prbs bench; ``tests/test_eye.py``
   * - The differential output return loss (8.6 dB at 12.5 GHz with the pad
       alone, 5.8 dB with the modulator segment) was not stated.
     - a figure that a user needs is missing
     - Sdd22 and Scc22 against frequency are curves of the datasheet, from
       the s22 bench at tt, slow_hot and fast_cold. With the bench loads the
       differential return loss up to 12.5 GHz is 5.5 to 6.5 dB.
     - s22 bench (``dd_rl_db`` printed, no row)
   * - None of the 14 HBT substrate rings of the output stage had a contact.
     - substrate noise and latch-up margin
     - Each ring has 17 to 33 substrate contacts tied to VSS. DRC is clean
       and LVS matches, and the via-slip fault still fails LVS.
     - ``signoff run signoff/output_stage.toml``
   * - At ISWING = 0.60 mA the swing change at the crossing control's
       extremes was 2.0008% at slow_hot.
     - a project row holds at one ISWING only
     - No circuit change aimed at it. With the eye sampled at its centre and
       VBT held as an AC ground the change is at most 1.54% at ISWING =
       0.60 mA (slow_hot) and 1.35% at nominal.
     - project row ``crossing_swing_iswing`` at both ISWING ends
   * - IREF missing: output pair units conduct under 10% of nominal above
       1.6 V. vce_mismatch never ran slow_cold at IREF 110 uA.
     - documents claimed more
     - README and datasheet corrected; no circuit change.
     - no row; ``vce_iref_zero`` counts only devices above 10%
   * - At each of the four sink emitter resistors the emitter head's
       Metal2 link ran 0.23 um from the VSS head's strip over 4.2 um, both
       wider than 0.39 um, against 0.24 um in rule M2.e; the kit's deck
       passed it. The 0.77 um strip carried the resistor's 4.65 mA, rated
       1.54 mA (ratings bench at slow_hot, IREF at 110 uA, output stage
       extracted, ``signoff sim``).
     - a kit rule and a metal rating broken
     - The strip reaches the VSS line 2.75 um tall (5.5 mA), 0.25 um from
       the link. An own check of M1.e, M1.f, Mn.e and Mn.f stands in for
       the deck's.
     - ``make layout-rules``; its test reports the planted slip
       ``sink_vss_strip_close`` at the four places

The bias cell's planted swap of the VBN amplifier's inputs no longer counts as
caught. Its faulty copy still fails ``bias_startup`` at four corners, but at
fast_cold its slow ramp stops in ngspice, so the row has no value there. The
fault stays planted and is listed as a miss in ``signoff/pending``, and the hold
down that the repair added has a slip of its own that is caught at every corner.

Review of the high-swing plan
-----------------------------

The plan's section on the high-swing variant was read by one reviewer who had no
part in it, working cases by hand from the plan, the corners and the model card.
Each of the five findings was fixed in the plan before the variant was drawn,
and each has its run here. Figures are from the variant's schematic (every
block, estimated wire loads), from ``signoff sim signoff/leira_drive_hv.toml``
at single corners while the output stage was designed, unless a row names
``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 33 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - VCC at 2.375 V with VCCO at 3.465 V at -40 C is legal with independent
       rails, and no locked corner pairs it. With the back-terminations' common
       node held near VCCO the pair's Vce at its 10% point would be 1.66 to
       1.72 V.
     - a rating broken in normal operation, at no gating corner
     - VBTH is decoupled to VCCO and carries no DC sink, so the off side sits
       S/2 and the on side 3S/2 below VCCO. At slow_cold with VCCO at 3.465 V
       the pair's Vce at its 10% point is 1.38 V at nominal ISWING and 1.54 V
       at 0.40 mA, with the tail at 0.39 V (prbs and ratings benches, first
       cut of the stage).
     - rows ``vce_vcco``, ``swing_hv_vcco``, ``settled_vce_vcco`` and
       ``vce_static_vcco``, both VCCO ends at every corner
   * - A fixed-base cascode swings its Vce by the whole swing, and with the
       tail sized at the fast resistor corner the slow one gives 1.10 V per
       side, 1.27 V at the top of ISWING.
     - the 1.0 V target and the rules cannot both be met
     - Target 0.9 Vpp per side with a stretch row at 1.0 V, settled Vce of at
       least 0.5 V as the rule. The tail takes a share of its reference from
       an rppd to VCC, which moves the swing against the resistor corner
       (0.905 V at slow_cold to 0.995 V at fast_cold), and VCASH follows VBTH,
       so the cascode's emitter tracks the swing. The cap at 1.0 V is not
       built: at ISWING = 0.60 mA the swing reaches 1.061 V static at the fast
       corners, and the settled cascode and pair still hold 0.528 V and
       0.522 V there (ratings bench).
     - rows ``settled_vce``, ``settled_vce_vcco``, ``settled_vce_mismatch``,
       ``swing_hv`` and ``swing_hv_stretch``; ratings bench at both ISWING
       ends
   * - A cascoded lv tail at 42 mA has 0.29 V at slow_cold's crossing for two
       devices.
     - the tail leaves saturation at every crossing
     - One device deep, 80 units mirrored from ISWING. A level shift of 150 ohm
       with 4 pF across it, whose sink reads the filtered tail node, holds the
       pair's emitters at 0.38 to 0.43 V settled at every corner, which also
       gives the pair its room at fast_hot with VCCO at 3.135 V (0.553 V
       settled, against 0.342 V with the driver's levels).
     - prbs and crossing benches at slow_cold; ``settled_vce`` at fast_hot
   * - With VCC up and VCCO still at zero, the cascodes are off and the tail's
       current enters through the pair's bases, 5.2 mA per follower unit. With
       IREF at zero, VCASH can rise while ISWING still runs the tail.
     - a current rating broken in a legal supply order
     - A kill device shunts ISWING unless VCASH, NB and VBN are all up, and
       the VCASH sinks are mirrored from ISWING. With VCCO at zero the tail
       stays off (largest current per unit in the stage 1.15 mA), and with
       IREF at zero no device of the stage passes 10% of its current.
     - rows ``vce_vcc_first``, ``current_vcc_first``, ``mos_vcc_first``,
       ``vce_vcco_first``, ``current_vcco_first``, ``vce_iref_zero``,
       ``current_iref_zero`` and ``mos_iref_zero``
   * - The output pole at 300 fF into 26.2 ohm is 19.5 GHz, which takes the
       chain to 13.7 to 14.1 GHz at slow_hot before the signal path is drawn.
     - the locked bandwidth row is lost
     - 21 pair and 21 cascode units per side, 10 um back-terminations and a
       30 fF wire estimate on each output: 240 to 247 fF in all at tt with the
       150 fF of pad and segment (impedance bench of the stage, first cut). The
       chain reaches 26.5 GHz at slow_hot.
     - row ``bandwidth`` of the variant (ac bench)
