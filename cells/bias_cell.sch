v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LEIRA-DRIVE bias cell: NB master and helper loop, VCAS tap, VBN reference, replica and error amplifier, VBT sink} 0 -1420 0 0 0.5 0.5 {}
T {NB and VBN leave on their own driver pins (NBDRV, VBNDRV) so a testbench can break either loop there; the level above joins each pair.} 0 -1350 0 0 0.25 0.25 {}
T {NB master and its helper loop} 200 -1100 0 0 0.3 0.3 {}
T {VCAS tap and VBN replica} 1860 -1300 0 0 0.3 0.3 {}
T {VBN error amplifier, first stage} 2560 -1300 0 0 0.3 0.3 {}
T {VBN reference} 3200 -1000 0 0 0.3 0.3 {}
T {second stage} 4060 -1300 0 0 0.3 0.3 {}
T {Miller followers and VBN line driver} 4620 -1300 0 0 0.3 0.3 {}
T {filtered VBN for the amplifier tails} 2240 -650 0 0 0.25 0.25 {}

N 0 -1200 1500 -1200 {lab=VCC}
N 1500 -1200 2200 -1200 {lab=VCC}
N 2200 -1200 2680 -1200 {lab=VCC}
N 2680 -1200 2960 -1200 {lab=VCC}
N 2960 -1200 4120 -1200 {lab=VCC}
N 4120 -1200 4400 -1200 {lab=VCC}
N 4400 -1200 5500 -1200 {lab=VCC}
N 0 -200 200 -200 {lab=VSS}
N 200 -200 400 -200 {lab=VSS}
N 400 -200 820 -200 {lab=VSS}
N 820 -200 1200 -200 {lab=VSS}
N 1200 -200 1500 -200 {lab=VSS}
N 1500 -200 2200 -200 {lab=VSS}
N 2200 -200 2340 -200 {lab=VSS}
N 2340 -200 2580 -200 {lab=VSS}
N 2580 -200 2820 -200 {lab=VSS}
N 2820 -200 3300 -200 {lab=VSS}
N 3300 -200 3600 -200 {lab=VSS}
N 3600 -200 4260 -200 {lab=VSS}
N 4260 -200 4660 -200 {lab=VSS}
N 4660 -200 4960 -200 {lab=VSS}
N 4960 -200 5260 -200 {lab=VSS}
C {iopin.sym} 0 -1200 0 1 {name=p1 lab=VCC}
C {iopin.sym} 0 -200 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 -760 0 1 {name=p3 lab=IREF}
C {iopin.sym} 0 760 0 1 {name=p4 lab=ISWING}
C {iopin.sym} 0 -500 0 1 {name=p5 lab=NB}
C {iopin.sym} 5600 -520 0 0 {name=p6 lab=NBDRV}
C {iopin.sym} 0 -700 0 1 {name=p7 lab=VBN}
C {iopin.sym} 5600 -720 0 0 {name=p8 lab=VBNDRV}
C {iopin.sym} 5600 -460 0 0 {name=p9 lab=VCAS}
C {iopin.sym} 3900 200 0 0 {name=p10 lab=VBT}
C {iopin.sym} 0 160 0 1 {name=p11 lab=VBTON}

N 0 -760 400 -760 {lab=IREF}
N 400 -760 1200 -760 {lab=IREF}
N 1200 -760 1460 -760 {lab=IREF}
N 400 -760 400 -730 {lab=IREF}
N 0 -700 360 -700 {lab=VBN}
C {sg13g2_pr/npn13G2.sym} 380 -700 0 0 {name=Qmcas model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 400 -700 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {master cascode: Nx=10 at 100 uA sits
0.1 V under the Nx=1 reference at
0.5 mA, so the master drain is near 0.3 V} 480 -730 0 0 0.2 0.2 {}
N 400 -670 400 -600 {lab=mdrain}
N 400 -600 400 -530 {lab=mdrain}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -500 0 0 {name=Mmaster model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=2}
T {master, two units
of 50 uA} 500 -510 0 0 0.2 0.2 {}
N 400 -500 400 -470 {lab=VSS}
N 400 -470 400 -200 {lab=VSS}
N 0 -500 200 -500 {lab=NB}
N 200 -500 360 -500 {lab=NB}
C {capa.sym} 200 -440 0 0 {name=Cwnb value=200f m=1 lvs_ignore=open}
T {wiring estimate
on the NB line} 100 -380 0 0 0.2 0.2 {}
N 200 -500 200 -470 {lab=NB}
N 200 -410 200 -200 {lab=VSS}

N 400 -600 820 -600 {lab=mdrain}
N 820 -600 820 -570 {lab=mdrain}
N 820 -570 820 -550 {lab=mdrain}
C {sg13g2_pr/npn13G2.sym} 800 -520 0 0 {name=Qmclamp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -520 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {start-up clamp: holds the drain near one
Vbe, under 1.32 V, while NB is still low in
a fast ramp; at the 0.3 V working drain it
leaks 0.74 nA (105 C, fast npn)} 900 -560 0 0 0.2 0.2 {}
N 780 -520 760 -520 {lab=mdrain}
N 760 -520 760 -570 {lab=mdrain}
N 760 -570 820 -570 {lab=mdrain}
N 820 -490 820 -200 {lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 1200 -700 0 0 {name=Cnb model=cap_cmim spiceprefix=X w=51.6e-6 l=51.6e-6 m=1}
T {4 pF dominant pole
on IREF, about 30 MHz
crossover against the
gate line} 1215 -640 0 0 0.2 0.2 {}
N 1200 -760 1200 -730 {lab=IREF}
N 1200 -670 1200 -200 {lab=VSS}

N 1500 -1200 1500 -880 {lab=VCC}
C {sg13g2_pr/rppd.sym} 1500 -850 0 0 {name=Rhelp model=rppd spiceprefix=X body=VSS w=1e-6 l=10.4e-6 b=0 m=1}
T {2.8 kohm feed, about 0.45 mA
at tt, of which the helper
takes 100 uA} 1640 -880 0 0 0.2 0.2 {}
N 1500 -820 1500 -790 {lab=hcol}
C {sg13g2_pr/npn13G2.sym} 1480 -760 0 0 {name=Qhelp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1500 -760 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {100 uA follower; its base
current is all it takes
from IREF} 1640 -780 0 0 0.2 0.2 {}
N 1500 -730 1500 -680 {lab=NBDRV}
N 1500 -680 1500 -660 {lab=NBDRV}
N 1500 -660 1500 -630 {lab=NBDRV}
N 1500 -680 1580 -680 {lab=NBDRV}
C {lab_pin.sym} 1580 -680 0 1 {name=l4 sig_type=std_logic lab=NBDRV}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -600 0 0 {name=Mhelp model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=2}
T {two units: the helper's
own 100 uA, mirrored
from the master} 1640 -610 0 0 0.2 0.2 {}
N 1460 -600 1440 -600 {lab=NBDRV}
N 1440 -600 1440 -660 {lab=NBDRV}
N 1440 -660 1500 -660 {lab=NBDRV}
N 1500 -600 1500 -570 {lab=VSS}
N 1500 -570 1500 -200 {lab=VSS}

N 2200 -1200 2200 -1160 {lab=VCC}
C {sg13g2_pr/rppd.sym} 2200 -1130 0 0 {name=Rcas model=rppd spiceprefix=X body=VSS w=4e-6 l=2.59e-6 b=0 m=1}
T {185 ohm: 0.6 mA plus the 50 uA
of cascode base current, 0.12 V;
shared by reference and replica,
so its load cancels} 2340 -1180 0 0 0.2 0.2 {}
N 2200 -1100 2200 -1060 {lab=VCAS}
N 2200 -1060 2200 -1030 {lab=VCAS}
N 2200 -1060 2120 -1060 {lab=VCAS}
N 2120 -1060 2040 -1060 {lab=VCAS}
C {lab_pin.sym} 2040 -1060 0 0 {name=l5 sig_type=std_logic lab=VCAS}
N 2120 -1060 2120 -1030 {lab=VCAS}
C {capa.sym} 2120 -1000 0 0 {name=Cwvcas value=50f m=1 lvs_ignore=open}
T {wiring
estimate} 2010 -1020 0 1 0.2 0.2 {}
N 2120 -970 2120 -950 {lab=VSS}
C {lab_pin.sym} 2120 -950 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2200 -1000 0 0 {name=Rrep model=rppd spiceprefix=X body=VSS w=1e-6 l=30.87e-6 b=0 m=5}
T {5 units of the 8 kohm
reference resistor} 2340 -1020 0 0 0.2 0.2 {}
N 2200 -970 2200 -940 {lab=zrep}
N 2200 -940 2200 -910 {lab=zrep}
C {sg13g2_pr/rppd.sym} 2200 -880 0 0 {name=Rrep3 model=rppd spiceprefix=X body=VSS w=1e-6 l=19.19e-6 b=0 m=5}
T {1 kohm drop keeps the
replica under 1.6 V Vce} 2340 -900 0 0 0.2 0.2 {}
N 2200 -850 2200 -820 {lab=crep}
C {sg13g2_pr/npn13G2.sym} 2180 -790 0 0 {name=Qrep model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2200 -790 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {defines VBN:
Nx=1 at 0.5 mA} 2280 -810 0 0 0.2 0.2 {}
N 2160 -790 2140 -790 {lab=VBN}
C {lab_pin.sym} 2140 -790 0 0 {name=l8 sig_type=std_logic lab=VBN}
N 2200 -760 2200 -730 {lab=erep}
C {sg13g2_pr/rppd.sym} 2200 -700 0 0 {name=Rrepe model=rppd spiceprefix=X body=VSS w=2e-6 l=2.83e-6 b=0 m=1}
T {400 ohm unit
emitter resistor} 2340 -720 0 0 0.2 0.2 {}
N 2200 -670 2200 -200 {lab=VSS}

N 2420 -300 2340 -300 {lab=VBN}
N 2340 -300 2300 -300 {lab=VBN}
C {lab_pin.sym} 2300 -300 0 0 {name=l9 sig_type=std_logic lab=VBN}
N 2340 -300 2340 -270 {lab=VBN}
C {capa.sym} 2340 -240 0 0 {name=Cwvbn value=200f m=1 lvs_ignore=open}
T {wiring estimate
on the VBN line} 2240 -400 0 0 0.2 0.2 {}
N 2340 -210 2340 -200 {lab=VSS}
C {sg13g2_pr/rppd.sym} 2450 -300 3 0 {name=Rfilt model=rppd spiceprefix=X body=VSS w=1e-6 l=77.6e-6 b=0 m=1}
T {20 kohm, under 15 mV from the
tail base currents. Fed straight
from VBN the tails would give a
flat common-mode path around the
Miller pole, so they see VBN
through a 100 ns RC.} 2240 -600 0 0 0.2 0.2 {}
N 2480 -300 2580 -300 {lab=vbnf}
N 2580 -300 2580 -270 {lab=vbnf}
N 2580 -300 2720 -300 {lab=vbnf}
C {sg13g2_pr/cap_cmim.sym} 2580 -240 0 0 {name=Cfilt model=cap_cmim spiceprefix=X w=57.7e-6 l=57.7e-6 m=1}
T {5 pF against
the 20 kohm} 2600 -360 0 0 0.2 0.2 {}
N 2580 -210 2580 -200 {lab=VSS}
N 2720 -300 2720 -660 {lab=vbnf}
N 2720 -660 2780 -660 {lab=vbnf}

N 2200 -940 2600 -940 {lab=zrep}
N 2600 -940 2600 -800 {lab=zrep}
N 2600 -800 2640 -800 {lab=zrep}
N 2680 -1200 2680 -1030 {lab=VCC}
C {sg13g2_pr/rppd.sym} 2680 -1000 0 0 {name=Rload1a model=rppd spiceprefix=X body=VSS w=1e-6 l=62.0e-6 b=0 m=1}
T {16 kohm: 0.8 V drop leaves
room for the second stage} 2700 -1180 0 0 0.2 0.2 {}
N 2680 -970 2680 -920 {lab=ya}
N 2680 -920 2680 -830 {lab=ya}
C {sg13g2_pr/npn13G2.sym} 2660 -800 0 0 {name=Qamp1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2680 -800 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {50 uA a side} 2700 -770 0 0 0.2 0.2 {}
N 2960 -1200 2960 -1030 {lab=VCC}
C {sg13g2_pr/rppd.sym} 2960 -1000 0 1 {name=Rload1b model=rppd spiceprefix=X body=VSS w=1e-6 l=62.0e-6 b=0 m=1}
T {16 kohm, matches
the other side} 2950 -1110 0 1 0.2 0.2 {}
N 2960 -970 2960 -940 {lab=yb}
N 2960 -940 2960 -830 {lab=yb}
C {sg13g2_pr/npn13G2.sym} 2980 -800 0 1 {name=Qamp1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2960 -800 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {50 uA a side} 2940 -770 0 1 0.2 0.2 {}
N 2680 -770 2680 -720 {lab=e1}
N 2960 -770 2960 -720 {lab=e1}
N 2680 -720 2820 -720 {lab=e1}
N 2820 -720 2960 -720 {lab=e1}
N 2820 -720 2820 -690 {lab=e1}
C {sg13g2_pr/npn13G2.sym} 2800 -660 0 0 {name=Qtail1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 -660 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {cascode only: the NB copy
below sets the tail, so it
falls with IREF} 2900 -680 0 0 0.2 0.2 {}
N 2820 -630 2820 -600 {lab=t1}
N 2820 -600 2980 -600 {lab=t1}
N 2980 -600 2980 -585 {lab=t1}
N 2980 -585 2980 -570 {lab=t1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -570 0 0 {name=Mtail1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=2}
N 2780 -570 2760 -570 {lab=NB}
C {lab_pin.sym} 2760 -570 0 0 {name=l12a sig_type=std_logic lab=NB}
N 2820 -570 2820 -540 {lab=VSS}
N 2820 -540 2820 -200 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2960 -540 0 0 {name=Qt1clamp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2980 -540 0 1 {name=l12b sig_type=std_logic lab=VSS}
N 2940 -540 2920 -540 {lab=t1}
N 2920 -540 2920 -585 {lab=t1}
N 2920 -585 2980 -585 {lab=t1}
N 2980 -510 2980 -200 {lab=VSS}
T {clamp as Qmclamp} 3000 -520 0 0 0.2 0.2 {}
T {two NB units,
100 uA} 2740 -560 0 1 0.2 0.2 {}

N 3300 -840 3300 -860 {lab=VCAS}
C {lab_pin.sym} 3300 -860 0 0 {name=l13 sig_type=std_logic lab=VCAS}
C {sg13g2_pr/rppd.sym} 3300 -810 0 0 {name=Rref model=rppd spiceprefix=X body=VSS w=1e-6 l=30.87e-6 b=0 m=1}
T {8 kohm, 0.8 V: a 100 uA copy
of IREF through five times
the replica resistor} 3450 -840 0 0 0.2 0.2 {}
N 3300 -780 3300 -760 {lab=zref}
N 3300 -760 3300 -730 {lab=zref}
N 3300 -760 3040 -760 {lab=zref}
N 3040 -760 3040 -800 {lab=zref}
N 3040 -800 3000 -800 {lab=zref}
C {sg13g2_pr/rppd.sym} 3300 -700 0 0 {name=Rref3 model=rppd spiceprefix=X body=VSS w=1e-6 l=19.19e-6 b=0 m=1}
T {5 kohm drop keeps the
cascode under 1.6 V Vce} 3450 -720 0 0 0.2 0.2 {}
N 3300 -670 3300 -640 {lab=cref}
C {sg13g2_pr/npn13G2.sym} 3280 -610 0 0 {name=Qrcas model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 3300 -610 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {as the master cascode,
so both drains match} 3400 -620 0 0 0.2 0.2 {}
N 3260 -610 3240 -610 {lab=VBN}
C {lab_pin.sym} 3240 -610 0 0 {name=l15 sig_type=std_logic lab=VBN}
N 3300 -580 3300 -540 {lab=rdrain}
N 3300 -540 3300 -510 {lab=rdrain}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -480 0 0 {name=Mref model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=2}
T {two units, a copy of
the master at the same
drain voltage} 3320 -410 0 0 0.2 0.2 {}
N 3260 -480 3240 -480 {lab=NB}
C {lab_pin.sym} 3240 -480 0 0 {name=l16 sig_type=std_logic lab=NB}
N 3300 -480 3300 -450 {lab=VSS}
N 3300 -450 3300 -200 {lab=VSS}
N 3300 -540 3600 -540 {lab=rdrain}
N 3600 -540 3600 -520 {lab=rdrain}
N 3600 -520 3600 -500 {lab=rdrain}
C {sg13g2_pr/npn13G2.sym} 3580 -470 0 0 {name=Qrclamp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3600 -470 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {start-up clamp, as Qmclamp,
so the two drains also
leak alike} 3680 -500 0 0 0.2 0.2 {}
N 3560 -470 3540 -470 {lab=rdrain}
N 3540 -470 3540 -520 {lab=rdrain}
N 3540 -520 3600 -520 {lab=rdrain}
N 3600 -440 3600 -200 {lab=VSS}

N 2680 -920 3960 -920 {lab=ya}
N 3960 -920 3960 -610 {lab=ya}
N 3960 -610 4500 -610 {lab=ya}
N 4500 -610 4500 -800 {lab=ya}
N 4500 -800 4440 -800 {lab=ya}
N 2960 -940 4040 -940 {lab=yb}
N 4040 -940 4040 -800 {lab=yb}
N 4040 -800 4080 -800 {lab=yb}
N 4120 -1200 4120 -1030 {lab=VCC}
C {sg13g2_pr/rppd.sym} 4120 -1000 0 0 {name=Rload2b model=rppd spiceprefix=X body=VSS w=1e-6 l=49.6e-6 b=0 m=1}
T {12.8 kohm, matches
the other side} 4130 -1180 0 0 0.2 0.2 {}
N 4120 -970 4120 -880 {lab=yd}
N 4120 -880 4120 -830 {lab=yd}
C {sg13g2_pr/npn13G2.sym} 4100 -800 0 0 {name=Qamp2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4120 -800 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {50 uA a side} 4140 -770 0 0 0.2 0.2 {}
N 4400 -1200 4400 -1030 {lab=VCC}
C {sg13g2_pr/rppd.sym} 4400 -1000 0 1 {name=Rload2a model=rppd spiceprefix=X body=VSS w=1e-6 l=49.6e-6 b=0 m=1}
T {12.8 kohm puts the output
one Vbe above VBN at tt} 4390 -1110 0 1 0.2 0.2 {}
N 4400 -970 4400 -900 {lab=yo}
N 4400 -900 4400 -830 {lab=yo}
C {sg13g2_pr/npn13G2.sym} 4420 -800 0 1 {name=Qamp2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4400 -800 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {50 uA a side} 4380 -770 0 1 0.2 0.2 {}
N 4120 -770 4120 -720 {lab=e2}
N 4400 -770 4400 -720 {lab=e2}
N 4120 -720 4260 -720 {lab=e2}
N 4260 -720 4400 -720 {lab=e2}
N 4260 -720 4260 -690 {lab=e2}
C {sg13g2_pr/npn13G2.sym} 4240 -660 0 0 {name=Qtail2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4260 -660 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {cascode, as Qtail1} 4300 -680 0 0 0.2 0.2 {}
N 4220 -660 4200 -660 {lab=vbnf}
C {lab_pin.sym} 4200 -660 0 0 {name=l21 sig_type=std_logic lab=vbnf}
N 4260 -630 4260 -600 {lab=t2}
N 4260 -600 4400 -600 {lab=t2}
N 4400 -600 4400 -585 {lab=t2}
N 4400 -585 4400 -570 {lab=t2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4240 -570 0 0 {name=Mtail2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=2}
T {two NB units,
100 uA} 4080 -560 0 1 0.2 0.2 {}
N 4220 -570 4200 -570 {lab=NB}
C {lab_pin.sym} 4200 -570 0 0 {name=l21a sig_type=std_logic lab=NB}
N 4260 -570 4260 -540 {lab=VSS}
N 4260 -540 4260 -200 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4380 -540 0 0 {name=Qt2clamp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4400 -540 0 1 {name=l21b sig_type=std_logic lab=VSS}
N 4360 -540 4340 -540 {lab=t2}
N 4340 -540 4340 -585 {lab=t2}
N 4340 -585 4400 -585 {lab=t2}
N 4400 -510 4400 -200 {lab=VSS}

N 4400 -900 4880 -900 {lab=yo}
N 4880 -900 4880 -780 {lab=yo}
N 4880 -780 4920 -780 {lab=yo}
N 4880 -900 5180 -900 {lab=yo}
N 5180 -900 5180 -780 {lab=yo}
N 5180 -780 5220 -780 {lab=yo}
N 4120 -880 4580 -880 {lab=yd}
N 4580 -880 4580 -780 {lab=yd}
N 4580 -780 4620 -780 {lab=yd}
C {sg13g2_pr/npn13G2.sym} 4640 -780 0 0 {name=Qmillb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4660 -780 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {matches the
other half} 4680 -840 0 0 0.2 0.2 {}
N 4660 -750 4660 -720 {lab=ymilb}
N 4660 -720 4660 -680 {lab=ymilb}
C {sg13g2_pr/rppd.sym} 4660 -650 0 0 {name=Rmillb model=rppd spiceprefix=X body=VSS w=1e-6 l=38.65e-6 b=0 m=1}
T {matches the
other half} 4645 -650 0 1 0.2 0.2 {}
N 4660 -620 4660 -200 {lab=VSS}
N 4660 -720 4820 -720 {lab=ymilb}
N 4820 -720 4820 -590 {lab=ymilb}
C {sg13g2_pr/cap_cmim.sym} 4820 -560 0 0 {name=Cmillb model=cap_cmim spiceprefix=X w=63.2e-6 l=63.2e-6 m=1}
T {matches the
other half} 4835 -470 0 0 0.2 0.2 {}
N 4820 -530 4820 -500 {lab=yb}
C {lab_pin.sym} 4820 -500 0 0 {name=l23 sig_type=std_logic lab=yb}
C {sg13g2_pr/npn13G2.sym} 4940 -780 0 0 {name=Qmilla model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4960 -780 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {100 uA follower, so the
cap's feed-forward lands
on a stiff node and cannot
snap the loop at low VCC} 5000 -880 0 0 0.2 0.2 {}
N 4960 -750 4960 -720 {lab=ymila}
N 4960 -720 4960 -680 {lab=ymila}
C {sg13g2_pr/rppd.sym} 4960 -650 0 0 {name=Rmilla model=rppd spiceprefix=X body=VSS w=1e-6 l=38.65e-6 b=0 m=1}
T {10 kohm, 100 uA
keeps the
follower stiff} 4945 -690 0 1 0.2 0.2 {}
N 4960 -620 4960 -200 {lab=VSS}
N 4960 -720 5120 -720 {lab=ymila}
N 5120 -720 5120 -590 {lab=ymila}
C {sg13g2_pr/cap_cmim.sym} 5120 -560 0 0 {name=Cmilla model=cap_cmim spiceprefix=X w=63.2e-6 l=63.2e-6 m=1}
T {6 pF, the dominant
pole of the VBN loop} 5135 -470 0 0 0.2 0.2 {}
N 5120 -530 5120 -500 {lab=ya}
C {lab_pin.sym} 5120 -500 0 0 {name=l25 sig_type=std_logic lab=ya}
C {sg13g2_pr/npn13G2.sym} 5240 -780 0 0 {name=Qvbn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5260 -780 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {Nx=1 carries the 0.2 mA
pull-down plus up to 0.3 mA
of sink base current} 5340 -860 0 0 0.2 0.2 {}
N 5260 -750 5260 -720 {lab=VBNDRV}
N 5260 -720 5260 -680 {lab=VBNDRV}
N 5260 -720 5600 -720 {lab=VBNDRV}
C {sg13g2_pr/rppd.sym} 5260 -650 0 0 {name=Rvbnpd model=rppd spiceprefix=X body=VSS w=1e-6 l=19.97e-6 b=0 m=1}
T {5.2 kohm pull-down,
0.2 mA standing} 5400 -640 0 0 0.2 0.2 {}
N 5260 -620 5260 -200 {lab=VSS}
N 4660 -810 4660 -1000 {lab=ocol}
N 4960 -810 4960 -1000 {lab=ocol}
N 5260 -810 5260 -1000 {lab=ocol}
N 4660 -1000 4960 -1000 {lab=ocol}
N 4960 -1000 5260 -1000 {lab=ocol}
N 5260 -1000 5500 -1000 {lab=ocol}
N 5500 -1200 5500 -1120 {lab=VCC}
C {sg13g2_pr/rppd.sym} 5500 -1090 0 0 {name=Rvbnc model=rppd spiceprefix=X body=VSS w=2e-6 l=7.49e-6 b=0 m=1}
T {1 kohm keeps the driver under
1.6 V Vce when VBN is low and hot} 5380 -1180 0 1 0.2 0.2 {}
N 5500 -1060 5500 -1000 {lab=ocol}

T {VBT sink reference} 200 40 0 0 0.3 0.3 {}
T {PTAT pull-down, a Widlar sink of about 0.65 mA} 880 130 0 0 0.25 0.25 {}
T {ISWING tap} 1700 40 0 0 0.3 0.3 {}
T {cascode base line, 1.5 Vbe} 2120 40 0 0 0.3 0.3 {}
T {VBT sink, four cascoded legs of 4 units} 2700 40 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 100 0 0 {name=l27 sig_type=std_logic lab=VCC}
N 100 100 300 100 {lab=VCC}
C {lab_pin.sym} 100 1000 0 0 {name=l28 sig_type=std_logic lab=VSS}
N 100 1000 300 1000 {lab=VSS}
N 300 1000 560 1000 {lab=VSS}
N 560 1000 860 1000 {lab=VSS}
N 860 1000 1200 1000 {lab=VSS}
N 1200 1000 1440 1000 {lab=VSS}
N 1440 1000 1800 1000 {lab=VSS}
N 1800 1000 1900 1000 {lab=VSS}
N 1900 1000 2700 1000 {lab=VSS}
N 2700 1000 3000 1000 {lab=VSS}
N 3000 1000 3300 1000 {lab=VSS}
N 3300 1000 3600 1000 {lab=VSS}

N 300 100 300 140 {lab=VCC}
C {sg13g2_pr/rppd.sym} 300 170 0 0 {name=Rtcf model=rppd spiceprefix=X body=VSS w=8e-6 l=14.58e-6 b=0 m=1}
T {480 ohm feed, 2 to 3 mA;
8 um wide keeps it far
under the rppd rating} 440 130 0 0 0.2 0.2 {}
N 300 200 300 260 {lab=vtc}
N 300 260 560 260 {lab=vtc}
N 560 260 860 260 {lab=vtc}
N 860 260 1600 260 {lab=vtc}
N 300 260 300 290 {lab=vtc}
C {sg13g2_pr/rppd.sym} 300 320 0 0 {name=Rtc1 model=rppd spiceprefix=X body=VSS w=1e-6 l=12.63e-6 b=0 m=1}
T {3.3 kohm: Mcc's 100 uA lifts
VTC by the ISWING tap's drop
on Rtg, so the tap's standing
pull cancels in any resistor
corner} 280 300 0 1 0.2 0.2 {}
N 300 350 300 380 {lab=tcb}
N 300 380 300 410 {lab=tcb}
N 300 380 520 380 {lab=tcb}
C {sg13g2_pr/rppd.sym} 300 440 0 0 {name=Rtc2 model=rppd spiceprefix=X body=VSS w=1e-6 l=50.17e-6 b=0 m=1}
T {13 kohm: a quarter Vbe
over the one the sink
takes back} 280 430 0 1 0.2 0.2 {}
N 300 470 300 1000 {lab=VSS}
N 560 260 560 270 {lab=vtc}
C {sg13g2_pr/rppd.sym} 560 300 0 0 {name=Rtcc model=rppd spiceprefix=X body=VSS w=4e-6 l=2.04e-6 b=0 m=1}
T {150 ohm keeps the
multiplier under 1.6 V
Vce at -40 C} 600 180 0 0 0.2 0.2 {}
N 560 330 560 350 {lab=tcc}
C {sg13g2_pr/npn13G2.sym} 540 380 0 0 {name=Qtc model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 560 380 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {multiplier, 1.25 Vbe plus
the offset, so the sink
falls with temperature;
4 units for 0.5 to 1.5 mA} 580 430 0 0 0.2 0.2 {}
N 560 410 560 1000 {lab=VSS}

C {lab_pin.sym} 860 290 0 0 {name=l103 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} 860 320 0 0 {name=Rw1 model=rppd spiceprefix=X body=VSS w=2e-6 l=41.53e-6 b=0 m=1}
T {5.4 kohm from VCC, 0.3 mA:
a higher VCC lifts the Widlar
current, which offsets the
multiplier's own rise} 1000 290 0 0 0.2 0.2 {}
N 860 350 860 380 {lab=wdio}
N 860 380 860 410 {lab=wdio}
C {sg13g2_pr/npn13G2.sym} 840 440 0 0 {name=Qw1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 440 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {reference diode} 900 480 0 0 0.2 0.2 {}
N 820 440 800 440 {lab=wdio}
N 800 440 800 380 {lab=wdio}
N 800 380 860 380 {lab=wdio}
N 860 470 860 1000 {lab=VSS}
N 860 380 1320 380 {lab=wdio}
N 1320 380 1320 560 {lab=wdio}
N 1240 560 1320 560 {lab=wdio}
N 1320 560 1400 560 {lab=wdio}
C {sg13g2_pr/npn13G2.sym} 1220 560 0 1 {name=Qw2a model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1200 560 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {Widlar output,
10 of the 20 units} 1090 560 0 1 0.2 0.2 {}
N 1200 530 1200 450 {lab=vbtg}
N 1200 590 1200 630 {lab=wema}
C {sg13g2_pr/rppd.sym} 1200 660 0 1 {name=Rw2a model=rppd spiceprefix=X body=VSS w=4e-6 l=2.95e-6 b=0 m=1}
T {195 ohm, one per half
so they cannot hog} 1060 660 0 1 0.2 0.2 {}
N 1200 690 1200 1000 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1420 560 0 0 {name=Qw2b model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1440 560 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {the other
10 units} 1510 560 0 0 0.2 0.2 {}
N 1440 530 1440 450 {lab=vbtg}
N 1440 590 1440 630 {lab=wemb}
C {sg13g2_pr/rppd.sym} 1440 660 0 0 {name=Rw2b model=rppd spiceprefix=X body=VSS w=4e-6 l=2.95e-6 b=0 m=1}
T {195 ohm} 1590 660 0 0 0.2 0.2 {}
N 1440 690 1440 1000 {lab=VSS}
N 1200 450 1440 450 {lab=vbtg}
N 1440 450 1600 450 {lab=vbtg}
N 1600 450 1900 450 {lab=vbtg}

N 1600 260 1600 340 {lab=vtc}
C {sg13g2_pr/rppd.sym} 1600 370 0 0 {name=Rtg model=rppd spiceprefix=X body=VSS w=4e-6 l=4.57e-6 b=0 m=1}
T {312 ohm: every pull-down
current below drops
across it} 1440 150 0 0 0.2 0.2 {}
N 1600 400 1600 450 {lab=vbtg}

N 1900 450 1900 530 {lab=vbtg}
C {sg13g2_pr/npn13G2.sym} 1880 560 0 0 {name=Qswc model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1900 560 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {cascode on VBN holds the
ISWING tap near 0.25 V,
off the 1.32 V limit} 1980 480 0 0 0.2 0.2 {}
N 1860 560 1840 560 {lab=VBN}
C {lab_pin.sym} 1840 560 0 0 {name=l34 sig_type=std_logic lab=VBN}
N 1900 590 1900 650 {lab=swc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 680 0 0 {name=Msw model=sg13_lv_nmos spiceprefix=X w=32e-6 l=0.5e-6 ng=16 m=1}
T {16 ISWING units, 0.83 mA at nominal;
1.6 x 312 ohm against the sink's
20 ohm gives the sink 25 times any
ISWING change, with opposite sign} 1990 640 0 0 0.2 0.2 {}
N 1900 680 1900 710 {lab=VSS}
N 1900 710 1900 1000 {lab=VSS}
N 1860 680 1800 680 {lab=ISWING}
N 1800 680 1760 680 {lab=ISWING}
C {lab_pin.sym} 1760 680 0 0 {name=l35 sig_type=std_logic lab=ISWING}
N 1800 680 1800 730 {lab=ISWING}
C {sg13g2_pr/cap_cmim.sym} 1800 760 0 0 {name=Csw model=cap_cmim spiceprefix=X w=141e-6 l=141e-6 m=1}
T {30 pF holds ISWING against the
output tail's drain-to-gate kicks;
it took the swing change at a
control extreme from 8.8 to 5.8 % at tt} 1990 760 0 0 0.2 0.2 {}
N 1800 790 1800 1000 {lab=VSS}

N 2200 100 2200 130 {lab=VBTON}
C {lab_pin.sym} 2200 100 0 0 {name=l151 sig_type=std_logic lab=VBTON}
C {sg13g2_pr/rppd.sym} 2200 160 0 0 {name=Rcbf model=rppd spiceprefix=X body=VSS w=2e-6 l=7.31e-6 b=0 m=1}
T {1 kohm feed,
about 1 mA} 2060 130 0 1 0.2 0.2 {}
N 2200 190 2200 220 {lab=vcb}
N 2200 220 2200 250 {lab=vcb}
C {sg13g2_pr/rppd.sym} 2200 280 0 0 {name=Rcb1 model=rppd spiceprefix=X body=VSS w=1e-6 l=7.5e-6 b=0 m=1}
T {2 kohm over 4 kohm, 1.5 Vbe:
1.3 V at -40 C keeps the
cascode out of saturation} 2180 250 0 1 0.2 0.2 {}
N 2200 310 2200 330 {lab=cbb}
N 2200 330 2200 350 {lab=cbb}
C {sg13g2_pr/rppd.sym} 2200 380 0 0 {name=Rcb2 model=rppd spiceprefix=X body=VSS w=1e-6 l=15.3e-6 b=0 m=1}
T {4 kohm} 2180 350 0 1 0.2 0.2 {}
C {lab_pin.sym} 2200 410 0 0 {name=l36 sig_type=std_logic lab=VSS}
N 2200 330 2360 330 {lab=cbb}
N 2200 220 2400 220 {lab=vcb}
N 2400 220 2400 300 {lab=vcb}
C {sg13g2_pr/npn13G2.sym} 2380 330 0 0 {name=Qcb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2400 330 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {its own multiplier keeps
the base current off VTC} 2440 250 0 0 0.2 0.2 {}
N 2400 360 2400 400 {lab=VSS}
C {lab_pin.sym} 2400 400 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 2400 220 2640 220 {lab=vcb}
N 2640 220 2640 280 {lab=vcb}
N 2640 280 2660 280 {lab=vcb}
N 2640 280 2640 340 {lab=vcb}
N 2640 340 2940 340 {lab=vcb}
N 2940 340 3240 340 {lab=vcb}
N 3240 340 3540 340 {lab=vcb}
N 2940 340 2940 280 {lab=vcb}
N 2940 280 2960 280 {lab=vcb}
N 3240 340 3240 280 {lab=vcb}
N 3240 280 3260 280 {lab=vcb}
N 3540 340 3540 280 {lab=vcb}
N 3540 280 3560 280 {lab=vcb}
N 2640 450 2640 400 {lab=legbase}
N 2640 400 2660 400 {lab=legbase}
N 2640 450 2940 450 {lab=legbase}
C {lab_pin.sym} 2640 450 0 0 {name=l152 sig_type=std_logic lab=legbase}
N 2940 450 3240 450 {lab=legbase}
N 3240 450 3540 450 {lab=legbase}
N 2940 450 2940 400 {lab=legbase}
N 2940 400 2960 400 {lab=legbase}
N 3240 450 3240 400 {lab=legbase}
N 3240 400 3260 400 {lab=legbase}
N 3540 450 3540 400 {lab=legbase}
N 3540 400 3560 400 {lab=legbase}
N 2700 200 3000 200 {lab=vbtcas}
N 3000 200 3300 200 {lab=vbtcas}
N 3300 200 3450 200 {lab=vbtcas}
N 3450 200 3600 200 {lab=vbtcas}
C {lab_pin.sym} 3600 200 0 1 {name=l128 sig_type=std_logic lab=vbtcas}
C {capa.sym} 3450 140 0 0 {name=Cwvbtcas value=200f m=1 lvs_ignore=open}
C {lab_pin.sym} 3450 110 0 1 {name=l150 sig_type=std_logic lab=VSS}
N 3450 170 3450 200 {lab=vbtcas}
T {wiring estimate over the four
legs. Without it the node floats
between two off devices at zero,
and the bias cell's fast ramp
stops at fast_hot. With the base-line
switch in place 100 fF no longer carried
that ramp, so the layout must give the
node 200 fF, with a cap_cmim if its
wiring falls short} 3480 60 0 0 0.2 0.2 {}
N 3800 200 3900 200 {lab=VBT}
N 3800 170 3800 200 {lab=VBT}

C {sg13g2_pr/npn13G2.sym} 2680 280 0 0 {name=Qvbtc1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2700 280 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {cascode on VCB keeps
the sink under 1.6 V Vce
when it is off and VBT
rises to 2 V hot} 2780 230 0 0 0.2 0.2 {}
N 2700 250 2700 200 {lab=vbtcas}
N 2700 310 2700 370 {lab=vbtm1}
C {sg13g2_pr/npn13G2.sym} 2680 400 0 0 {name=Qvbt1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2700 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {4 units, leg 1
of four} 2780 380 0 0 0.2 0.2 {}
N 2700 430 2700 470 {lab=vbte1}
C {sg13g2_pr/rppd.sym} 2700 500 0 0 {name=Rvbte1 model=rppd spiceprefix=X body=VSS w=2e-6 l=2.83e-6 b=0 m=8}
T {50 ohm of its own, 12.5 ohm
in all: legs sharing one
resistor hog as they heat,
and the DC solver loses them} 2715 560 0 0 0.2 0.2 {}
N 2700 530 2700 1000 {lab=VSS}

C {sg13g2_pr/npn13G2.sym} 2980 280 0 0 {name=Qvbtc2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 3000 280 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {as leg 1} 3080 290 0 0 0.2 0.2 {}
N 3000 250 3000 200 {lab=vbtcas}
N 3000 310 3000 370 {lab=vbtm2}
C {sg13g2_pr/npn13G2.sym} 2980 400 0 0 {name=Qvbt2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 3000 400 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {as leg 1} 3080 410 0 0 0.2 0.2 {}
N 3000 430 3000 470 {lab=vbte2}
C {sg13g2_pr/rppd.sym} 3000 500 0 0 {name=Rvbte2 model=rppd spiceprefix=X body=VSS w=2e-6 l=2.83e-6 b=0 m=8}
T {as leg 1} 3015 560 0 0 0.2 0.2 {}
N 3000 530 3000 1000 {lab=VSS}

C {sg13g2_pr/npn13G2.sym} 3280 280 0 0 {name=Qvbtc3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 3300 280 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {as leg 1} 3380 290 0 0 0.2 0.2 {}
N 3300 250 3300 200 {lab=vbtcas}
N 3300 310 3300 370 {lab=vbtm3}
C {sg13g2_pr/npn13G2.sym} 3280 400 0 0 {name=Qvbt3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 3300 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {as leg 1} 3380 410 0 0 0.2 0.2 {}
N 3300 430 3300 470 {lab=vbte3}
C {sg13g2_pr/rppd.sym} 3300 500 0 0 {name=Rvbte3 model=rppd spiceprefix=X body=VSS w=2e-6 l=2.83e-6 b=0 m=8}
T {as leg 1} 3315 560 0 0 0.2 0.2 {}
N 3300 530 3300 1000 {lab=VSS}

C {sg13g2_pr/npn13G2.sym} 3580 280 0 0 {name=Qvbtc4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 3600 280 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {as leg 1} 3680 290 0 0 0.2 0.2 {}
N 3600 250 3600 200 {lab=vbtcas}
N 3600 310 3600 370 {lab=vbtm4}
C {sg13g2_pr/npn13G2.sym} 3580 400 0 0 {name=Qvbt4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 3600 400 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {as leg 1} 3680 410 0 0 0.2 0.2 {}
N 3600 430 3600 470 {lab=vbte4}
C {sg13g2_pr/rppd.sym} 3600 500 0 0 {name=Rvbte4 model=rppd spiceprefix=X body=VSS w=2e-6 l=2.83e-6 b=0 m=8}
T {as leg 1} 3615 560 0 0 0.2 0.2 {}
N 3600 530 3600 1000 {lab=VSS}

C {lab_wire.sym} 400 -600 0 0 {name=l50 sig_type=std_logic lab=mdrain}
C {lab_wire.sym} 1500 -790 0 0 {name=l51 sig_type=std_logic lab=hcol}
C {lab_wire.sym} 2200 -940 0 0 {name=l52 sig_type=std_logic lab=zrep}
C {lab_wire.sym} 2200 -820 0 0 {name=l53 sig_type=std_logic lab=crep}
C {lab_wire.sym} 2200 -730 0 0 {name=l54 sig_type=std_logic lab=erep}
C {lab_wire.sym} 2580 -300 0 0 {name=l55 sig_type=std_logic lab=vbnf}
C {lab_wire.sym} 2680 -920 0 0 {name=l56 sig_type=std_logic lab=ya}
C {lab_wire.sym} 2960 -940 0 1 {name=l57 sig_type=std_logic lab=yb}
C {lab_wire.sym} 2820 -720 0 0 {name=l58 sig_type=std_logic lab=e1}
C {lab_wire.sym} 2900 -600 0 0 {name=l59 sig_type=std_logic lab=t1}
C {lab_wire.sym} 3300 -760 0 1 {name=l60 sig_type=std_logic lab=zref}
C {lab_wire.sym} 3300 -640 0 0 {name=l61 sig_type=std_logic lab=cref}
C {lab_wire.sym} 3300 -540 0 0 {name=l62 sig_type=std_logic lab=rdrain}
C {lab_wire.sym} 4120 -880 0 0 {name=l63 sig_type=std_logic lab=yd}
C {lab_wire.sym} 4400 -900 0 1 {name=l64 sig_type=std_logic lab=yo}
C {lab_wire.sym} 4260 -720 0 0 {name=l65 sig_type=std_logic lab=e2}
C {lab_wire.sym} 4330 -600 0 0 {name=l66 sig_type=std_logic lab=t2}
C {lab_wire.sym} 4660 -720 0 0 {name=l67 sig_type=std_logic lab=ymilb}
C {lab_wire.sym} 4960 -720 0 0 {name=l68 sig_type=std_logic lab=ymila}
C {lab_wire.sym} 4960 -1000 0 0 {name=l69 sig_type=std_logic lab=ocol}
C {lab_wire.sym} 300 260 0 1 {name=l70 sig_type=std_logic lab=vtc}
C {lab_wire.sym} 560 350 0 0 {name=l71 sig_type=std_logic lab=tcc}
C {lab_wire.sym} 300 380 0 0 {name=l72 sig_type=std_logic lab=tcb}
C {lab_wire.sym} 1600 450 0 0 {name=l73 sig_type=std_logic lab=vbtg}
C {lab_wire.sym} 1900 650 0 0 {name=l74 sig_type=std_logic lab=swc}
C {lab_wire.sym} 860 380 0 1 {name=l75 sig_type=std_logic lab=wdio}
C {lab_wire.sym} 1200 630 0 1 {name=l76 sig_type=std_logic lab=wema}
C {lab_wire.sym} 1440 630 0 0 {name=l77 sig_type=std_logic lab=wemb}
C {lab_wire.sym} 2700 370 0 0 {name=l78 sig_type=std_logic lab=vbtm1}
C {lab_wire.sym} 3000 370 0 0 {name=l79 sig_type=std_logic lab=vbtm2}
C {lab_wire.sym} 3300 370 0 0 {name=l80 sig_type=std_logic lab=vbtm3}
C {lab_wire.sym} 3600 370 0 0 {name=l81 sig_type=std_logic lab=vbtm4}
C {lab_wire.sym} 2700 470 0 0 {name=l82 sig_type=std_logic lab=vbte1}
C {lab_wire.sym} 3000 470 0 0 {name=l83 sig_type=std_logic lab=vbte2}
C {lab_wire.sym} 3300 470 0 0 {name=l84 sig_type=std_logic lab=vbte3}
C {lab_wire.sym} 3600 470 0 0 {name=l85 sig_type=std_logic lab=vbte4}
C {lab_wire.sym} 2200 220 0 0 {name=l86 sig_type=std_logic lab=vcb}
C {lab_wire.sym} 2200 330 0 0 {name=l87 sig_type=std_logic lab=cbb}

T {VBN held down without IREF} 5800 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 6000 -1000 0 0 {name=Rkill model=rppd spiceprefix=X body=VSS w=1e-6 l=60e-6 b=0 m=1}
C {lab_pin.sym} 6000 -1030 0 0 {name=l90 sig_type=std_logic lab=VCC}
T {15.5 kohm, about 110 uA of base
drive for the three hold-downs} 6040 -1030 0 0 0.2 0.2 {}
N 6000 -970 6000 -900 {lab=kb}
N 6000 -900 6000 -850 {lab=kb}
N 6000 -900 6160 -900 {lab=kb}
C {sg13g2_pr/sg13_lv_nmos.sym} 5980 -820 0 0 {name=Mkill model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=4}
N 5960 -820 5940 -820 {lab=NB}
C {lab_pin.sym} 5940 -820 0 0 {name=l91 sig_type=std_logic lab=NB}
N 6000 -820 6000 -790 {lab=VSS}
C {lab_pin.sym} 6000 -790 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {four NB units take the
110 uA once IREF passes
about 60% of its value,
and hold kb near VSS} 5760 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 6180 -900 0 0 {name=Qkill model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6200 -930 0 1 {name=l93 sig_type=std_logic lab=VBNDRV}
C {lab_pin.sym} 6200 -900 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6200 -870 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {Without IREF the amplifier's tails are off and its
loads lift yo, which would drive VBN to VCC - 2 Vbe.
Qkill then takes the driver's current, at most 2.4 mA
through Rvbnc, and holds VBN near VSS. It sits on VBN
rather than yo because yo is near VCC, and an off device
there would read as over 1.6 V Vce on its leakage.} 6240 -1000 0 0 0.2 0.2 {}
C {lab_wire.sym} 6080 -900 0 0 {name=l96 sig_type=std_logic lab=kb}

T {IREF offset} 640 560 0 0 0.25 0.25 {}
T {two NB units under a
VBN cascode, as the
ISWING tap; off without
IREF, which then takes
the VBT sink down too} 760 700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 640 0 0 {name=Qcc model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 610 0 0 {name=l97 sig_type=std_logic lab=tcb}
C {lab_pin.sym} 680 640 0 0 {name=l98 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 640 0 1 {name=l99 sig_type=std_logic lab=VSS}
N 720 670 720 700 {lab=ccm}
C {lab_wire.sym} 720 685 0 1 {name=l100 sig_type=std_logic lab=ccm}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 730 0 0 {name=Mcc model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=2}
C {lab_pin.sym} 680 730 0 0 {name=l101 sig_type=std_logic lab=NB}
N 720 730 720 760 {lab=VSS}
C {lab_pin.sym} 720 760 0 0 {name=l102 sig_type=std_logic lab=VSS}

C {sg13g2_pr/npn13G2.sym} 7400 -900 0 0 {name=Qkill2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 7420 -930 0 1 {name=l103 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 7380 -900 0 0 {name=l104 sig_type=std_logic lab=kb}
C {lab_pin.sym} 7420 -900 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7420 -870 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {Qkill2 pulls the VBT sink's cascode
line down with VBN, so the sink is off
without IREF. About 2.5 mA through Rcbf,
so two stripes} 7460 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 730 0 1 {name=Qccclamp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 700 0 0 {name=l107 sig_type=std_logic lab=ccm}
C {lab_pin.sym} 580 730 0 1 {name=l108 sig_type=std_logic lab=ccm}
C {lab_pin.sym} 540 730 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 760 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {clamp, as on
the master} 420 780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 7400 -700 0 0 {name=Qkill3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7420 -730 0 1 {name=l111 sig_type=std_logic lab=ISWING}
C {lab_pin.sym} 7380 -700 0 0 {name=l112 sig_type=std_logic lab=kb}
C {lab_pin.sym} 7420 -700 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7420 -670 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {Qkill3 shunts the ISWING current, so the
output tail is off without IREF. With its
followers' sinks off, the output pair would
otherwise pass 1.6 V Vce in the ramp} 7460 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5860 -960 0 0 {name=Ckb model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5860 -990 0 0 {name=l115 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5860 -930 0 0 {name=l116 sig_type=std_logic lab=kb}
T {200 fF lifts kb with a fast
supply ramp, before Rkill can} 5640 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3800 140 0 0 {name=Rpu model=rppd spiceprefix=X body=VSS w=4e-6 l=4.5e-6 b=0 m=1}
C {lab_pin.sym} 3800 110 0 0 {name=l117 sig_type=std_logic lab=VBTON}
T {Rpu, 310 ohm from VCC: feeds VBT about
2 to 3 mA and acts as a conductance on it,
so H_out can sit below the tail's own
25 ohm x I_tail/2 when hot (settled pair
Vce at least 0.5 V) and its spread over
process is compressed by about 14%.
4 um wide for 1.2 mA/um} 3840 20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4400 60 0 0 {name=Qpd model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 4420 30 0 1 {name=l118 sig_type=std_logic lab=VBTON}
C {lab_pin.sym} 4380 60 0 0 {name=l119 sig_type=std_logic lab=VBTON}
C {lab_pin.sym} 4420 60 0 1 {name=l120 sig_type=std_logic lab=VSS}
N 4420 90 4420 110 {lab=vpd}
C {sg13g2_pr/rppd.sym} 4420 140 0 0 {name=Rpd model=rppd spiceprefix=X body=VSS w=4e-6 l=0.8e-6 b=0 m=1}
C {lab_pin.sym} 4420 170 0 0 {name=l121 sig_type=std_logic lab=VBT}
C {lab_wire.sym} 4420 100 0 1 {name=l122 sig_type=std_logic lab=vpd}
T {Qpd, a diode from VCC into VBT through
about 60 ohm. It conducts when VCC - VBT
(2 H_out) passes its Vbe, which falls with
temperature, so it pulls H_out down hot
and at the fast corner's high level, and
hardly at all at slow_cold} 4480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 820 0 0 {name=Qsh model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 790 0 1 {name=l123 sig_type=std_logic lab=ISWING}
C {lab_pin.sym} 1580 820 0 0 {name=l124 sig_type=std_logic lab=wdio}
C {lab_pin.sym} 1620 820 0 1 {name=l125 sig_type=std_logic lab=VSS}
N 1620 850 1620 880 {lab=esh}
C {sg13g2_pr/rppd.sym} 1620 910 0 0 {name=Rsh model=rppd spiceprefix=X body=VSS w=1e-6 l=12e-6 b=0 m=1}
C {lab_pin.sym} 1620 940 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1620 865 0 1 {name=l127 sig_type=std_logic lab=esh}
T {Qsh, a Widlar output on 3.2 kohm, takes
about 17 uA of ISWING cold and 25 uA hot,
so the output tail is 3 to 5% under
50 x ISWING and the settled conducting
output pair unit keeps 0.5 V of Vce at
fast_hot with ISWING at 0.60 mA} 1660 800 0 0 0.2 0.2 {}

T {helper collector line} 1000 -1200 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1300 -950 0 0 {name=Qhmult model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -980 0 1 {name=l129 sig_type=std_logic lab=hcol}
C {lab_pin.sym} 1280 -950 0 0 {name=l130 sig_type=std_logic lab=hcolb}
C {lab_pin.sym} 1320 -950 0 1 {name=l131 sig_type=std_logic lab=VSS}
N 1320 -920 1320 -890 {lab=VSS}
C {lab_pin.sym} 1320 -890 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {1.5 Vbe multiplier holds the helper's
collector at 1.14 to 1.32 V. With a
resistor from VCC the follower started
at 12 to 16 uA with nothing dropped,
and its Vce reached 2.0 to 2.4 V.} 1360 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -1030 0 0 {name=Rhtop model=rppd spiceprefix=X body=VSS w=1e-6 l=38.6e-6 b=0 m=1}
C {lab_pin.sym} 1100 -1060 0 0 {name=l133 sig_type=std_logic lab=hcol}
N 1100 -1000 1100 -960 {lab=hcolb}
C {lab_wire.sym} 1100 -980 0 0 {name=l134 sig_type=std_logic lab=hcolb}
C {sg13g2_pr/rppd.sym} 1100 -930 0 0 {name=Rhbot model=rppd spiceprefix=X body=VSS w=1e-6 l=77.3e-6 b=0 m=1}
C {lab_pin.sym} 1100 -900 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {10 kohm over
20 kohm, 1.5 Vbe} 1020 -1110 0 1 0.2 0.2 {}

T {reference cascode clamp} 3680 -840 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 3760 -640 0 0 {name=Qrcl model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3780 -670 0 1 {name=l136 sig_type=std_logic lab=cref}
C {lab_pin.sym} 3740 -640 0 0 {name=l137 sig_type=std_logic lab=rclb}
C {lab_pin.sym} 3780 -640 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3780 -610 0 1 {name=l139 sig_type=std_logic lab=rdrain}
T {1.5 Vbe across Qrcas. NB turns Mref
on while VBN is still held low, so rdrain
falls with cref near VCAS. The clamp
carries Mref's current there, and since
that still passes Rref, zref does not move} 3680 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3880 -720 0 0 {name=Rrcl1 model=rppd spiceprefix=X body=VSS w=1e-6 l=120e-6 b=0 m=1}
C {lab_pin.sym} 3880 -750 0 1 {name=l140 sig_type=std_logic lab=cref}
N 3880 -690 3880 -630 {lab=rclb}
C {lab_wire.sym} 3880 -660 0 1 {name=l141 sig_type=std_logic lab=rclb}
C {sg13g2_pr/rppd.sym} 3880 -600 0 0 {name=Rrcl2 model=rppd spiceprefix=X body=VSS w=1e-6 l=240e-6 b=0 m=1}
C {lab_pin.sym} 3880 -570 0 1 {name=l142 sig_type=std_logic lab=rdrain}
T {31 kohm over 63 kohm:
8 to 11 uA, taken from
Qrcas, lifts rdrain by
at most 15 mV} 3900 -560 0 0 0.2 0.2 {}

T {VBT sink upper cascode} 3980 220 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 4000 300 0 0 {name=Qvbttop model=npn13G2 spiceprefix=X Nx=16}
C {lab_pin.sym} 4020 270 0 1 {name=l143 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 3980 300 0 0 {name=l144 sig_type=std_logic lab=vbtcb}
C {lab_pin.sym} 4020 300 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 330 0 1 {name=l146 sig_type=std_logic lab=vbtcas}
T {16 units over the four legs. VBT stays
near VCC until the output tail comes up,
and under the 1.5 Vbe line alone the leg
cascodes reached 2.3 to 2.6 V Vce at 10%
of their current. Now the two share it.} 4060 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 260 0 0 {name=Rvbtcb1 model=rppd spiceprefix=X body=VSS w=1e-6 l=3.0e-6 b=0 m=1}
C {lab_pin.sym} 4200 230 0 1 {name=l147 sig_type=std_logic lab=VBTON}
N 4200 290 4200 330 {lab=vbtcb}
C {lab_wire.sym} 4200 310 0 1 {name=l148 sig_type=std_logic lab=vbtcb}
C {sg13g2_pr/rppd.sym} 4200 360 0 0 {name=Rvbtcb2 model=rppd spiceprefix=X body=VSS w=1e-6 l=8.69e-6 b=0 m=1}
N 4200 390 4200 430 {lab=sinkon}
C {lab_wire.sym} 4200 410 0 1 {name=l149 sig_type=std_logic lab=sinkon}
C {sg13g2_pr/rppd.sym} 4200 460 0 0 {name=Rvbtcb3 model=rppd spiceprefix=X body=VSS w=1e-6 l=4.98e-6 b=0 m=1}
C {lab_pin.sym} 4200 490 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {3.7 kohm in two, with sinkon at
0.3 VCC between them} 4240 450 0 0 0.2 0.2 {}
T {845 ohm over 3.7 kohm, 0.81 VCC:
0.55 mA keeps the tap stiff against
the base current as the sink starts} 4240 230 0 0 0.2 0.2 {}

T {VBT sink on or off} 4800 220 0 0 0.3 0.3 {}
T {VBTON feeds Rpu, Qpd, the cascode line (Rcbf) and the upper
cascode's divider. The driver ties it to VCC. The high-swing
variant ties it to VSS, because its back-terminations have their
own return, and then VBT, the cascode lines and the legs' bases
all sit at VSS, so every sink device carries nothing.} 4800 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 500 0 0 {name=Mbase model=sg13_lv_pmos spiceprefix=X w=800u l=0.13u ng=80 m=1}
C {lab_pin.sym} 4920 470 0 1 {name=l153 sig_type=std_logic lab=vbtg}
C {lab_pin.sym} 4920 500 0 1 {name=l154 sig_type=std_logic lab=vbtg}
C {lab_pin.sym} 4920 530 0 1 {name=l155 sig_type=std_logic lab=legbase}
C {lab_pin.sym} 4880 500 0 0 {name=l156 sig_type=std_logic lab=sinkoff}
T {passes the legs' base current with
under 0.1 mV of drop. Off, its drain
is at VSS and its well at vbtg, which
reaches 1.30 V in a fast ramp at
slow_cold against the 1.32 V rating} 4960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 500 0 0 {name=Mbaseoff model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 5320 470 0 1 {name=l157 sig_type=std_logic lab=legbase}
C {lab_pin.sym} 5280 500 0 0 {name=l158 sig_type=std_logic lab=sinkoff}
C {lab_pin.sym} 5320 500 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5320 530 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {holds the legs' bases at
their emitters' level} 5360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 500 0 0 {name=Moff model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 5720 470 0 1 {name=l161 sig_type=std_logic lab=sinkoff}
C {lab_pin.sym} 5680 500 0 0 {name=l162 sig_type=std_logic lab=sinkon}
C {lab_pin.sym} 5720 500 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5720 530 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {sinkon rises with VCC from the
start of a ramp, so the driver's
sink starts as it did before the
switch; Qkill2 alone holds it off
without IREF. At 0.3 VCC the gate
stays under the cell's other lv
voltages} 5760 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6100 440 0 0 {name=Roffhigh model=rppd spiceprefix=X body=VSS w=1e-6 l=640e-6 b=0 m=1}
C {lab_pin.sym} 6100 410 0 0 {name=l165 sig_type=std_logic lab=VCC}
N 6100 470 6100 510 {lab=sinkoff}
C {lab_wire.sym} 6100 490 0 0 {name=l166 sig_type=std_logic lab=sinkoff}
C {sg13g2_pr/rppd.sym} 6100 540 0 0 {name=Rofflow model=rppd spiceprefix=X body=VSS w=1e-6 l=520e-6 b=0 m=1}
C {lab_pin.sym} 6100 570 0 0 {name=l167 sig_type=std_logic lab=VSS}
T {165 kohm over 134 kohm: sinkoff
at 0.45 VCC, at most 1.18 V, when
the sink is off, and 15 uA from
VCC while Moff holds it down} 6140 420 0 0 0.2 0.2 {}
