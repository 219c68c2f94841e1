v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LEIRA-DRIVE output stage: emitter followers, 50 ohm back-terminated npn pair, cascoded lv NMOS tail} -1800 -640 0 0 0.5 0.5 {}
T {followers and their sinks} -1560 -20 0 0 0.3 0.3 {}
T {switching pair, four units a side} -420 -140 0 0 0.3 0.3 {}
T {cascode gate reference} -300 440 0 0 0.3 0.3 {}
T {swing mirror, cascode, floor and bleed} 330 560 0 0 0.3 0.3 {}
T {followers and their sinks} 2060 -20 0 0 0.3 0.3 {}

N -1800 -440 -500 -440 {lab=VCC}
N -500 -440 1600 -440 {lab=VCC}
N -1800 -360 230 -360 {lab=VBT}
N 230 -360 870 -360 {lab=VBT}
N -1800 520 -1520 520 {lab=VSS}
N -1520 520 -1140 520 {lab=VSS}
N -1140 520 -800 520 {lab=VSS}
N -800 520 -100 520 {lab=VSS}
N -100 520 150 520 {lab=VSS}
N 150 520 410 520 {lab=VSS}
N 410 520 550 520 {lab=VSS}
N 550 520 1000 520 {lab=VSS}
N 1000 520 1300 520 {lab=VSS}
N 1300 520 1900 520 {lab=VSS}
N 1900 520 2240 520 {lab=VSS}
N 2240 520 2620 520 {lab=VSS}
C {iopin.sym} -1800 -440 0 1 {name=p1 lab=VCC}
C {iopin.sym} -1800 520 0 1 {name=p2 lab=VSS}
C {iopin.sym} -1800 -200 0 1 {name=p3 lab=INP}
C {iopin.sym} -1800 -140 0 1 {name=p4 lab=INN}
C {iopin.sym} 2900 -280 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 2900 -320 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -1800 -360 0 1 {name=p7 lab=VBT}
C {iopin.sym} -1800 300 0 1 {name=p8 lab=ISWING}
C {iopin.sym} -1800 360 0 1 {name=p9 lab=NB}
C {iopin.sym} -1800 440 0 1 {name=p10 lab=VBN}

C {sg13g2_pr/rppd.sym} -640 -200 3 0 {name=RBP model=rppd spiceprefix=X body=VSS w=8e-6 l=0.5e-6 b=0 m=1}
T {25 ohm damps the negative
input resistance of the
loaded follower} -760 -170 0 0 0.2 0.2 {}
N -1800 -200 -670 -200 {lab=INP}
N -610 -200 -540 -200 {lab=BP}
C {sg13g2_pr/npn13G2.sym} -520 -200 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -500 -200 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {10 units,
about 0.9 mA each} -440 -220 0 0 0.2 0.2 {}
N -500 -230 -500 -440 {lab=VCC}
N -500 -170 -500 -80 {lab=FP}
N -500 -80 -500 40 {lab=FP}
N -500 40 -800 40 {lab=FP}
N -800 40 -1140 40 {lab=FP}
N -1140 40 -1520 40 {lab=FP}

C {sg13g2_pr/rppd.sym} -800 130 0 0 {name=RBFP model=rppd spiceprefix=X body=VSS w=1e-6 l=7.0e-6 b=0 m=1}
T {1.9 kohm, about 1 mA
keeps FP down with
the sinks off} -660 110 0 0 0.2 0.2 {}
N -800 40 -800 100 {lab=FP}
N -800 160 -800 520 {lab=VSS}

C {sg13g2_pr/rppd.sym} -1140 130 0 0 {name=RCP2 model=rppd spiceprefix=X body=VSS w=10e-6 l=0.5e-6 b=0 m=1}
T {20 ohm, as RCP1} -1000 120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1160 220 0 0 {name=QSP2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} -1140 220 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {4 mA, as QSP1} -1000 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1140 310 0 0 {name=RSP2 model=rppd spiceprefix=X body=VSS w=4.5e-6 l=0.595e-6 b=0 m=1}
T {50 ohm, as RSP1} -1000 300 0 0 0.2 0.2 {}
N -1140 40 -1140 100 {lab=FP}
N -1140 160 -1140 190 {lab=CP2}
N -1140 250 -1140 280 {lab=EP2}
N -1140 340 -1140 520 {lab=VSS}

C {sg13g2_pr/rppd.sym} -1520 130 0 0 {name=RCP1 model=rppd spiceprefix=X body=VSS w=10e-6 l=0.5e-6 b=0 m=1}
T {20 ohm stopper, takes
80 mV off the sink Vce
at fast_hot} -1380 100 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1540 220 0 0 {name=QSP1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} -1520 220 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {4 mA on eight VBN units;
8 mA, not 10, per follower
keeps the slow_cold Vce
under 1.6 V} -1380 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1520 310 0 0 {name=RSP1 model=rppd spiceprefix=X body=VSS w=4.5e-6 l=0.595e-6 b=0 m=1}
T {50 ohm, one eighth of
the 400 ohm reference.
4.5 um wide, rated 5.4 mA
at 1.2 mA/um. At 4 um it could
pass 1.2 mA/um at slow_hot
with IREF +10% and mismatch.
l = 0.595 um gives 49.84 and
49.23 ohm at 27 and 105 C
(res typ), against 49.91 and
49.12 ohm at 4 um by 0.5 um} -1380 300 0 0 0.2 0.2 {}
N -1520 40 -1520 100 {lab=FP}
N -1520 160 -1520 190 {lab=CP1}
N -1520 250 -1520 280 {lab=EP1}
N -1520 340 -1520 520 {lab=VSS}

N -1800 440 -1580 440 {lab=VBN}
N -1580 440 -1200 440 {lab=VBN}
N -1580 440 -1580 220 {lab=VBN}
N -1580 220 -1560 220 {lab=VBN}
N -1200 440 -1200 220 {lab=VBN}
N -1200 220 -1180 220 {lab=VBN}

N -500 -80 -20 -80 {lab=FP}
N -20 -80 120 -80 {lab=FP}
N 120 -80 260 -80 {lab=FP}
N 260 -80 400 -80 {lab=FP}
N -20 0 -20 -80 {lab=FP}
N 120 0 120 -80 {lab=FP}
N 260 0 260 -80 {lab=FP}
N 400 0 400 -80 {lab=FP}

C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QPA1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {4 of 16 emitters, 0.85 mA
each at the crossing; 16
rather than 13 lowers Vbe
for the slow_cold Vce} -320 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 140 0 0 0 {name=QPA2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 160 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {as QPA1} 165 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 0 0 0 {name=QPA3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 300 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {as QPA1} 305 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=QPA4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 440 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {as QPA1} 445 40 0 0 0.2 0.2 {}
N 20 -30 20 -140 {lab=OUTN}
N 160 -30 160 -140 {lab=OUTN}
N 300 -30 300 -140 {lab=OUTN}
N 440 -30 440 -140 {lab=OUTN}
N 20 -140 160 -140 {lab=OUTN}
N 160 -140 230 -140 {lab=OUTN}
N 230 -140 300 -140 {lab=OUTN}
N 300 -140 440 -140 {lab=OUTN}
N 440 -140 440 -320 {lab=OUTN}
N 440 -320 2900 -320 {lab=OUTN}

C {sg13g2_pr/npn13G2.sym} 680 0 0 1 {name=QPB4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 660 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {mirror of QPA1} 655 40 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 820 0 0 1 {name=QPB3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 800 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {mirror of QPA1} 795 40 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 0 0 1 {name=QPB2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 940 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {mirror of QPA1} 935 40 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 1 {name=QPB1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1080 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {mirror of QPA1} 1075 40 0 1 0.2 0.2 {}
N 660 -30 660 -140 {lab=OUTP}
N 800 -30 800 -140 {lab=OUTP}
N 940 -30 940 -140 {lab=OUTP}
N 1080 -30 1080 -140 {lab=OUTP}
N 660 -140 800 -140 {lab=OUTP}
N 800 -140 870 -140 {lab=OUTP}
N 870 -140 940 -140 {lab=OUTP}
N 940 -140 1080 -140 {lab=OUTP}
N 1080 -140 1080 -280 {lab=OUTP}
N 1080 -280 2900 -280 {lab=OUTP}

C {sg13g2_pr/rppd.sym} 230 -250 2 1 {name=RTN model=rppd spiceprefix=X body=VSS w=10e-6 l=1.655e-6 b=0 m=1}
T {50 ohm, as RTP} 210 -260 0 1 0.2 0.2 {}
N 230 -220 230 -140 {lab=OUTN}

C {sg13g2_pr/cap_cmim.sym} 40 -400 2 0 {name=CB1 model=cap_cmim spiceprefix=X w=57.7e-6 l=57.7e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 120 -400 2 0 {name=CB2 model=cap_cmim spiceprefix=X w=57.7e-6 l=57.7e-6 m=1}
T {2 x 5 pF (9 pF at the low cmim
corner), top plates on VBT: the VBT
sink alone left the common mode
unterminated, 0 dB output return loss} -420 -520 0 0 0.2 0.2 {}
N 40 -430 40 -440 {lab=VCC}
N 40 -370 40 -360 {lab=VBT}
N 120 -430 120 -440 {lab=VCC}
N 120 -370 120 -360 {lab=VBT}

C {sg13g2_pr/rppd.sym} 180 -310 0 0 {name=RD model=rppd spiceprefix=X body=VSS w=1e-6 l=19.19e-6 b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 180 -240 0 0 {name=CD model=cap_cmim spiceprefix=X w=23e-6 l=53e-6 m=1}
T {5 kohm and 1.8 pF damper: self-heating
makes the pair's collectors a negative
conductance in common mode (-7.4 uS a
side at tt) up to a few MHz, and 10 pF
alone grounds VBT only above 13 MHz} -420 -330 0 0 0.2 0.2 {}
N 180 -360 180 -340 {lab=VBT}
N 180 -280 180 -270 {lab=VD}
N 180 -210 180 -200 {lab=VSS}
C {lab_pin.sym} 180 -200 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 180 -275 0 0 {name=l39 sig_type=std_logic lab=VD}
N 230 -280 230 -360 {lab=VBT}
C {sg13g2_pr/rppd.sym} 870 -250 2 1 {name=RTP model=rppd spiceprefix=X body=VSS w=10e-6 l=1.655e-6 b=0 m=1}
T {50 ohm, 10 um wide, rated
12 mA at 1.2 mA/um (105 C)} 850 -270 0 1 0.2 0.2 {}
N 870 -220 870 -140 {lab=OUTP}
N 870 -280 870 -360 {lab=VBT}

N 20 30 20 100 {lab=TAIL}
N 160 30 160 100 {lab=TAIL}
N 300 30 300 100 {lab=TAIL}
N 440 30 440 100 {lab=TAIL}
N 660 30 660 100 {lab=TAIL}
N 800 30 800 100 {lab=TAIL}
N 940 30 940 100 {lab=TAIL}
N 1080 30 1080 100 {lab=TAIL}
N 20 100 160 100 {lab=TAIL}
N 160 100 300 100 {lab=TAIL}
N 300 100 440 100 {lab=TAIL}
N 440 100 550 100 {lab=TAIL}
N 550 100 660 100 {lab=TAIL}
N 660 100 800 100 {lab=TAIL}
N 800 100 940 100 {lab=TAIL}
N 940 100 1000 100 {lab=TAIL}
N 1000 100 1080 100 {lab=TAIL}
N 1080 100 1300 100 {lab=TAIL}

N 1600 -440 1600 -230 {lab=VCC}
C {sg13g2_pr/npn13G2.sym} 1620 -200 0 1 {name=QFN model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1600 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {10 units, as QFP} 1530 -150 0 1 0.2 0.2 {}
N 1640 -200 1710 -200 {lab=BN}
C {sg13g2_pr/rppd.sym} 1740 -200 1 0 {name=RBN model=rppd spiceprefix=X body=VSS w=8e-6 l=0.5e-6 b=0 m=1}
T {25 ohm, as RBP} 1690 -250 0 0 0.2 0.2 {}
N 1770 -200 1820 -200 {lab=INN}
C {lab_pin.sym} 1820 -200 0 1 {name=l13 sig_type=std_logic lab=INN}
N 1600 -170 1600 -80 {lab=FN}
N 1600 -80 1600 40 {lab=FN}
N 1600 40 1900 40 {lab=FN}
N 1900 40 2240 40 {lab=FN}
N 2240 40 2620 40 {lab=FN}
N 1600 -80 1120 -80 {lab=FN}
N 1120 -80 980 -80 {lab=FN}
N 980 -80 840 -80 {lab=FN}
N 840 -80 700 -80 {lab=FN}
N 1120 0 1120 -80 {lab=FN}
N 980 0 980 -80 {lab=FN}
N 840 0 840 -80 {lab=FN}
N 700 0 700 -80 {lab=FN}

C {sg13g2_pr/rppd.sym} 1900 130 0 1 {name=RBFN model=rppd spiceprefix=X body=VSS w=1e-6 l=7.0e-6 b=0 m=1}
T {1.9 kohm, as RBFP} 1760 120 0 1 0.2 0.2 {}
N 1900 40 1900 100 {lab=FN}
N 1900 160 1900 520 {lab=VSS}

C {sg13g2_pr/rppd.sym} 2240 130 0 1 {name=RCN2 model=rppd spiceprefix=X body=VSS w=10e-6 l=0.5e-6 b=0 m=1}
T {20 ohm, as RCP1} 2100 120 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2260 220 0 1 {name=QSN2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2240 220 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {4 mA, as QSP1} 2100 210 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 310 0 1 {name=RSN2 model=rppd spiceprefix=X body=VSS w=4.5e-6 l=0.595e-6 b=0 m=1}
T {50 ohm, as RSP1} 2100 300 0 1 0.2 0.2 {}
N 2240 40 2240 100 {lab=FN}
N 2240 160 2240 190 {lab=CN2}
N 2240 250 2240 280 {lab=EN2}
N 2240 340 2240 520 {lab=VSS}

C {sg13g2_pr/rppd.sym} 2620 130 0 1 {name=RCN1 model=rppd spiceprefix=X body=VSS w=10e-6 l=0.5e-6 b=0 m=1}
T {20 ohm, as RCP1} 2480 120 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2640 220 0 1 {name=QSN1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2620 220 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {4 mA, as QSP1} 2480 210 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2620 310 0 1 {name=RSN1 model=rppd spiceprefix=X body=VSS w=4.5e-6 l=0.595e-6 b=0 m=1}
T {50 ohm, as RSP1} 2480 300 0 1 0.2 0.2 {}
N 2620 40 2620 100 {lab=FN}
N 2620 160 2620 190 {lab=CN1}
N 2620 250 2620 280 {lab=EN1}
N 2620 340 2620 520 {lab=VSS}

N 2280 220 2300 220 {lab=VBN}
N 2300 220 2300 440 {lab=VBN}
N 2660 220 2680 220 {lab=VBN}
N 2680 220 2680 440 {lab=VBN}
N 2300 440 2680 440 {lab=VBN}
N 2680 440 2720 440 {lab=VBN}
C {lab_pin.sym} 2720 440 0 1 {name=l16 sig_type=std_logic lab=VBN}

C {sg13g2_pr/rppd.sym} -100 170 0 0 {name=RGT model=rppd spiceprefix=X body=VSS w=1e-6 l=19.19e-6 b=0 m=1}
T {5 kohm from VCC,
about 0.3 mA} -130 150 0 1 0.2 0.2 {}
N -100 120 -100 140 {lab=VCC}
C {lab_pin.sym} -100 120 0 0 {name=l17 sig_type=std_logic lab=VCC}
N -100 200 -100 220 {lab=VGC}
N -100 220 -100 240 {lab=VGC}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 270 0 0 {name=MSD model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.13e-6 ng=10 m=1}
T {one cascode unit at the
cascode's current density;
its source sits where TS
must be, near 0.3 V} -180 250 0 1 0.2 0.2 {}
N -140 270 -160 270 {lab=VGC}
N -160 270 -160 220 {lab=VGC}
N -160 220 -100 220 {lab=VGC}
N -100 270 -20 270 {lab=VSS}
N -20 270 -20 310 {lab=VSS}
C {lab_pin.sym} -20 310 0 1 {name=l18 sig_type=std_logic lab=VSS}
N -100 300 -100 340 {lab=GS}
C {sg13g2_pr/rppd.sym} -100 370 0 0 {name=RGS model=rppd spiceprefix=X body=VSS w=1e-6 l=4.4e-6 b=0 m=1}
T {1.2 kohm,
0.3 V at 0.3 mA} -130 360 0 1 0.2 0.2 {}
N -100 400 -100 520 {lab=VSS}

N -100 220 150 220 {lab=VGC}
N 150 220 510 220 {lab=VGC}
C {sg13g2_pr/cap_cmim.sym} 150 280 0 0 {name=CG model=cap_cmim spiceprefix=X w=57.7e-6 l=57.7e-6 m=1}
T {5 pF holds VGC against
the tail drain's steps
through the cascode's Cdg} 165 320 0 0 0.2 0.2 {}
N 150 220 150 250 {lab=VGC}
N 150 310 150 520 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 530 220 0 0 {name=MSC model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.13e-6 ng=10 m=50}
T {tail cascode, minimum L,
27 uA/um; keeps the tail
current off the 60 mV drain
step at a control extreme} 700 170 0 0 0.2 0.2 {}
N 550 100 550 190 {lab=TAIL}
N 550 220 630 220 {lab=VSS}
N 630 220 630 260 {lab=VSS}
C {lab_pin.sym} 630 260 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 550 250 550 290 {lab=TS}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 320 0 0 {name=MST model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.5e-6 ng=10 m=55}
T {550 units; at 0.2 to 0.4 V
each gives 9% less than the
diode MSR, so 55, not 50,
keeps 26 mA} 700 300 0 0 0.2 0.2 {}
N 550 320 550 350 {lab=VSS}
N 550 350 550 520 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 430 320 0 1 {name=MSR model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.5e-6 ng=10 m=1}
T {10 NB-size units,
52 uA each at
nominal ISWING} 400 390 0 1 0.2 0.2 {}
N 450 320 480 320 {lab=ISWING}
N 480 320 510 320 {lab=ISWING}
N 410 290 410 260 {lab=ISWING}
N 410 260 480 260 {lab=ISWING}
N 480 260 480 320 {lab=ISWING}
N 480 320 480 400 {lab=ISWING}
C {lab_pin.sym} 480 400 3 0 {name=l20 sig_type=std_logic lab=ISWING}
N 410 320 410 350 {lab=VSS}
N 410 350 410 520 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 980 220 0 0 {name=MSF model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.5e-6 ng=10 m=2}
T {20 NB units, 1 mA floor
on TAIL itself, so it stays
on with ISWING at zero} 1080 270 0 0 0.2 0.2 {}
N 1000 100 1000 190 {lab=TAIL}
N 960 220 940 220 {lab=NB}
N 940 220 940 400 {lab=NB}
C {lab_pin.sym} 940 400 3 0 {name=l21 sig_type=std_logic lab=NB}
N 1000 220 1000 250 {lab=VSS}
N 1000 250 1000 520 {lab=VSS}

C {sg13g2_pr/rppd.sym} 1300 170 0 0 {name=RBT model=rppd spiceprefix=X body=VSS w=1e-6 l=4.4e-6 b=0 m=1}
T {1.2 kohm, about 1 mA
holds TAIL under 1.32 V
with the bias off} 1440 150 0 0 0.2 0.2 {}
N 1300 100 1300 140 {lab=TAIL}
N 1300 200 1300 520 {lab=VSS}

C {lab_wire.sym} -540 -200 0 0 {name=l22 sig_type=std_logic lab=BP}
C {lab_wire.sym} 1640 -200 0 1 {name=l23 sig_type=std_logic lab=BN}
C {lab_wire.sym} -500 -80 0 0 {name=l24 sig_type=std_logic lab=FP}
C {lab_wire.sym} 1600 -80 0 1 {name=l25 sig_type=std_logic lab=FN}
C {lab_wire.sym} -1520 190 0 0 {name=l26 sig_type=std_logic lab=CP1}
C {lab_wire.sym} -1140 190 0 0 {name=l27 sig_type=std_logic lab=CP2}
C {lab_wire.sym} -1520 280 0 0 {name=l28 sig_type=std_logic lab=EP1}
C {lab_wire.sym} -1140 280 0 0 {name=l29 sig_type=std_logic lab=EP2}
C {lab_wire.sym} 2620 190 0 1 {name=l30 sig_type=std_logic lab=CN1}
C {lab_wire.sym} 2240 190 0 1 {name=l31 sig_type=std_logic lab=CN2}
C {lab_wire.sym} 2620 280 0 1 {name=l32 sig_type=std_logic lab=EN1}
C {lab_wire.sym} 2240 280 0 1 {name=l33 sig_type=std_logic lab=EN2}
C {lab_wire.sym} 550 100 0 0 {name=l34 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 550 290 0 0 {name=l35 sig_type=std_logic lab=TS}
C {lab_wire.sym} 150 220 0 0 {name=l36 sig_type=std_logic lab=VGC}
C {lab_wire.sym} -100 340 0 0 {name=l37 sig_type=std_logic lab=GS}
