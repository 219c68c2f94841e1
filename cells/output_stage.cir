* LEIRA-DRIVE output stage: followers, 50 ohm back-terminated npn pair, lv NMOS tail

.subckt output_stage VCC VSS INP INN OUTP OUTN VBT ISWING NB VBN

* follower base stoppers
* 25 ohm damps the negative input resistance of the loaded follower
XRBP INP BP VSS rppd w=8e-6 l=0.5e-6 b=0 m=1
* 25 ohm, same as XRBP
XRBN INN BN VSS rppd w=8e-6 l=0.5e-6 b=0 m=1

* emitter followers
* 10 units, about 0.9 mA each
XQFP VCC BP FP VSS npn13G2 Nx=10
* 10 units, same as XQFP
XQFN VCC BN FN VSS npn13G2 Nx=10

* follower sinks, 2 x 4 mA per side on VBN
* 20 ohm collector stopper takes 80 mV off the sink Vce at fast_hot
XRCP1 FP CP1 VSS rppd w=10e-6 l=0.5e-6 b=0 m=1
* 20 ohm, same as XRCP1
XRCP2 FP CP2 VSS rppd w=10e-6 l=0.5e-6 b=0 m=1
* 20 ohm, same as XRCP1
XRCN1 FN CN1 VSS rppd w=10e-6 l=0.5e-6 b=0 m=1
* 20 ohm, same as XRCP1
XRCN2 FN CN2 VSS rppd w=10e-6 l=0.5e-6 b=0 m=1
* 4 mA, eight VBN reference units; 8 mA rather than 10 mA per follower keeps the slow_cold 10% Vce under 1.6 V
XQSP1 CP1 VBN EP1 VSS npn13G2 Nx=8
* 4 mA, same as XQSP1
XQSP2 CP2 VBN EP2 VSS npn13G2 Nx=8
* 4 mA, same as XQSP1
XQSN1 CN1 VBN EN1 VSS npn13G2 Nx=8
* 4 mA, same as XQSP1
XQSN2 CN2 VBN EN2 VSS npn13G2 Nx=8
* 50 ohm, one eighth of the 400 ohm reference
XRSP1 EP1 VSS VSS rppd w=4e-6 l=0.5e-6 b=0 m=1
* 50 ohm, same as XRSP1
XRSP2 EP2 VSS VSS rppd w=4e-6 l=0.5e-6 b=0 m=1
* 50 ohm, same as XRSP1
XRSN1 EN1 VSS VSS rppd w=4e-6 l=0.5e-6 b=0 m=1
* 50 ohm, same as XRSP1
XRSN2 EN2 VSS VSS rppd w=4e-6 l=0.5e-6 b=0 m=1

* switching pair, 16 emitters per side
* Four Nx=4 units per side, drawn as one common-centroid row (A B B A B A A B).
* 4 of 16 emitters, 0.85 mA per emitter at the crossing; 16 rather than 13 lowers Vbe for the slow_cold 10% Vce
XQPA1 OUTN FP TAIL VSS npn13G2 Nx=4
* 4 of 16 emitters, same as XQPA1
XQPA2 OUTN FP TAIL VSS npn13G2 Nx=4
* 4 of 16 emitters, same as XQPA1
XQPA3 OUTN FP TAIL VSS npn13G2 Nx=4
* 4 of 16 emitters, same as XQPA1
XQPA4 OUTN FP TAIL VSS npn13G2 Nx=4
* 4 of 16 emitters, mirror of XQPA1
XQPB1 OUTP FN TAIL VSS npn13G2 Nx=4
* 4 of 16 emitters, mirror of XQPA1
XQPB2 OUTP FN TAIL VSS npn13G2 Nx=4
* 4 of 16 emitters, mirror of XQPA1
XQPB3 OUTP FN TAIL VSS npn13G2 Nx=4
* 4 of 16 emitters, mirror of XQPA1
XQPB4 OUTP FN TAIL VSS npn13G2 Nx=4

* back-terminations
* 50 ohm, 10 um wide: 9.0 mA DC at most (the high side, fast_hot) against 1.2 mA/um for rppd at 105 C
XRTP OUTP VBT VSS rppd w=10e-6 l=1.655e-6 b=0 m=1
* 50 ohm, same as XRTP
XRTN OUTN VBT VSS rppd w=10e-6 l=1.655e-6 b=0 m=1

* swing mirror
* 10 NB-size units, 52 uA each at nominal ISWING
XMSR ISWING ISWING VSS VSS sg13_lv_nmos w=20e-6 l=0.5e-6 ng=10 m=1
* 550 units under the cascode. Held at 0.2 to 0.4 V, each unit gives about 9% less than
* the diode-connected XMSR at 0.5 to 0.65 V, so 55 rather than 50 keeps 26 mA.
XMST TS ISWING VSS VSS sg13_lv_nmos w=20e-6 l=0.5e-6 ng=10 m=55
* tail cascode, minimum L, 27 uA per um
* At a crossing-control extreme the tail drain steps by about 60 mV between the two data
* states; without the cascode the lv tail's current followed that step by 2% of 27 mA.
XMSC TAIL VGC TS VSS sg13_lv_nmos w=20e-6 l=0.13e-6 ng=10 m=50
* 20 NB units, 1 mA floor so the tail never reaches zero; on TAIL itself, so it stays on
* with ISWING at zero
XMSF TAIL NB VSS VSS sg13_lv_nmos w=20e-6 l=0.5e-6 ng=10 m=2

* cascode gate, one cascode unit at the cascode's current density on 1.2 kohm
* The unit's source sits where the cascode must hold TS, about 0.3 V, and its gate is
* the cascode's gate, so TS follows process and temperature with the unit.
* 5 kohm from VCC, about 0.3 mA
XRGT VCC VGC VSS rppd w=1e-6 l=19.19e-6 b=0 m=1
* cascode gate reference unit
XMSD VGC VGC GS VSS sg13_lv_nmos w=20e-6 l=0.13e-6 ng=10 m=1
* 1.2 kohm, 0.3 V at 0.3 mA
XRGS GS VSS VSS rppd w=1e-6 l=4.4e-6 b=0 m=1
* 5 pF holds the gate against the tail drain's steps through the cascode's
* drain-to-gate capacitance; without it the swing change at the control's extremes is 3%
XCG VGC VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1

* bleeds for an unbiased supply ramp
* 1.2 kohm, about 1 mA holds the tail drain below 1.32 V with the bias off
XRBT TAIL VSS VSS rppd w=1e-6 l=4.4e-6 b=0 m=1
* 1.9 kohm, about 1 mA keeps the follower emitter down with the sinks off
XRBFP FP VSS VSS rppd w=1e-6 l=7.0e-6 b=0 m=1
* 1.9 kohm, same as XRBFP
XRBFN FN VSS VSS rppd w=1e-6 l=7.0e-6 b=0 m=1

.ends output_stage
