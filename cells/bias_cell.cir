* LEIRA-DRIVE bias cell: NB, VBN and VCAS lines and the VBT sink

* The NB and VBN drivers come out on their own pins (NBDRV, VBNDRV) so that a
* testbench can break either loop there; the level above joins each pair.
.subckt bias_cell VCC VSS IREF NB NBDRV VBN VBNDRV VCAS VBT

* NB master and its cascode
* Nx=10 at 100 uA sits 0.1 V below the Nx=1 reference at 0.5 mA, which puts the master drain near 0.3 V
XQmcas IREF VBN mdrain VSS npn13G2 Nx=10
* master, 2 units of 50 uA each
XMmaster mdrain NB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=2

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

* VBT return sink
* 150 Ohm (8 units of 1.2 kOhm) drops 0.6 V so Vce stays under 1.6 V at VBT = 2.1 V
XRvbtc VBT vbtcol VSS rppd w=2e-6 l=9.05e-6 b=0 m=8
* 8 x 0.5 mA on the VBN line
XQvbt vbtcol VBN vbtem VSS npn13G2 Nx=8
* 400/8 Ohm, eight of the 400 Ohm units
XRvbte vbtem VSS VSS rppd w=2e-6 l=2.83e-6 b=0 m=8

* wiring estimates, lines run the length of the driver
Cwnb NB VSS 200f
Cwvbn VBN VSS 200f
Cwvcas VCAS VSS 50f
.ends bias_cell
