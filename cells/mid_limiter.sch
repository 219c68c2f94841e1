v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Middle limiter, emitter followers into a cascoded pair of split stripes} -1500 -820 0 0 0.4 0.4 {}
T {QFPA, QFPB and QFNA, QFNB sit outside the
offset servo's loop, so each follower is two
instances to halve its share of the kit's
per-instance mismatch. About 0.8 mA per
stripe, fT near 280 GHz} -1490 -640 0 0 0.2 0.2 {}
T {RSFP 100 ohm shifts the sink
collector 0.15 V under FP at
1.5 mA. Without it the sink Vce
reaches about 1.65 V at fast_hot,
where the follower Vbe is smallest} -1130 -170 0 0 0.2 0.2 {}
T {1.5 mA sink, three
VBN units} -960 -30 0 0 0.2 0.2 {}
T {400/3 ohm} -960 40 0 0 0.2 0.2 {}
T {10 kohm bleed holds FP
down while VBN is still low} -660 -60 0 0 0.2 0.2 {}
T {RSFN, QSN, RESN, RBN
same as the FP side} -1130 440 0 0 0.2 0.2 {}
T {50 ohm, 6 mA gives
0.3 V per side} -200 -640 0 0 0.2 0.2 {}
T {cascode, 4 units at
the pair's density} -320 -500 0 0 0.2 0.2 {}
T {four stripes per side, the area of one Nx=4
but four mismatch draws per side, which
halves the pair's offset. 1.5 mA per stripe
fully switched, 0.75 mA at the crossing} -300 -90 0 0 0.2 0.2 {}
T {10 kohm holds the
tail under 1.32 V while
NB and VBN are low} -345 45 0 0 0.2 0.2 {}
T {same as RLN} 1020 -640 0 0 0.2 0.2 {}
T {same as Q3} 1080 -500 0 0 0.2 0.2 {}
T {same as RBTP} 1380 45 0 0 0.2 0.2 {}
T {wiring estimate} -370 -175 0 0 0.2 0.2 {}
T {wiring estimate} -450 410 0 0 0.2 0.2 {}
T {wiring estimate} -490 -330 0 0 0.2 0.2 {}
T {wiring estimate} 1300 -290 0 0 0.2 0.2 {}
T {wiring estimate} 160 -470 0 0 0.2 0.2 {}
T {wiring estimate} 1360 -470 0 0 0.2 0.2 {}
T {RE 20 ohm and CE 600 fF
put a zero near the load
pole. 600 fF rather than 210
sharpens the middle edges, so
each output's own crossing
falls 0.3%, for 0.4 to 0.5 dB
of peaking. Fully switched,
the off tail sits 48 mV low} 400 -220 0 0 0.2 0.2 {}
T {MTP, MTN 54 NB units each,
about 3 mA at a drain voltage
above the master's. 6 mA in
all gives 0.3 V per side, so
at a crossing-control extreme
the output pair's weaker state
still switches fully (0.45 mA
stayed off at 4.8 mA)} 300 180 0 0 0.2 0.2 {}
N -800 80 -800 100 {lab=VSS}
N -620 -100 -620 -80 {lab=VSS}
N 280 -120 280 -30 {lab=TAILP}
N 280 -30 280 80 {lab=TAILP}
N 280 -30 380 -30 {lab=TAILP}
N 380 -30 600 -30 {lab=TAILP}
N 380 30 600 30 {lab=TAILN}
N 600 30 720 30 {lab=TAILN}
N 720 -120 720 30 {lab=TAILN}
N 720 30 720 80 {lab=TAILN}
N 320 110 680 110 {lab=NB}
N 280 110 180 110 {lab=VSS}
N 180 110 180 660 {lab=VSS}
N 720 110 820 110 {lab=VSS}
N 820 110 820 660 {lab=VSS}
N 280 140 280 660 {lab=VSS}
N 720 140 720 660 {lab=VSS}
N 180 660 280 660 {lab=VSS}
N 280 660 720 660 {lab=VSS}
N 720 660 820 660 {lab=VSS}
N 820 660 1360 660 {lab=VSS}
N -1500 -700 -1180 -700 {lab=VCC}
N -1180 -700 -1000 -700 {lab=VCC}
N -1000 -700 20 -700 {lab=VCC}
N 20 -700 980 -700 {lab=VCC}
N -1180 -700 -1180 -490 {lab=VCC}
N -1000 -700 -1000 -490 {lab=VCC}
N -1180 -460 -1120 -460 {lab=VSS}
N -1000 -460 -940 -460 {lab=VSS}
N -1220 -460 -1220 -390 {lab=INP}
N -1040 -460 -1040 -390 {lab=INP}
N -1500 -390 -1220 -390 {lab=INP}
N -1220 -390 -1040 -390 {lab=INP}
N -1180 -430 -1180 -190 {lab=FP}
N -1000 -430 -1000 -190 {lab=FP}
N -1180 -190 -1000 -190 {lab=FP}
N -1000 -190 -800 -190 {lab=FP}
N -800 -190 -620 -190 {lab=FP}
N -620 -190 -420 -190 {lab=FP}
N -420 -190 -300 -190 {lab=FP}
N -800 -190 -800 -160 {lab=FP}
N -800 -100 -800 -70 {lab=SP}
N -800 -10 -800 20 {lab=ESP}
N -800 -40 -740 -40 {lab=VSS}
N -1500 -40 -840 -40 {lab=VBN}
N -620 -190 -620 -160 {lab=FP}
N -1180 80 -1000 80 {lab=VCC}
N -1180 80 -1180 130 {lab=VCC}
N -1000 80 -1000 130 {lab=VCC}
N -1180 160 -1120 160 {lab=VSS}
N -1000 160 -940 160 {lab=VSS}
N -1220 160 -1220 230 {lab=INN}
N -1040 160 -1040 230 {lab=INN}
N -1500 230 -1220 230 {lab=INN}
N -1220 230 -1040 230 {lab=INN}
N -1180 190 -1180 330 {lab=FN}
N -1000 190 -1000 330 {lab=FN}
N -1180 330 -1000 330 {lab=FN}
N -1000 330 -800 330 {lab=FN}
N -800 330 -620 330 {lab=FN}
N -620 330 -420 330 {lab=FN}
N -800 330 -800 360 {lab=FN}
N -800 420 -800 450 {lab=SN}
N -800 510 -800 540 {lab=ESN}
N -800 480 -740 480 {lab=VSS}
N -840 480 -880 480 {lab=VBN}
N -800 600 -800 660 {lab=VSS}
N -620 330 -620 360 {lab=FN}
N -620 420 -620 660 {lab=VSS}
N 20 -700 20 -650 {lab=VCC}
N 20 -590 20 -540 {lab=OUTN}
N 20 -540 20 -490 {lab=OUTN}
N 20 -540 140 -540 {lab=OUTN}
N 20 -460 80 -460 {lab=VSS}
N -20 -460 -60 -460 {lab=VCAS}
N 20 -430 20 -360 {lab=CN}
N -360 -360 -260 -360 {lab=CN}
N -260 -360 -80 -360 {lab=CN}
N -80 -360 20 -360 {lab=CN}
N 20 -360 100 -360 {lab=CN}
N 100 -360 280 -360 {lab=CN}
N -260 -290 -260 -360 {lab=CN}
N -80 -290 -80 -360 {lab=CN}
N 100 -290 100 -360 {lab=CN}
N 280 -290 280 -360 {lab=CN}
N -260 -260 -200 -260 {lab=VSS}
N -80 -260 -20 -260 {lab=VSS}
N 100 -260 160 -260 {lab=VSS}
N 280 -260 340 -260 {lab=VSS}
N -300 -260 -300 -190 {lab=FP}
N -120 -260 -120 -190 {lab=FP}
N 60 -260 60 -190 {lab=FP}
N 240 -260 240 -190 {lab=FP}
N -300 -190 -120 -190 {lab=FP}
N -120 -190 60 -190 {lab=FP}
N 60 -190 240 -190 {lab=FP}
N -260 -230 -260 -120 {lab=TAILP}
N -80 -230 -80 -120 {lab=TAILP}
N 100 -230 100 -120 {lab=TAILP}
N 280 -230 280 -120 {lab=TAILP}
N -360 -120 -260 -120 {lab=TAILP}
N -260 -120 -80 -120 {lab=TAILP}
N -80 -120 100 -120 {lab=TAILP}
N 100 -120 280 -120 {lab=TAILP}
N -360 -120 -360 -30 {lab=TAILP}
N -360 30 -360 660 {lab=VSS}
N 980 -700 980 -650 {lab=VCC}
N 980 -590 980 -540 {lab=OUTP}
N 980 -540 980 -490 {lab=OUTP}
N 980 -540 1400 -540 {lab=OUTP}
N 1400 -540 1700 -540 {lab=OUTP}
N 980 -460 920 -460 {lab=VSS}
N 1020 -460 1060 -460 {lab=VCAS}
N 980 -430 980 -360 {lab=CP}
N 720 -360 900 -360 {lab=CP}
N 900 -360 980 -360 {lab=CP}
N 980 -360 1080 -360 {lab=CP}
N 1080 -360 1260 -360 {lab=CP}
N 1260 -360 1360 -360 {lab=CP}
N 720 -290 720 -360 {lab=CP}
N 900 -290 900 -360 {lab=CP}
N 1080 -290 1080 -360 {lab=CP}
N 1260 -290 1260 -360 {lab=CP}
N 720 -260 660 -260 {lab=VSS}
N 900 -260 840 -260 {lab=VSS}
N 1080 -260 1020 -260 {lab=VSS}
N 1260 -260 1200 -260 {lab=VSS}
N 760 -260 760 -190 {lab=FN}
N 940 -260 940 -190 {lab=FN}
N 1120 -260 1120 -190 {lab=FN}
N 1300 -260 1300 -190 {lab=FN}
N 760 -190 940 -190 {lab=FN}
N 940 -190 1120 -190 {lab=FN}
N 1120 -190 1300 -190 {lab=FN}
N 1300 -190 1340 -190 {lab=FN}
N 720 -230 720 -120 {lab=TAILN}
N 900 -230 900 -120 {lab=TAILN}
N 1080 -230 1080 -120 {lab=TAILN}
N 1260 -230 1260 -120 {lab=TAILN}
N 720 -120 900 -120 {lab=TAILN}
N 900 -120 1080 -120 {lab=TAILN}
N 1080 -120 1260 -120 {lab=TAILN}
N 1260 -120 1360 -120 {lab=TAILN}
N 1360 -120 1360 -30 {lab=TAILN}
N 1360 30 1360 660 {lab=VSS}
N -1500 660 -800 660 {lab=VSS}
N -800 660 -620 660 {lab=VSS}
N -620 660 -360 660 {lab=VSS}
N -360 660 180 660 {lab=VSS}
C {iopin.sym} -1500 -700 0 1 {name=p1 lab=VCC}
C {iopin.sym} -1500 660 0 1 {name=p2 lab=VSS}
C {iopin.sym} -1500 -390 0 1 {name=p3 lab=INP}
C {iopin.sym} -1500 230 0 1 {name=p4 lab=INN}
C {iopin.sym} 1700 -540 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 1700 -600 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -1500 -40 0 1 {name=p7 lab=VBN}
C {iopin.sym} -1500 540 0 1 {name=p8 lab=NB}
C {iopin.sym} -1500 480 0 1 {name=p9 lab=VCAS}
C {iopin.sym} 1700 200 0 0 {name=p10 lab=FP}
C {iopin.sym} 1700 260 0 0 {name=p11 lab=FN}
C {sg13g2_pr/npn13G2.sym} -1200 -460 0 0 {name=QFPA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -1020 -460 0 0 {name=QFPB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -800 -130 0 0 {name=RSFP model=rppd spiceprefix=X body=VSS w=4e-6 l=1.27e-6 b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -820 -40 0 0 {name=QSP model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/rppd.sym} -800 50 0 0 {name=RESP model=rppd spiceprefix=X body=VSS w=6e-6 l=2.8e-6 b=0 m=1}
C {sg13g2_pr/rppd.sym} -620 -130 0 0 {name=RBP model=rppd spiceprefix=X body=VSS w=0.5e-6 l=19.4e-6 b=0 m=1}
C {capa.sym} -420 -160 0 0 {name=Cwfp value=5f m=1 lvs_ignore=open}
C {sg13g2_pr/npn13G2.sym} -1200 160 0 0 {name=QFNA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -1020 160 0 0 {name=QFNB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -800 390 0 0 {name=RSFN model=rppd spiceprefix=X body=VSS w=4e-6 l=1.27e-6 b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -820 480 0 0 {name=QSN model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/rppd.sym} -800 570 0 0 {name=RESN model=rppd spiceprefix=X body=VSS w=6e-6 l=2.8e-6 b=0 m=1}
C {sg13g2_pr/rppd.sym} -620 390 0 0 {name=RBN model=rppd spiceprefix=X body=VSS w=0.5e-6 l=19.4e-6 b=0 m=1}
C {capa.sym} -420 360 0 0 {name=Cwfn value=5f m=1 lvs_ignore=open}
C {sg13g2_pr/rppd.sym} 20 -620 0 0 {name=RLN model=rppd spiceprefix=X body=VSS w=10e-6 l=1.65e-6 b=0 m=1}
C {capa.sym} 140 -510 0 0 {name=Cwoutn value=10f m=1 lvs_ignore=open}
C {sg13g2_pr/npn13G2.sym} 0 -460 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {capa.sym} -360 -330 0 0 {name=Cwcn value=4f m=1 lvs_ignore=open}
C {sg13g2_pr/npn13G2.sym} -280 -260 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -100 -260 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 80 -260 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 260 -260 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -360 0 0 0 {name=RBTP model=rppd spiceprefix=X body=VSS w=0.5e-6 l=19.2e-6 b=0 m=1}
C {sg13g2_pr/rppd.sym} 980 -620 0 1 {name=RLP model=rppd spiceprefix=X body=VSS w=10e-6 l=1.65e-6 b=0 m=1}
C {capa.sym} 1400 -510 0 0 {name=Cwoutp value=10f m=1 lvs_ignore=open}
C {sg13g2_pr/npn13G2.sym} 1000 -460 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {capa.sym} 1360 -330 0 1 {name=Cwcp value=4f m=1 lvs_ignore=open}
C {sg13g2_pr/npn13G2.sym} 740 -260 0 1 {name=Q2D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 920 -260 0 1 {name=Q2C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1100 -260 0 1 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1280 -260 0 1 {name=Q2A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1360 0 0 1 {name=RBTN model=rppd spiceprefix=X body=VSS w=0.5e-6 l=19.2e-6 b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 110 0 1 {name=MTP model=sg13_lv_nmos spiceprefix=X w=18u l=0.5u ng=9 m=6}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 110 0 0 {name=MTN model=sg13_lv_nmos spiceprefix=X w=18u l=0.5u ng=9 m=6}
C {sg13g2_pr/rppd.sym} 380 0 0 0 {name=RE model=rppd spiceprefix=X body=VSS w=10e-6 l=0.66e-6 b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CE model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 500 110 0 0 {name=l42 sig_type=std_logic lab=NB}
C {lab_pin.sym} -1120 -460 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -940 -460 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -740 -40 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -800 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -620 -80 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 -130 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1180 80 0 0 {name=l7 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -1120 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -940 160 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -740 480 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 480 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -420 390 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 -480 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -460 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 -460 0 0 {name=l15 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} -360 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 -260 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -260 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -260 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -260 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -480 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -460 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -460 0 1 {name=l23 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1360 -300 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -260 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -260 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -260 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -260 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 -190 0 1 {name=l29 sig_type=std_logic lab=FN}
C {lab_wire.sym} -900 -190 0 0 {name=l30 sig_type=std_logic lab=FP}
C {lab_wire.sym} -900 330 0 0 {name=l31 sig_type=std_logic lab=FN}
C {lab_pin.sym} -800 -85 0 1 {name=l32 sig_type=std_logic lab=SP}
C {lab_pin.sym} -800 5 0 1 {name=l33 sig_type=std_logic lab=ESP}
C {lab_pin.sym} -800 435 0 1 {name=l34 sig_type=std_logic lab=SN}
C {lab_pin.sym} -800 525 0 1 {name=l35 sig_type=std_logic lab=ESN}
C {lab_wire.sym} 70 -540 0 0 {name=l36 sig_type=std_logic lab=OUTN}
C {lab_wire.sym} 1200 -540 0 0 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_wire.sym} -160 -360 0 0 {name=l38 sig_type=std_logic lab=CN}
C {lab_wire.sym} 1160 -360 0 0 {name=l39 sig_type=std_logic lab=CP}
C {lab_wire.sym} -160 -120 0 0 {name=l40 sig_type=std_logic lab=TAILP}
C {lab_wire.sym} 1160 -120 0 0 {name=l41 sig_type=std_logic lab=TAILN}
