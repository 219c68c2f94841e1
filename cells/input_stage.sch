v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input stage, 50 ohm terminations to VTERM and the first gain pair} -1400 -520 0 0 0.4 0.4 {}
T {RTP, RTN 50 ohm, 4 um
wide for the pad current} -1230 -80 0 0 0.2 0.2 {}
T {50 ohm feed, 4 mA drops
0.2 V. A larger feed fails
the single-ended return loss} -860 -80 0 0 0.2 0.2 {}
T {2.4 pF holds VTERM
under 50 ohm above
10 MHz} -800 205 0 0 0.2 0.2 {}
T {QDA, QDB diodes take one Vbe
whatever the sink current, so the
sink's Vce does not follow its
current. RDA, RDB drop another
0.2 V, which holds the sink at
about 0.8 to 1.3 V Vce} -230 90 0 0 0.2 0.2 {}
T {4 mA VTERM sink
as two 2 mA halves} -230 350 0 0 0.2 0.2 {}
T {400/4 ohm per half} -230 410 0 0 0.2 0.2 {}
T {two stripes per side, 1.5 mA per side at the crossing.
Two Nx=1 draw their mismatch separately, so the offset
falls by the square root of 2 against one Nx=2} 20 50 0 0 0.2 0.2 {}
T {100 ohm loads, 3 mA
gives 0.3 V per side} 260 -300 0 0 0.2 0.2 {}
T {3 mA as six VBN units} 460 320 0 0 0.2 0.2 {}
T {400/6 ohm} 330 410 0 0 0.2 0.2 {}
T {RCTAIL, 67 ohm, drops 0.2 V.
Without it the tail reached
1.57 V Vce at fast_hot} 460 225 0 0 0.2 0.2 {}
T {With VTERM 0.2 V under VCC, 600 mVppd
at the pins puts the pair's base-collector
junction forward by up to 0.34 V and its
Vce down to 0.53 V} 20 120 0 0 0.2 0.2 {}
T {wiring estimate} -1330 35 0 0 0.2 0.2 {}
T {wiring estimate} -530 -25 0 0 0.2 0.2 {}
T {wiring estimate} -110 -125 0 0 0.2 0.2 {}
T {wiring estimate} 930 -125 0 0 0.2 0.2 {}
N -1400 -400 120 -400 {lab=VCC}
N 120 -400 720 -400 {lab=VCC}
N 120 -400 120 -310 {lab=VCC}
N 720 -400 720 -310 {lab=VCC}
N -1400 -100 -1040 -100 {lab=INP}
N -1040 -100 -500 -100 {lab=INP}
N -500 -100 -60 -100 {lab=INP}
N -60 -100 -20 -100 {lab=INP}
N -1040 -100 -1040 -10 {lab=INP}
N -60 -100 -60 -30 {lab=INP}
N -60 -30 160 -30 {lab=INP}
N 160 -30 160 -100 {lab=INP}
N 160 -100 180 -100 {lab=INP}
N -1400 -40 -1300 -40 {lab=INN}
N -1300 -40 -1200 -40 {lab=INN}
N -1200 -40 -1200 -10 {lab=INN}
N 660 -100 680 -100 {lab=INN}
N 680 -100 680 -30 {lab=INN}
N 680 -30 900 -30 {lab=INN}
N 900 -30 900 -100 {lab=INN}
N 860 -100 900 -100 {lab=INN}
N 900 -100 940 -100 {lab=INN}
N -1200 50 -1200 80 {lab=VTERM}
N -1040 50 -1040 80 {lab=VTERM}
N -880 50 -880 80 {lab=VTERM}
N -760 80 -760 110 {lab=VTERM}
N -620 80 -620 120 {lab=VTERM}
N -300 80 -300 120 {lab=VTERM}
N -1200 80 -1040 80 {lab=VTERM}
N -1040 80 -880 80 {lab=VTERM}
N -880 80 -760 80 {lab=VTERM}
N -760 80 -620 80 {lab=VTERM}
N -620 80 -300 80 {lab=VTERM}
N -760 170 -760 190 {lab=VSS}
N -660 150 -660 100 {lab=VTERM}
N -660 100 -620 100 {lab=VTERM}
N -260 150 -260 100 {lab=VTERM}
N -260 100 -300 100 {lab=VTERM}
N -620 150 -580 150 {lab=VSS}
N -300 150 -340 150 {lab=VSS}
N -620 180 -620 200 {lab=EDA}
N -620 260 -620 300 {lab=CTA}
N -300 180 -300 200 {lab=EDB}
N -300 260 -300 300 {lab=CTB}
N -620 360 -620 390 {lab=ETA}
N -300 360 -300 390 {lab=ETB}
N -620 330 -540 330 {lab=VSS}
N -300 330 -380 330 {lab=VSS}
N -1400 330 -660 330 {lab=VBN}
N -260 330 380 330 {lab=VBN}
N 20 -130 20 -200 {lab=OUTN}
N 220 -130 220 -200 {lab=OUTN}
N -80 -200 20 -200 {lab=OUTN}
N 20 -200 120 -200 {lab=OUTN}
N 120 -200 220 -200 {lab=OUTN}
N 120 -250 120 -200 {lab=OUTN}
N 620 -130 620 -200 {lab=OUTP}
N 820 -130 820 -200 {lab=OUTP}
N 620 -200 720 -200 {lab=OUTP}
N 720 -200 820 -200 {lab=OUTP}
N 820 -200 960 -200 {lab=OUTP}
N 960 -200 1080 -200 {lab=OUTP}
N 720 -250 720 -200 {lab=OUTP}
N 20 -100 100 -100 {lab=VSS}
N 220 -100 300 -100 {lab=VSS}
N 620 -100 540 -100 {lab=VSS}
N 820 -100 740 -100 {lab=VSS}
N 20 -70 20 0 {lab=EIN}
N 220 -70 220 0 {lab=EIN}
N 620 -70 620 0 {lab=EIN}
N 820 -70 820 0 {lab=EIN}
N 20 0 220 0 {lab=EIN}
N 220 0 420 0 {lab=EIN}
N 420 0 620 0 {lab=EIN}
N 620 0 820 0 {lab=EIN}
N 420 0 420 220 {lab=EIN}
N 420 280 420 300 {lab=CTAIL}
N 420 330 500 330 {lab=VSS}
N 420 360 420 390 {lab=ETAIL}
N -620 450 -620 500 {lab=VSS}
N -300 450 -300 500 {lab=VSS}
N 420 450 420 500 {lab=VSS}
N -1400 500 -620 500 {lab=VSS}
N -620 500 -300 500 {lab=VSS}
N -300 500 420 500 {lab=VSS}
C {iopin.sym} -1400 -400 0 1 {name=p1 lab=VCC}
C {iopin.sym} -1400 500 0 1 {name=p2 lab=VSS}
C {iopin.sym} -1400 -100 0 1 {name=p3 lab=INP}
C {iopin.sym} -1400 -40 0 1 {name=p4 lab=INN}
C {iopin.sym} 1080 -200 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 1080 -260 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -1400 330 0 1 {name=p7 lab=VBN}
C {sg13g2_pr/rppd.sym} -1200 20 0 0 {name=RTN model=rppd spiceprefix=X body=VSS w=4e-6 l=0.5e-6 b=0 m=1}
C {sg13g2_pr/rppd.sym} -1040 20 0 0 {name=RTP model=rppd spiceprefix=X body=VSS w=4e-6 l=0.5e-6 b=0 m=1}
C {sg13g2_pr/rppd.sym} -880 20 0 0 {name=RTERM model=rppd spiceprefix=X body=VSS w=10e-6 l=1.65e-6 b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -760 140 0 0 {name=CT1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -640 150 0 0 {name=QDA model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/rppd.sym} -620 230 0 0 {name=RDA model=rppd spiceprefix=X body=VSS w=5e-6 l=1.65e-6 b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -640 330 0 0 {name=QTA model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/rppd.sym} -620 420 0 0 {name=RTA model=rppd spiceprefix=X body=VSS w=5e-6 l=1.65e-6 b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -280 150 0 1 {name=QDB model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/rppd.sym} -300 230 0 1 {name=RDB model=rppd spiceprefix=X body=VSS w=5e-6 l=1.65e-6 b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -280 330 0 1 {name=QTB model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/rppd.sym} -300 420 0 1 {name=RTB model=rppd spiceprefix=X body=VSS w=5e-6 l=1.65e-6 b=0 m=1}
C {capa.sym} -1300 -10 0 0 {name=Cwinn value=8f m=1 lvs_ignore=open}
C {capa.sym} -500 -70 0 0 {name=Cwinp value=8f m=1 lvs_ignore=open}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=QPA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=QPB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 640 -100 0 1 {name=QNB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 840 -100 0 1 {name=QNA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 120 -280 0 0 {name=RLN model=rppd spiceprefix=X body=VSS w=4e-6 l=1.27e-6 b=0 m=1}
C {sg13g2_pr/rppd.sym} 720 -280 0 0 {name=RLP model=rppd spiceprefix=X body=VSS w=4e-6 l=1.27e-6 b=0 m=1}
C {capa.sym} -80 -170 0 0 {name=Cwoutn value=10f m=1 lvs_ignore=open}
C {capa.sym} 960 -170 0 0 {name=Cwoutp value=10f m=1 lvs_ignore=open}
C {sg13g2_pr/rppd.sym} 420 250 0 0 {name=RCTAIL model=rppd spiceprefix=X body=VSS w=4e-6 l=0.76e-6 b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 400 330 0 0 {name=QTAIL model=npn13G2 spiceprefix=X Nx=6}
C {sg13g2_pr/rppd.sym} 420 420 0 0 {name=RTAIL model=rppd spiceprefix=X body=VSS w=4e-6 l=0.76e-6 b=0 m=1}
C {lab_pin.sym} -880 -10 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -760 190 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1300 20 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -500 -40 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -140 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -140 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -540 330 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 330 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 150 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -340 150 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -100 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -100 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -100 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -100 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 330 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -100 0 1 {name=l14 sig_type=std_logic lab=INN}
C {lab_wire.sym} 0 330 0 0 {name=l15 sig_type=std_logic lab=VBN}
C {lab_wire.sym} -980 80 0 0 {name=l16 sig_type=std_logic lab=VTERM}
C {lab_pin.sym} -620 190 0 1 {name=l27 sig_type=std_logic lab=EDA}
C {lab_pin.sym} -300 190 0 0 {name=l28 sig_type=std_logic lab=EDB}
C {lab_pin.sym} -620 280 0 1 {name=l17 sig_type=std_logic lab=CTA}
C {lab_pin.sym} -300 280 0 0 {name=l18 sig_type=std_logic lab=CTB}
C {lab_pin.sym} -620 380 0 1 {name=l19 sig_type=std_logic lab=ETA}
C {lab_pin.sym} -300 380 0 0 {name=l20 sig_type=std_logic lab=ETB}
C {lab_wire.sym} 320 0 0 0 {name=l21 sig_type=std_logic lab=EIN}
C {lab_pin.sym} 420 290 0 1 {name=l29 sig_type=std_logic lab=CTAIL}
C {lab_pin.sym} 420 380 0 1 {name=l22 sig_type=std_logic lab=ETAIL}
C {lab_wire.sym} 170 -200 0 0 {name=l23 sig_type=std_logic lab=OUTN}
C {lab_wire.sym} 670 -200 0 0 {name=l24 sig_type=std_logic lab=OUTP}
