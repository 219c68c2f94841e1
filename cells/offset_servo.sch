v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset servo, sense filter and pair, injection into the input stage loads} -600 -960 0 0 0.4 0.4 {}
T {The servo senses the middle
limiter's follower outputs,
which are low impedance, so
the long resistors cost the
signal path no bandwidth and
the followers' own offset is
inside the loop} -590 -820 0 0 0.2 0.2 {}
T {5 kohm at the tap hides
the long piece's own 18 fF,
which cost the follower
outputs a fifth of their
bandwidth} -590 -530 0 0 0.2 0.2 {}
T {195 kohm, 200 kohm
with the tap piece} -590 -420 0 0 0.2 0.2 {}
T {RSN0, RSN same
as the SP side} -590 -110 0 0 0.2 0.2 {}
T {15 pF across the
sense bases, 2RC
about 6 us} -185 -180 0 0 0.2 0.2 {}
T {QSA1 to QSA8 and QSB1 to QSB8, eight stripes per side.
Eight mismatch draws per side keep the servo's own
offset near 1.3 mV} 20 -190 0 0 0.2 0.2 {}
T {25 uA sink on VBN. A sink
rather than a resistor keeps
the load drop, the collector
room and the gain nearly
constant over corners. About
0.2 V Vce at slow_cold, which
it tolerates at this current} 1180 -130 0 0 0.2 0.2 {}
T {11.1 kohm, the Vbe at 25 uA
is 78 mV under the 0.5 mA
VBN unit} 1230 150 0 0 0.2 0.2 {}
T {40.5 kohm, 0.55 V at
13.5 uA, so the sense
pair keeps 0.35 V Vce
at slow_hot} 1080 -800 0 0 0.2 0.2 {}
T {level-shift diodes, one Vbe
between each load and its
sense collector. Without them
a large static input leaves
the device passing 10% of the
tail at 1.7 V Vce at slow_cold} 950 -640 0 0 0.2 0.2 {}
T {1 pF across the injection
bases. Without it the pair's
Cbc lifts its own bases with
the signal, and its collectors
load the input stage output
by about 1 mS from 100 MHz.
Its pole near 3 MHz sits well
above the loop crossover} 1370 -600 0 0 0.2 0.2 {}
T {same as QDA} 1720 -530 0 0 0.2 0.2 {}
T {same as RLA} 1720 -790 0 0 0.2 0.2 {}
T {500 ohm takes 0.25 V
off the injection pair's
Vce at fast_hot; 1.2 um
wide for 1.2 mA/um with
IREF high and mismatch} 3020 -740 0 0 0.2 0.2 {}
T {Nx=1 keeps about 2 fF on the
input stage output. Full steering
of 1 mA moves that output by
+-100 mV differential, about 6
sigma of the offset the loop sees,
and sets how fast the loop leaves
saturation after a large step} 3800 -640 0 0 0.2 0.2 {}
T {1 mA tail, two VBN units} 3180 -420 0 0 0.2 0.2 {}
T {400/2 ohm} 3330 -375 0 0 0.2 0.2 {}
T {wiring estimate} 3455 -830 0 0 0.2 0.2 {}
T {wiring estimate} 3830 -680 0 0 0.2 0.2 {}
N -600 -840 1260 -840 {lab=VCC}
N 1260 -840 1660 -840 {lab=VCC}
N -600 -560 -400 -560 {lab=SENP}
N -400 -560 -400 -530 {lab=SENP}
N -400 -470 -400 -440 {lab=SPT}
N -400 -380 -400 -290 {lab=SP}
N -400 -290 -200 -290 {lab=SP}
N -200 -290 -40 -290 {lab=SP}
N -200 -290 -200 -260 {lab=SP}
N -200 -200 -200 20 {lab=SN}
N -400 20 -200 20 {lab=SN}
N -600 -180 -400 -180 {lab=SENN}
N -400 -180 -400 -150 {lab=SENN}
N -400 -90 -400 -60 {lab=SNT}
N -400 0 -400 20 {lab=SN}
N 0 -390 0 -460 {lab=KN}
N 180 -390 180 -460 {lab=KN}
N 360 -390 360 -460 {lab=KN}
N 540 -390 540 -460 {lab=KN}
N 720 -390 720 -460 {lab=KN}
N 900 -390 900 -460 {lab=KN}
N 1080 -390 1080 -460 {lab=KN}
N 1260 -390 1260 -460 {lab=KN}
N 0 -460 180 -460 {lab=KN}
N 180 -460 360 -460 {lab=KN}
N 360 -460 540 -460 {lab=KN}
N 540 -460 720 -460 {lab=KN}
N 720 -460 900 -460 {lab=KN}
N 900 -460 1080 -460 {lab=KN}
N 1080 -460 1260 -460 {lab=KN}
N 0 -360 60 -360 {lab=VSS}
N 180 -360 240 -360 {lab=VSS}
N 360 -360 420 -360 {lab=VSS}
N 540 -360 600 -360 {lab=VSS}
N 720 -360 780 -360 {lab=VSS}
N 900 -360 960 -360 {lab=VSS}
N 1080 -360 1140 -360 {lab=VSS}
N 1260 -360 1320 -360 {lab=VSS}
N -40 -360 -40 -290 {lab=SP}
N 140 -360 140 -290 {lab=SP}
N 320 -360 320 -290 {lab=SP}
N 500 -360 500 -290 {lab=SP}
N 680 -360 680 -290 {lab=SP}
N 860 -360 860 -290 {lab=SP}
N 1040 -360 1040 -290 {lab=SP}
N 1220 -360 1220 -290 {lab=SP}
N -40 -290 140 -290 {lab=SP}
N 140 -290 320 -290 {lab=SP}
N 320 -290 500 -290 {lab=SP}
N 500 -290 680 -290 {lab=SP}
N 680 -290 860 -290 {lab=SP}
N 860 -290 1040 -290 {lab=SP}
N 1040 -290 1220 -290 {lab=SP}
N 0 -330 0 -220 {lab=SE}
N 180 -330 180 -220 {lab=SE}
N 360 -330 360 -220 {lab=SE}
N 540 -330 540 -220 {lab=SE}
N 720 -330 720 -220 {lab=SE}
N 900 -330 900 -220 {lab=SE}
N 1080 -330 1080 -220 {lab=SE}
N 1260 -330 1260 -220 {lab=SE}
N 0 -220 180 -220 {lab=SE}
N 180 -220 360 -220 {lab=SE}
N 360 -220 540 -220 {lab=SE}
N 540 -220 720 -220 {lab=SE}
N 720 -220 900 -220 {lab=SE}
N 900 -220 1080 -220 {lab=SE}
N 1080 -220 1260 -220 {lab=SE}
N 1260 -220 1460 -220 {lab=SE}
N 1460 -220 1660 -220 {lab=SE}
N 1660 -220 1840 -220 {lab=SE}
N 1840 -220 2020 -220 {lab=SE}
N 2020 -220 2200 -220 {lab=SE}
N 2200 -220 2380 -220 {lab=SE}
N 2380 -220 2560 -220 {lab=SE}
N 2560 -220 2740 -220 {lab=SE}
N 2740 -220 2920 -220 {lab=SE}
N 1260 -840 1260 -790 {lab=VCC}
N 1260 -730 1260 -720 {lab=AN}
N 1260 -720 1260 -610 {lab=AN}
N 1260 -610 1260 -590 {lab=AN}
N 1220 -560 1220 -610 {lab=AN}
N 1220 -610 1260 -610 {lab=AN}
N 1260 -720 1460 -720 {lab=AN}
N 1460 -720 1460 -700 {lab=AN}
N 1260 -560 1320 -560 {lab=VSS}
N 1260 -530 1260 -460 {lab=KN}
N 1660 -840 1660 -790 {lab=VCC}
N 1660 -730 1660 -640 {lab=AP}
N 1660 -640 1660 -610 {lab=AP}
N 1660 -610 1660 -590 {lab=AP}
N 1460 -640 1660 -640 {lab=AP}
N 1700 -560 1700 -610 {lab=AP}
N 1700 -610 1660 -610 {lab=AP}
N 1700 -610 3180 -610 {lab=AP}
N 1660 -560 1600 -560 {lab=VSS}
N 1660 -530 1660 -460 {lab=KP}
N 1660 -390 1660 -460 {lab=KP}
N 1840 -390 1840 -460 {lab=KP}
N 2020 -390 2020 -460 {lab=KP}
N 2200 -390 2200 -460 {lab=KP}
N 2380 -390 2380 -460 {lab=KP}
N 2560 -390 2560 -460 {lab=KP}
N 2740 -390 2740 -460 {lab=KP}
N 2920 -390 2920 -460 {lab=KP}
N 1660 -460 1840 -460 {lab=KP}
N 1840 -460 2020 -460 {lab=KP}
N 2020 -460 2200 -460 {lab=KP}
N 2200 -460 2380 -460 {lab=KP}
N 2380 -460 2560 -460 {lab=KP}
N 2560 -460 2740 -460 {lab=KP}
N 2740 -460 2920 -460 {lab=KP}
N 1660 -360 1600 -360 {lab=VSS}
N 1840 -360 1780 -360 {lab=VSS}
N 2020 -360 1960 -360 {lab=VSS}
N 2200 -360 2140 -360 {lab=VSS}
N 2380 -360 2320 -360 {lab=VSS}
N 2560 -360 2500 -360 {lab=VSS}
N 2740 -360 2680 -360 {lab=VSS}
N 2920 -360 2860 -360 {lab=VSS}
N 1700 -360 1700 -290 {lab=SN}
N 1880 -360 1880 -290 {lab=SN}
N 2060 -360 2060 -290 {lab=SN}
N 2240 -360 2240 -290 {lab=SN}
N 2420 -360 2420 -290 {lab=SN}
N 2600 -360 2600 -290 {lab=SN}
N 2780 -360 2780 -290 {lab=SN}
N 2960 -360 2960 -290 {lab=SN}
N 1700 -290 1880 -290 {lab=SN}
N 1880 -290 2060 -290 {lab=SN}
N 2060 -290 2240 -290 {lab=SN}
N 2240 -290 2420 -290 {lab=SN}
N 2420 -290 2600 -290 {lab=SN}
N 2600 -290 2780 -290 {lab=SN}
N 2780 -290 2960 -290 {lab=SN}
N 2960 -290 3000 -290 {lab=SN}
N 1660 -330 1660 -220 {lab=SE}
N 1840 -330 1840 -220 {lab=SE}
N 2020 -330 2020 -220 {lab=SE}
N 2200 -330 2200 -220 {lab=SE}
N 2380 -330 2380 -220 {lab=SE}
N 2560 -330 2560 -220 {lab=SE}
N 2740 -330 2740 -220 {lab=SE}
N 2920 -330 2920 -220 {lab=SE}
N 1460 -220 1460 50 {lab=SE}
N -600 80 1420 80 {lab=VBN}
N 1460 80 1520 80 {lab=VSS}
N 1460 110 1460 140 {lab=TE}
N 1460 200 1460 260 {lab=VSS}
N -600 260 1460 260 {lab=VSS}
N 1460 260 3440 260 {lab=VSS}
N 3220 -610 3280 -610 {lab=VSS}
N 3660 -610 3600 -610 {lab=VSS}
N 3700 -610 3740 -610 {lab=AN}
N 3220 -580 3220 -520 {lab=IE}
N 3660 -580 3660 -520 {lab=IE}
N 3220 -520 3440 -520 {lab=IE}
N 3440 -520 3660 -520 {lab=IE}
N 3440 -520 3440 -490 {lab=IE}
N 3440 -460 3500 -460 {lab=VSS}
N 3400 -460 3360 -460 {lab=VBN}
N 3440 -430 3440 -400 {lab=ITE}
N 3440 -340 3440 260 {lab=VSS}
N 3220 -640 3220 -670 {lab=IA}
N 3220 -730 3220 -790 {lab=OUTP}
N 3220 -790 3440 -790 {lab=OUTP}
N 3440 -790 3900 -790 {lab=OUTP}
N 3660 -640 3660 -670 {lab=IB}
N 3660 -730 3660 -760 {lab=OUTN}
N 3660 -760 3800 -760 {lab=OUTN}
N 3800 -760 3900 -760 {lab=OUTN}
C {iopin.sym} -600 -840 0 1 {name=p1 lab=VCC}
C {iopin.sym} -600 260 0 1 {name=p2 lab=VSS}
C {iopin.sym} -600 -560 0 1 {name=p3 lab=SENP}
C {iopin.sym} -600 -180 0 1 {name=p4 lab=SENN}
C {iopin.sym} 3900 -790 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 3900 -760 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -600 80 0 1 {name=p7 lab=VBN}
C {sg13g2_pr/rppd.sym} -400 -500 0 0 {name=RSP0 model=rppd spiceprefix=X body=VSS w=0.5e-6 l=10e-6 b=0 m=1}
C {sg13g2_pr/rppd.sym} -400 -410 0 0 {name=RSP model=rppd spiceprefix=X body=VSS w=0.5e-6 l=374.3e-6 b=0 m=1}
C {sg13g2_pr/rppd.sym} -400 -120 0 0 {name=RSN0 model=rppd spiceprefix=X body=VSS w=0.5e-6 l=10e-6 b=0 m=1}
C {sg13g2_pr/rppd.sym} -400 -30 0 0 {name=RSN model=rppd spiceprefix=X body=VSS w=0.5e-6 l=374.3e-6 b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -200 -230 0 0 {name=CS model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -20 -360 0 0 {name=QSA1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 160 -360 0 0 {name=QSA2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 340 -360 0 0 {name=QSA3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 520 -360 0 0 {name=QSA4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 700 -360 0 0 {name=QSA5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 880 -360 0 0 {name=QSA6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1060 -360 0 0 {name=QSA7 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1240 -360 0 0 {name=QSA8 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1680 -360 0 1 {name=QSB8 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1860 -360 0 1 {name=QSB7 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2040 -360 0 1 {name=QSB6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2220 -360 0 1 {name=QSB5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2400 -360 0 1 {name=QSB4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2580 -360 0 1 {name=QSB3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2760 -360 0 1 {name=QSB2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2940 -360 0 1 {name=QSB1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1440 80 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1460 170 0 0 {name=RTE model=rppd spiceprefix=X body=VSS w=0.5e-6 l=21.08e-6 b=0 m=1}
C {sg13g2_pr/rppd.sym} 1260 -760 0 0 {name=RLA model=rppd spiceprefix=X body=VSS w=1e-6 l=155.5e-6 b=0 m=1}
C {sg13g2_pr/rppd.sym} 1660 -760 0 1 {name=RLB model=rppd spiceprefix=X body=VSS w=1e-6 l=155.5e-6 b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1240 -560 0 0 {name=QDA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1680 -560 0 1 {name=QDB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/cap_cmim.sym} 1460 -670 2 0 {name=CA model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 3200 -610 0 0 {name=QIA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3680 -610 0 1 {name=QIB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 3220 -700 2 1 {name=RIA model=rppd spiceprefix=X body=VSS w=1.2e-6 l=2.03e-6 b=0 m=1}
C {sg13g2_pr/rppd.sym} 3660 -700 2 0 {name=RIB model=rppd spiceprefix=X body=VSS w=1.2e-6 l=2.03e-6 b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 3420 -460 0 0 {name=QIT model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} 3440 -370 0 0 {name=RIT model=rppd spiceprefix=X body=VSS w=2e-6 l=1.27e-6 b=0 m=1}
C {capa.sym} 3440 -760 0 0 {name=Cwoutp value=3f m=1 lvs_ignore=open}
C {capa.sym} 3800 -730 0 0 {name=Cwoutn value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} -400 -455 0 0 {name=l1 sig_type=std_logic lab=SPT}
C {lab_pin.sym} -400 -75 0 0 {name=l2 sig_type=std_logic lab=SNT}
C {lab_wire.sym} -330 -290 0 0 {name=l3 sig_type=std_logic lab=SP}
C {lab_wire.sym} -300 20 0 0 {name=l4 sig_type=std_logic lab=SN}
C {lab_pin.sym} 60 -360 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -360 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -360 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -360 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -360 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -360 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -360 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -360 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -360 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -360 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 -360 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 -360 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 -360 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 -360 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 -360 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2860 -360 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3000 -290 0 1 {name=l21 sig_type=std_logic lab=SN}
C {lab_wire.sym} 630 -460 0 0 {name=l22 sig_type=std_logic lab=KN}
C {lab_wire.sym} 2290 -460 0 0 {name=l23 sig_type=std_logic lab=KP}
C {lab_wire.sym} 1360 -220 0 0 {name=l24 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1520 80 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 125 0 1 {name=l26 sig_type=std_logic lab=TE}
C {lab_wire.sym} 1370 -720 0 0 {name=l27 sig_type=std_logic lab=AN}
C {lab_wire.sym} 1570 -640 0 0 {name=l28 sig_type=std_logic lab=AP}
C {lab_wire.sym} 2400 -610 0 0 {name=l29 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1320 -560 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -560 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 -610 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3600 -610 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3740 -610 0 1 {name=l34 sig_type=std_logic lab=AN}
C {lab_wire.sym} 3330 -520 0 0 {name=l35 sig_type=std_logic lab=IE}
C {lab_pin.sym} 3500 -460 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3360 -460 0 0 {name=l37 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3440 -415 0 1 {name=l38 sig_type=std_logic lab=ITE}
C {lab_pin.sym} 3220 -655 0 1 {name=l39 sig_type=std_logic lab=IA}
C {lab_pin.sym} 3660 -655 0 0 {name=l40 sig_type=std_logic lab=IB}
C {lab_pin.sym} 3440 -730 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3800 -700 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3560 -790 0 0 {name=l43 sig_type=std_logic lab=OUTP}
C {lab_wire.sym} 3720 -760 0 0 {name=l44 sig_type=std_logic lab=OUTN}
