* LEIRA-DRIVE bias cell: NB, VBN and VCAS lines and the VBT sink

* The NB and VBN drivers come out on their own pins (NBDRV, VBNDRV) so that a
* testbench can break either loop there; the level above joins each pair.
.subckt bias_cell VCC VSS IREF ISWING NB NBDRV VBN VBNDRV VCAS VBT

* NB master and its cascode
* Nx=10 at 100 uA sits 0.1 V below the Nx=1 reference at 0.5 mA, which puts the master drain near 0.3 V
XQmcas IREF VBN mdrain VSS npn13G2 Nx=10
* master, 2 units of 50 uA each
XMmaster mdrain NB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=2
* start-up clamp, a diode-connected unit: while NB is still low in a fast supply ramp it
* holds the drain near one Vbe, under the 1.32 V rating; at the 0.3 V working drain it
* passes 0.74 nA at 105 C on fast npn models, under 1e-5 of the master current
XQmclamp mdrain mdrain VSS VSS npn13G2 Nx=1

* NB helper follower
* 100 uA follower, the base current is the only IREF it steals
XQhelp hcol IREF NBDRV VSS npn13G2 Nx=1
* 0.8 V drop keeps the follower under 1.6 V Vce at 2.625 V and caps its start-up current
XRhelp VCC hcol VSS rppd w=1e-6 l=30.9e-6 b=0 m=1
* 2 units, the helper's own 100 uA mirrored from the master
XMhelp NBDRV NBDRV VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=2
* 4 pF dominant pole on the IREF node, about 30 MHz crossover against a few pF of gate line
XCnb IREF VSS cap_cmim w=51.6e-6 l=51.6e-6 m=1

* VCAS tap, shared by the reference and the replica so its load cancels
* 185 Ohm carries 0.6 mA plus the 50 uA of cascode base current, 0.12 V
XRcas VCC VCAS VSS rppd w=4e-6 l=2.59e-6 b=0 m=1

* VBN reference, 100 uA copy of IREF through 5x the replica resistor
* 8 kOhm, 0.8 V drop
XRref VCAS zref VSS rppd w=1e-6 l=30.87e-6 b=0 m=1
* 5 kOhm drop keeps the cascode below 1.6 V Vce
XRref3 zref cref VSS rppd w=1e-6 l=19.19e-6 b=0 m=1
* same size and current as the master cascode, so both drains match
XQrcas cref VBN rdrain VSS npn13G2 Nx=10
* 2 units, copy of the master at the same drain voltage
XMref rdrain NB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=2
* start-up clamp, same as XQmclamp, so the two drains also leak alike
XQrclamp rdrain rdrain VSS VSS npn13G2 Nx=1

* VBN replica sink, 0.5 mA
* 5 units of the 8 kOhm reference resistor
XRrep VCAS zrep VSS rppd w=1e-6 l=30.87e-6 b=0 m=5
* 1 kOhm drop keeps the replica below 1.6 V Vce
XRrep3 zrep crep VSS rppd w=1e-6 l=19.19e-6 b=0 m=5
* the VBN definition, Nx=1 at 0.5 mA
XQrep crep VBN erep VSS npn13G2 Nx=1
* 400 Ohm unit emitter resistor
XRrepe erep VSS VSS rppd w=2e-6 l=2.83e-6 b=0 m=1

* filtered VBN for the amplifier tails
* Feeding the tails straight from VBN gives a flat common-mode path around the
* loop that bypasses the Miller pole, so the tails see VBN through a 100 ns RC.
* 20 kOhm, under 15 mV drop from the tail base currents
XRfilt VBN vbnf VSS rppd w=1e-6 l=77.6e-6 b=0 m=1
* 5 pF against the 20 kOhm
XCfilt vbnf VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1

* VBN error amplifier, first stage
* 50 uA per side
XQamp1a ya zrep e1 VSS npn13G2 Nx=1
* 50 uA per side
XQamp1b yb zref e1 VSS npn13G2 Nx=1
* about 100 uA tail from the filtered VBN
XQtail1 e1 vbnf t1 VSS npn13G2 Nx=1
* 2.4 kOhm sets the tail near 100 uA
XRtail1 t1 VSS VSS rppd w=1e-6 l=9.07e-6 b=0 m=1
* 16 kOhm, 0.8 V drop leaves room for the second stage
XRload1a VCC ya VSS rppd w=1e-6 l=62.0e-6 b=0 m=1
* 16 kOhm, matches the other side
XRload1b VCC yb VSS rppd w=1e-6 l=62.0e-6 b=0 m=1

* VBN error amplifier, second stage
* 50 uA per side
XQamp2a yo ya e2 VSS npn13G2 Nx=1
* 50 uA per side
XQamp2b yd yb e2 VSS npn13G2 Nx=1
* about 100 uA tail from the filtered VBN
XQtail2 e2 vbnf t2 VSS npn13G2 Nx=1
* 2.4 kOhm sets the tail near 100 uA
XRtail2 t2 VSS VSS rppd w=1e-6 l=9.07e-6 b=0 m=1
* 12.8 kOhm puts the output one Vbe above VBN at tt
XRload2a VCC yo VSS rppd w=1e-6 l=49.6e-6 b=0 m=1
* 12.8 kOhm, matches the other side
XRload2b VCC yd VSS rppd w=1e-6 l=49.6e-6 b=0 m=1
* Miller compensation, one per half
* Each capacitor is driven from a follower of its second-stage output. Its
* feed-forward then lands on a low-impedance node and cannot snap the loop when
* the second stage is cut off at low VCC.
* 100 uA follower, collector on the driver's 1 kOhm to stay under 1.6 V Vce
XQmilla ocol yo ymila VSS npn13G2 Nx=1
* 10 kOhm, 100 uA keeps the follower output stiff against the feed-forward
XRmilla ymila VSS VSS rppd w=1e-6 l=38.65e-6 b=0 m=1
* 6 pF sets the dominant pole of the VBN loop
XCmilla ymila ya cap_cmim w=63.2e-6 l=63.2e-6 m=1
* matches the other half
XQmillb ocol yd ymilb VSS npn13G2 Nx=1
* matches the other half
XRmillb ymilb VSS VSS rppd w=1e-6 l=38.65e-6 b=0 m=1
* matches the other half
XCmillb ymilb yb cap_cmim w=63.2e-6 l=63.2e-6 m=1

* VBN line driver
* Nx=1 carries the 0.2 mA pull-down plus up to 0.3 mA of sink base current
XQvbn ocol yo VBNDRV VSS npn13G2 Nx=1
* 1 kOhm keeps the driver under 1.6 V Vce when VBN is low and hot
XRvbnc VCC ocol VSS rppd w=2e-6 l=7.49e-6 b=0 m=1
* 5.2 kOhm pull-down, 0.2 mA standing current in the driver
XRvbnpd VBNDRV VSS VSS rppd w=1e-6 l=19.97e-6 b=0 m=1

* VBT sink reference line
* The sink base hangs below VTC, a Vbe multiplier of about 1.9, so the sink
* current falls with temperature; R_tg then subtracts ISWING and a PTAT current.
* 166 Ohm feed leaves about 1 mA in the multiplier at slow_cold
XRtcf VCC vtc VSS rppd w=4e-6 l=2.3e-6 b=0 m=1
* 150 Ohm keeps the multiplier under 1.6 V Vce at -40 C
XRtcc vtc tcc VSS rppd w=4e-6 l=2.04e-6 b=0 m=1
* multiplier device, 4 units for 1 to 4 mA
XQtc tcc tcb VSS VSS npn13G2 Nx=4
* 3.2 kOhm over 3.6 kOhm sets the ratio
XRtc1 vtc tcb VSS rppd w=1e-6 l=12.2e-6 b=0 m=1
* 3.6 kOhm, 0.25 mA through the divider
XRtc2 tcb VSS VSS rppd w=1e-6 l=13.75e-6 b=0 m=1

* sink base
* 312 Ohm, every pull-down current below drops across it
XRtg vtc vbtg VSS rppd w=4e-6 l=4.57e-6 b=0 m=1
* 16 ISWING units, 0.83 mA at nominal ISWING; 1.6 x 312 Ohm against the sink's 20 Ohm
* gives the sink 25 times any ISWING change with the opposite sign
XMsw swc ISWING VSS VSS sg13_lv_nmos w=32e-6 l=0.5e-6 ng=16 m=1
* ISWING line decoupling, 30 pF
* The output tail's drain steps between data states when the crossing control is
* at an extreme, and its drain-to-gate capacitance kicks this line. The capacitor
* holds the line, which took the swing change there from 8.8 to 5.8 % at tt.
XCsw ISWING VSS cap_cmim w=141e-6 l=141e-6 m=1
* cascode on VBN holds the ISWING tap near 0.25 V, off the 1.32 V limit
XQswc vbtg VBN swc VSS npn13G2 Nx=5

* PTAT pull-down, a Widlar sink of 1 to 1.7 mA
* 730 Ohm, about 1 mA in the reference diode
XRw1 vtc wdio VSS rppd w=2e-6 l=5.4e-6 b=0 m=1
* reference diode
XQw1 wdio wdio VSS VSS npn13G2 Nx=1
* Widlar output, 10 of the 20 units
XQw2a vbtg wdio wema VSS npn13G2 Nx=10
* 118 Ohm, each half has its own so the two cannot hog current
XRw2a wema VSS VSS rppd w=4e-6 l=1.54e-6 b=0 m=1
* the other 10 units
XQw2b vbtg wdio wemb VSS npn13G2 Nx=10
* 118 Ohm
XRw2b wemb VSS VSS rppd w=4e-6 l=1.54e-6 b=0 m=1

* VBT sink, four cascoded legs of 4 units
* Each leg has its own 50 Ohm emitter resistor (12.5 Ohm in all). Self-heating
* devices in parallel on one resistor hog current, and the DC solver then loses them.
* The cascode bases sit on VCB, which keeps each sink under 1.6 V Vce when it is
* off and VBT rises to 2 V hot.
* leg 1
XQvbt1 vbtm1 vbtg vbte1 VSS npn13G2 Nx=4
XRvbte1 vbte1 VSS VSS rppd w=2e-6 l=2.83e-6 b=0 m=8
XQvbtc1 VBT vcb vbtm1 VSS npn13G2 Nx=4

* leg 2
XQvbt2 vbtm2 vbtg vbte2 VSS npn13G2 Nx=4
XRvbte2 vbte2 VSS VSS rppd w=2e-6 l=2.83e-6 b=0 m=8
XQvbtc2 VBT vcb vbtm2 VSS npn13G2 Nx=4

* leg 3
XQvbt3 vbtm3 vbtg vbte3 VSS npn13G2 Nx=4
XRvbte3 vbte3 VSS VSS rppd w=2e-6 l=2.83e-6 b=0 m=8
XQvbtc3 VBT vcb vbtm3 VSS npn13G2 Nx=4

* leg 4
XQvbt4 vbtm4 vbtg vbte4 VSS npn13G2 Nx=4
XRvbte4 vbte4 VSS VSS rppd w=2e-6 l=2.83e-6 b=0 m=8
XQvbtc4 VBT vcb vbtm4 VSS npn13G2 Nx=4

* cascode base line, 1.5 Vbe
* Its own multiplier keeps the cascode base current off VTC, and 1.3 V at -40 C
* keeps the cascode out of saturation when VBT is low.
* 1 kOhm feed, about 1 mA
XRcbf VCC vcb VSS rppd w=1e-6 l=3.6e-6 b=0 m=1
* multiplier device
XQcb vcb cbb VSS VSS npn13G2 Nx=1
* 2 kOhm over 4 kOhm sets the ratio
XRcb1 vcb cbb VSS rppd w=1e-6 l=7.5e-6 b=0 m=1
* 4 kOhm
XRcb2 cbb VSS VSS rppd w=1e-6 l=15.3e-6 b=0 m=1

* wiring estimates, lines run the length of the driver
Cwnb NB VSS 200f
Cwvbn VBN VSS 200f
Cwvcas VCAS VSS 50f
.ends bias_cell
