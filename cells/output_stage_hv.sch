v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LEIRA-DRIVE-HV output stage: followers on VCC, level shift, npn pair under npn cascodes on VCASH, back-terminations to VBTH on VCCO} -2700 -1300 0 0 0.5 0.5 {}
C {iopin.sym} -2700 -1040 0 1 {name=p1 lab=VCC}
N -2700 -1040 -2640 -1040 {lab=VCC}
C {lab_pin.sym} -2640 -1040 0 1 {name=l1 sig_type=std_logic lab=VCC}
C {iopin.sym} -2700 -980 0 1 {name=p2 lab=VCCO}
N -2700 -980 -2640 -980 {lab=VCCO}
C {lab_pin.sym} -2640 -980 0 1 {name=l2 sig_type=std_logic lab=VCCO}
C {iopin.sym} -2700 -920 0 1 {name=p3 lab=VSS}
N -2700 -920 -2640 -920 {lab=VSS}
C {lab_pin.sym} -2640 -920 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {iopin.sym} -2700 -860 0 1 {name=p4 lab=INP}
N -2700 -860 -2640 -860 {lab=INP}
C {lab_pin.sym} -2640 -860 0 1 {name=l4 sig_type=std_logic lab=INP}
C {iopin.sym} -2700 -800 0 1 {name=p5 lab=INN}
N -2700 -800 -2640 -800 {lab=INN}
C {lab_pin.sym} -2640 -800 0 1 {name=l5 sig_type=std_logic lab=INN}
C {iopin.sym} 4300 -1040 0 0 {name=p6 lab=OUTP}
N 4300 -1040 4240 -1040 {lab=OUTP}
C {lab_pin.sym} 4240 -1040 0 0 {name=l6 sig_type=std_logic lab=OUTP}
C {iopin.sym} 4300 -980 0 0 {name=p7 lab=OUTN}
N 4300 -980 4240 -980 {lab=OUTN}
C {lab_pin.sym} 4240 -980 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {iopin.sym} -2700 -740 0 1 {name=p8 lab=ISWING}
N -2700 -740 -2640 -740 {lab=ISWING}
C {lab_pin.sym} -2640 -740 0 1 {name=l8 sig_type=std_logic lab=ISWING}
C {iopin.sym} -2700 -680 0 1 {name=p9 lab=NB}
N -2700 -680 -2640 -680 {lab=NB}
C {lab_pin.sym} -2640 -680 0 1 {name=l9 sig_type=std_logic lab=NB}
C {iopin.sym} -2700 -620 0 1 {name=p10 lab=VBN}
N -2700 -620 -2640 -620 {lab=VBN}
C {lab_pin.sym} -2640 -620 0 1 {name=l10 sig_type=std_logic lab=VBN}
T {the driver's 1 mA tail floor on NB is left out,
because it would run with VCCO at zero} -2700 -500 0 0 0.2 0.2 {}
T {follower and sinks, P side} -2300 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -2300 -300 3 0 {name=RBP model=rppd spiceprefix=X body=VSS w=8e-6 l=0.5e-6 b=0 m=1}
N -2330 -300 -2360 -300 {lab=INP}
C {lab_pin.sym} -2360 -300 0 0 {name=l11 sig_type=std_logic lab=INP}
T {25 ohm, as in the driver} -2360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -2180 -300 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=10}
N -2160 -330 -2160 -360 {lab=VCC}
C {lab_pin.sym} -2160 -360 3 0 {name=l12 sig_type=std_logic lab=VCC}
N -2160 -270 -2160 -240 {lab=FP}
C {lab_pin.sym} -2160 -240 1 0 {name=l13 sig_type=std_logic lab=FP}
C {lab_pin.sym} -2160 -300 0 1 {name=l14 sig_type=std_logic lab=VSS}
N -2270 -300 -2200 -300 {lab=BP}
C {lab_pin.sym} -2240 -300 3 0 {name=l15 sig_type=std_logic lab=BP}
T {10 units, 0.75 to 0.9 mA each} -2130 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -2500 -50 0 0 {name=RBFP model=rppd spiceprefix=X body=VSS w=1e-6 l=7.0e-6 b=0 m=1}
N -2500 -80 -2500 -110 {lab=FP}
C {lab_pin.sym} -2500 -110 3 0 {name=l16 sig_type=std_logic lab=FP}
N -2500 -20 -2500 10 {lab=VSS}
C {lab_pin.sym} -2500 10 1 0 {name=l17 sig_type=std_logic lab=VSS}
T {1.9 kohm bleed} -2640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -2300 -50 0 0 {name=RCP1 model=rppd spiceprefix=X body=VSS w=10e-6 l=1.655e-6 b=0 m=1}
N -2300 -80 -2300 -110 {lab=FP}
C {lab_pin.sym} -2300 -110 3 0 {name=l18 sig_type=std_logic lab=FP}
C {sg13g2_pr/npn13G2.sym} -2320 60 0 0 {name=QSP1 model=npn13G2 spiceprefix=X Nx=6}
N -2340 60 -2370 60 {lab=VBN}
C {lab_pin.sym} -2370 60 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -2300 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
N -2300 30 -2300 -20 {lab=CP1}
C {lab_pin.sym} -2300 5 0 1 {name=l21 sig_type=std_logic lab=CP1}
C {sg13g2_pr/rppd.sym} -2300 170 0 0 {name=RSP1 model=rppd spiceprefix=X body=VSS w=4.5e-6 l=0.884e-6 b=0 m=1}
N -2300 200 -2300 230 {lab=VSS}
C {lab_pin.sym} -2300 230 1 0 {name=l22 sig_type=std_logic lab=VSS}
N -2300 90 -2300 140 {lab=EP1}
C {lab_pin.sym} -2300 115 0 1 {name=l23 sig_type=std_logic lab=EP1}
C {sg13g2_pr/rppd.sym} -2100 -50 0 0 {name=RCP2 model=rppd spiceprefix=X body=VSS w=10e-6 l=1.655e-6 b=0 m=1}
N -2100 -80 -2100 -110 {lab=FP}
C {lab_pin.sym} -2100 -110 3 0 {name=l24 sig_type=std_logic lab=FP}
C {sg13g2_pr/npn13G2.sym} -2120 60 0 0 {name=QSP2 model=npn13G2 spiceprefix=X Nx=6}
N -2140 60 -2170 60 {lab=VBN}
C {lab_pin.sym} -2170 60 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -2100 60 0 1 {name=l26 sig_type=std_logic lab=VSS}
N -2100 30 -2100 -20 {lab=CP2}
C {lab_pin.sym} -2100 5 0 1 {name=l27 sig_type=std_logic lab=CP2}
C {sg13g2_pr/rppd.sym} -2100 170 0 0 {name=RSP2 model=rppd spiceprefix=X body=VSS w=4.5e-6 l=0.884e-6 b=0 m=1}
N -2100 200 -2100 230 {lab=VSS}
C {lab_pin.sym} -2100 230 1 0 {name=l28 sig_type=std_logic lab=VSS}
N -2100 90 -2100 140 {lab=EP2}
C {lab_pin.sym} -2100 115 0 1 {name=l29 sig_type=std_logic lab=EP2}
T {two 3 mA sinks on six VBN units each
(67 ohm emitter resistors); the level
shift takes 1.5 to 3 mA more from the
follower, so 6 mA rather than the
driver's 8 mA keeps it at 7.5 to 9 mA.
50 ohm collector stoppers hold the sinks
under 1.5 V at fast_hot, where the
lighter follower has the smaller Vbe} -2300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1800 -200 0 0 {name=RLSP model=rppd spiceprefix=X body=VSS w=4e-6 l=2.04e-6 b=0 m=1}
N -1800 -230 -1800 -260 {lab=FP}
C {lab_pin.sym} -1800 -260 3 0 {name=l30 sig_type=std_logic lab=FP}
N -1800 -170 -1800 -140 {lab=PBP}
C {lab_pin.sym} -1800 -140 1 0 {name=l31 sig_type=std_logic lab=PBP}
C {sg13g2_pr/cap_cmim.sym} -1700 -200 0 0 {name=CLSP model=cap_cmim spiceprefix=X w=51.6e-6 l=51.6e-6 m=1}
N -1700 -230 -1700 -260 {lab=FP}
C {lab_pin.sym} -1700 -260 3 0 {name=l32 sig_type=std_logic lab=FP}
N -1700 -170 -1700 -140 {lab=PBP}
C {lab_pin.sym} -1700 -140 1 0 {name=l33 sig_type=std_logic lab=PBP}
T {150 ohm level shift, 4 pF across it:
the shift current rises with the tail
voltage, 0.4 to 0.5 V at fast_hot and
almost none at slow_cold} -1650 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1800 -60 0 0 {name=RLCP model=rppd spiceprefix=X body=VSS w=4e-6 l=1.27e-6 b=0 m=1}
N -1800 -90 -1800 -120 {lab=PBP}
C {lab_pin.sym} -1800 -120 3 0 {name=l34 sig_type=std_logic lab=PBP}
C {sg13g2_pr/npn13G2.sym} -1820 40 0 0 {name=QLCP model=npn13G2 spiceprefix=X Nx=2}
N -1840 40 -1870 40 {lab=VBN}
C {lab_pin.sym} -1870 40 0 0 {name=l35 sig_type=std_logic lab=VBN}
N -1800 70 -1800 100 {lab=LSP}
C {lab_pin.sym} -1800 100 1 0 {name=l36 sig_type=std_logic lab=LSP}
C {lab_pin.sym} -1800 40 0 1 {name=l37 sig_type=std_logic lab=VSS}
N -1800 -30 -1800 10 {lab=LCP}
C {lab_pin.sym} -1800 -10 0 1 {name=l38 sig_type=std_logic lab=LCP}
T {keeps PB off the lv drain; 100 ohm
takes the start-up surge off its Vce} -1770 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1820 200 0 0 {name=MLSP model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.5e-6 ng=10 m=20}
N -1800 170 -1800 140 {lab=LSP}
C {lab_pin.sym} -1800 140 3 0 {name=l39 sig_type=std_logic lab=LSP}
N -1840 200 -1870 200 {lab=TF}
C {lab_pin.sym} -1870 200 0 0 {name=l40 sig_type=std_logic lab=TF}
N -1800 230 -1800 260 {lab=VSS}
C {lab_pin.sym} -1800 260 1 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1800 200 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {20 tail-size units; the gate sees
the filtered tail, so this sink
regulates the pair's emitters to
about 0.45 V when VCC or the
temperature is high} -1770 200 0 0 0.2 0.2 {}
T {npn cascodes on VCASH, seven Nx=3 devices a side} -1200 -860 0 0 0.3 0.3 {}
T {The pair sets the current, so the cascodes' mismatch hardly matters and
fewer model instances save simulation time. Three Nx=7 devices a side lost
the operating point at tt.} -1200 -820 0 0 0.2 0.2 {}
T {switching pair, 21 separate units a side, 1.7 mA each} -1200 360 0 0 0.3 0.3 {}
T {each unit its own instance, because the kit draws mismatch once per instance} -1200 420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1300 -600 0 0 {name=QCA1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} -1280 -600 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1320 -600 0 0 {name=l44 sig_type=std_logic lab=VCASH}
C {sg13g2_pr/npn13G2.sym} -1300 200 0 0 {name=QPA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1280 200 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1320 200 0 0 {name=l46 sig_type=std_logic lab=PBP}
N -1280 -630 -1280 -700 {lab=OUTN}
N -1280 -570 -1280 170 {lab=CA}
N -1280 230 -1280 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} -1220 -600 0 0 {name=QCA2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} -1200 -600 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1240 -600 0 0 {name=l48 sig_type=std_logic lab=VCASH}
C {sg13g2_pr/npn13G2.sym} -1220 200 0 0 {name=QPA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1200 200 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1240 200 0 0 {name=l50 sig_type=std_logic lab=PBP}
N -1200 -630 -1200 -700 {lab=OUTN}
N -1200 -570 -1200 170 {lab=CA}
N -1200 230 -1200 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} -1140 -600 0 0 {name=QCA3 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} -1120 -600 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1160 -600 0 0 {name=l52 sig_type=std_logic lab=VCASH}
C {sg13g2_pr/npn13G2.sym} -1140 200 0 0 {name=QPA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1120 200 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1160 200 0 0 {name=l54 sig_type=std_logic lab=PBP}
N -1120 -630 -1120 -700 {lab=OUTN}
N -1120 -570 -1120 170 {lab=CA}
N -1120 230 -1120 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} -1060 -600 0 0 {name=QCA4 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} -1040 -600 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1080 -600 0 0 {name=l56 sig_type=std_logic lab=VCASH}
C {sg13g2_pr/npn13G2.sym} -1060 200 0 0 {name=QPA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1040 200 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1080 200 0 0 {name=l58 sig_type=std_logic lab=PBP}
N -1040 -630 -1040 -700 {lab=OUTN}
N -1040 -570 -1040 170 {lab=CA}
N -1040 230 -1040 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} -980 -600 0 0 {name=QCA5 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} -960 -600 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1000 -600 0 0 {name=l60 sig_type=std_logic lab=VCASH}
C {sg13g2_pr/npn13G2.sym} -980 200 0 0 {name=QPA5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -960 200 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1000 200 0 0 {name=l62 sig_type=std_logic lab=PBP}
N -960 -630 -960 -700 {lab=OUTN}
N -960 -570 -960 170 {lab=CA}
N -960 230 -960 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} -900 -600 0 0 {name=QCA6 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} -880 -600 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -920 -600 0 0 {name=l64 sig_type=std_logic lab=VCASH}
C {sg13g2_pr/npn13G2.sym} -900 200 0 0 {name=QPA6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -880 200 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -920 200 0 0 {name=l66 sig_type=std_logic lab=PBP}
N -880 -630 -880 -700 {lab=OUTN}
N -880 -570 -880 170 {lab=CA}
N -880 230 -880 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} -820 -600 0 0 {name=QCA7 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} -800 -600 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -840 -600 0 0 {name=l68 sig_type=std_logic lab=VCASH}
C {sg13g2_pr/npn13G2.sym} -820 200 0 0 {name=QPA7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -800 200 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -840 200 0 0 {name=l70 sig_type=std_logic lab=PBP}
N -800 -630 -800 -700 {lab=OUTN}
N -800 -570 -800 170 {lab=CA}
N -800 230 -800 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} -740 200 0 0 {name=QPA8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -720 200 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -760 200 0 0 {name=l74 sig_type=std_logic lab=PBP}
N -720 -570 -720 170 {lab=CA}
N -720 230 -720 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} -660 200 0 0 {name=QPA9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -640 200 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 200 0 0 {name=l78 sig_type=std_logic lab=PBP}
N -640 -570 -640 170 {lab=CA}
N -640 230 -640 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} -580 200 0 0 {name=QPA10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -560 200 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -600 200 0 0 {name=l82 sig_type=std_logic lab=PBP}
N -560 -570 -560 170 {lab=CA}
N -560 230 -560 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} -500 200 0 0 {name=QPA11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 200 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -520 200 0 0 {name=l86 sig_type=std_logic lab=PBP}
N -480 -570 -480 170 {lab=CA}
N -480 230 -480 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} -420 200 0 0 {name=QPA12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -400 200 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -440 200 0 0 {name=l90 sig_type=std_logic lab=PBP}
N -400 -570 -400 170 {lab=CA}
N -400 230 -400 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} -340 200 0 0 {name=QPA13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -320 200 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -360 200 0 0 {name=l94 sig_type=std_logic lab=PBP}
N -320 -570 -320 170 {lab=CA}
N -320 230 -320 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} -260 200 0 0 {name=QPA14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -240 200 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 200 0 0 {name=l98 sig_type=std_logic lab=PBP}
N -240 -570 -240 170 {lab=CA}
N -240 230 -240 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} -180 200 0 0 {name=QPA15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -160 200 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 200 0 0 {name=l102 sig_type=std_logic lab=PBP}
N -160 -570 -160 170 {lab=CA}
N -160 230 -160 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} -100 200 0 0 {name=QPA16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 200 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 200 0 0 {name=l106 sig_type=std_logic lab=PBP}
N -80 -570 -80 170 {lab=CA}
N -80 230 -80 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} -20 200 0 0 {name=QPA17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 0 200 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 200 0 0 {name=l110 sig_type=std_logic lab=PBP}
N 0 -570 0 170 {lab=CA}
N 0 230 0 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 60 200 0 0 {name=QPA18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 200 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 200 0 0 {name=l114 sig_type=std_logic lab=PBP}
N 80 -570 80 170 {lab=CA}
N 80 230 80 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 140 200 0 0 {name=QPA19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 200 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l118 sig_type=std_logic lab=PBP}
N 160 -570 160 170 {lab=CA}
N 160 230 160 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 220 200 0 0 {name=QPA20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240 200 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 200 0 0 {name=l122 sig_type=std_logic lab=PBP}
N 240 -570 240 170 {lab=CA}
N 240 230 240 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=QPA21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 200 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l126 sig_type=std_logic lab=PBP}
N 320 -570 320 170 {lab=CA}
N 320 230 320 300 {lab=TAIL}
N -1280 -700 -1200 -700 {lab=OUTN}
N -1280 -100 -1200 -100 {lab=CA}
N -1280 300 -1200 300 {lab=TAIL}
N -1200 -700 -1120 -700 {lab=OUTN}
N -1200 -100 -1120 -100 {lab=CA}
N -1200 300 -1120 300 {lab=TAIL}
N -1120 -700 -1040 -700 {lab=OUTN}
N -1120 -100 -1040 -100 {lab=CA}
N -1120 300 -1040 300 {lab=TAIL}
N -1040 -700 -960 -700 {lab=OUTN}
N -1040 -100 -960 -100 {lab=CA}
N -1040 300 -960 300 {lab=TAIL}
N -960 -700 -880 -700 {lab=OUTN}
N -960 -100 -880 -100 {lab=CA}
N -960 300 -880 300 {lab=TAIL}
N -880 -700 -800 -700 {lab=OUTN}
N -880 -100 -800 -100 {lab=CA}
N -880 300 -800 300 {lab=TAIL}
N -800 -700 -720 -700 {lab=OUTN}
N -800 -100 -720 -100 {lab=CA}
N -800 300 -720 300 {lab=TAIL}
N -720 -700 -640 -700 {lab=OUTN}
N -720 -100 -640 -100 {lab=CA}
N -720 300 -640 300 {lab=TAIL}
N -640 -700 -560 -700 {lab=OUTN}
N -640 -100 -560 -100 {lab=CA}
N -640 300 -560 300 {lab=TAIL}
N -560 -700 -480 -700 {lab=OUTN}
N -560 -100 -480 -100 {lab=CA}
N -560 300 -480 300 {lab=TAIL}
N -480 -700 -400 -700 {lab=OUTN}
N -480 -100 -400 -100 {lab=CA}
N -480 300 -400 300 {lab=TAIL}
N -400 -700 -320 -700 {lab=OUTN}
N -400 -100 -320 -100 {lab=CA}
N -400 300 -320 300 {lab=TAIL}
N -320 -700 -240 -700 {lab=OUTN}
N -320 -100 -240 -100 {lab=CA}
N -320 300 -240 300 {lab=TAIL}
N -240 -700 -160 -700 {lab=OUTN}
N -240 -100 -160 -100 {lab=CA}
N -240 300 -160 300 {lab=TAIL}
N -160 -700 -80 -700 {lab=OUTN}
N -160 -100 -80 -100 {lab=CA}
N -160 300 -80 300 {lab=TAIL}
N -80 -700 0 -700 {lab=OUTN}
N -80 -100 0 -100 {lab=CA}
N -80 300 0 300 {lab=TAIL}
N 0 -700 80 -700 {lab=OUTN}
N 0 -100 80 -100 {lab=CA}
N 0 300 80 300 {lab=TAIL}
N 80 -700 160 -700 {lab=OUTN}
N 80 -100 160 -100 {lab=CA}
N 80 300 160 300 {lab=TAIL}
N 160 -700 240 -700 {lab=OUTN}
N 160 -100 240 -100 {lab=CA}
N 160 300 240 300 {lab=TAIL}
N 240 -700 320 -700 {lab=OUTN}
N 240 -100 320 -100 {lab=CA}
N 240 300 320 300 {lab=TAIL}
C {lab_pin.sym} 320 -700 0 1 {name=l127 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 320 -100 0 1 {name=l128 sig_type=std_logic lab=CA}
C {lab_pin.sym} 320 300 0 1 {name=l129 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 600 -600 0 0 {name=QCB1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 620 -600 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -600 0 0 {name=l131 sig_type=std_logic lab=VCASH}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QPB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 200 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l133 sig_type=std_logic lab=PBN}
N 620 -630 620 -700 {lab=OUTP}
N 620 -570 620 170 {lab=CB}
N 620 230 620 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 680 -600 0 0 {name=QCB2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 700 -600 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -600 0 0 {name=l135 sig_type=std_logic lab=VCASH}
C {sg13g2_pr/npn13G2.sym} 680 200 0 0 {name=QPB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 700 200 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 200 0 0 {name=l137 sig_type=std_logic lab=PBN}
N 700 -630 700 -700 {lab=OUTP}
N 700 -570 700 170 {lab=CB}
N 700 230 700 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 760 -600 0 0 {name=QCB3 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 780 -600 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -600 0 0 {name=l139 sig_type=std_logic lab=VCASH}
C {sg13g2_pr/npn13G2.sym} 760 200 0 0 {name=QPB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 780 200 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 200 0 0 {name=l141 sig_type=std_logic lab=PBN}
N 780 -630 780 -700 {lab=OUTP}
N 780 -570 780 170 {lab=CB}
N 780 230 780 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 840 -600 0 0 {name=QCB4 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 860 -600 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -600 0 0 {name=l143 sig_type=std_logic lab=VCASH}
C {sg13g2_pr/npn13G2.sym} 840 200 0 0 {name=QPB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 200 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l145 sig_type=std_logic lab=PBN}
N 860 -630 860 -700 {lab=OUTP}
N 860 -570 860 170 {lab=CB}
N 860 230 860 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 920 -600 0 0 {name=QCB5 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 940 -600 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -600 0 0 {name=l147 sig_type=std_logic lab=VCASH}
C {sg13g2_pr/npn13G2.sym} 920 200 0 0 {name=QPB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 200 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 200 0 0 {name=l149 sig_type=std_logic lab=PBN}
N 940 -630 940 -700 {lab=OUTP}
N 940 -570 940 170 {lab=CB}
N 940 230 940 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 1000 -600 0 0 {name=QCB6 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1020 -600 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -600 0 0 {name=l151 sig_type=std_logic lab=VCASH}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=QPB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 200 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l153 sig_type=std_logic lab=PBN}
N 1020 -630 1020 -700 {lab=OUTP}
N 1020 -570 1020 170 {lab=CB}
N 1020 230 1020 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 1080 -600 0 0 {name=QCB7 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1100 -600 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -600 0 0 {name=l155 sig_type=std_logic lab=VCASH}
C {sg13g2_pr/npn13G2.sym} 1080 200 0 0 {name=QPB7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 200 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 0 {name=l157 sig_type=std_logic lab=PBN}
N 1100 -630 1100 -700 {lab=OUTP}
N 1100 -570 1100 170 {lab=CB}
N 1100 230 1100 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 1160 200 0 0 {name=QPB8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 200 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 200 0 0 {name=l161 sig_type=std_logic lab=PBN}
N 1180 -570 1180 170 {lab=CB}
N 1180 230 1180 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 1240 200 0 0 {name=QPB9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 200 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l165 sig_type=std_logic lab=PBN}
N 1260 -570 1260 170 {lab=CB}
N 1260 230 1260 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 1320 200 0 0 {name=QPB10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 200 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 200 0 0 {name=l169 sig_type=std_logic lab=PBN}
N 1340 -570 1340 170 {lab=CB}
N 1340 230 1340 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=QPB11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 200 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l173 sig_type=std_logic lab=PBN}
N 1420 -570 1420 170 {lab=CB}
N 1420 230 1420 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 1480 200 0 0 {name=QPB12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1500 200 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 200 0 0 {name=l177 sig_type=std_logic lab=PBN}
N 1500 -570 1500 170 {lab=CB}
N 1500 230 1500 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 1560 200 0 0 {name=QPB13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 200 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 200 0 0 {name=l181 sig_type=std_logic lab=PBN}
N 1580 -570 1580 170 {lab=CB}
N 1580 230 1580 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 1640 200 0 0 {name=QPB14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1660 200 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l185 sig_type=std_logic lab=PBN}
N 1660 -570 1660 170 {lab=CB}
N 1660 230 1660 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 1720 200 0 0 {name=QPB15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1740 200 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 200 0 0 {name=l189 sig_type=std_logic lab=PBN}
N 1740 -570 1740 170 {lab=CB}
N 1740 230 1740 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 1800 200 0 0 {name=QPB16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 200 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l193 sig_type=std_logic lab=PBN}
N 1820 -570 1820 170 {lab=CB}
N 1820 230 1820 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 1880 200 0 0 {name=QPB17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 200 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 200 0 0 {name=l197 sig_type=std_logic lab=PBN}
N 1900 -570 1900 170 {lab=CB}
N 1900 230 1900 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 1960 200 0 0 {name=QPB18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 200 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 200 0 0 {name=l201 sig_type=std_logic lab=PBN}
N 1980 -570 1980 170 {lab=CB}
N 1980 230 1980 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 2040 200 0 0 {name=QPB19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2060 200 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l205 sig_type=std_logic lab=PBN}
N 2060 -570 2060 170 {lab=CB}
N 2060 230 2060 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 2120 200 0 0 {name=QPB20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2140 200 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 200 0 0 {name=l209 sig_type=std_logic lab=PBN}
N 2140 -570 2140 170 {lab=CB}
N 2140 230 2140 300 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 2200 200 0 0 {name=QPB21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 200 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 200 0 0 {name=l213 sig_type=std_logic lab=PBN}
N 2220 -570 2220 170 {lab=CB}
N 2220 230 2220 300 {lab=TAIL}
N 620 -700 700 -700 {lab=OUTP}
N 620 -100 700 -100 {lab=CB}
N 620 300 700 300 {lab=TAIL}
N 700 -700 780 -700 {lab=OUTP}
N 700 -100 780 -100 {lab=CB}
N 700 300 780 300 {lab=TAIL}
N 780 -700 860 -700 {lab=OUTP}
N 780 -100 860 -100 {lab=CB}
N 780 300 860 300 {lab=TAIL}
N 860 -700 940 -700 {lab=OUTP}
N 860 -100 940 -100 {lab=CB}
N 860 300 940 300 {lab=TAIL}
N 940 -700 1020 -700 {lab=OUTP}
N 940 -100 1020 -100 {lab=CB}
N 940 300 1020 300 {lab=TAIL}
N 1020 -700 1100 -700 {lab=OUTP}
N 1020 -100 1100 -100 {lab=CB}
N 1020 300 1100 300 {lab=TAIL}
N 1100 -700 1180 -700 {lab=OUTP}
N 1100 -100 1180 -100 {lab=CB}
N 1100 300 1180 300 {lab=TAIL}
N 1180 -700 1260 -700 {lab=OUTP}
N 1180 -100 1260 -100 {lab=CB}
N 1180 300 1260 300 {lab=TAIL}
N 1260 -700 1340 -700 {lab=OUTP}
N 1260 -100 1340 -100 {lab=CB}
N 1260 300 1340 300 {lab=TAIL}
N 1340 -700 1420 -700 {lab=OUTP}
N 1340 -100 1420 -100 {lab=CB}
N 1340 300 1420 300 {lab=TAIL}
N 1420 -700 1500 -700 {lab=OUTP}
N 1420 -100 1500 -100 {lab=CB}
N 1420 300 1500 300 {lab=TAIL}
N 1500 -700 1580 -700 {lab=OUTP}
N 1500 -100 1580 -100 {lab=CB}
N 1500 300 1580 300 {lab=TAIL}
N 1580 -700 1660 -700 {lab=OUTP}
N 1580 -100 1660 -100 {lab=CB}
N 1580 300 1660 300 {lab=TAIL}
N 1660 -700 1740 -700 {lab=OUTP}
N 1660 -100 1740 -100 {lab=CB}
N 1660 300 1740 300 {lab=TAIL}
N 1740 -700 1820 -700 {lab=OUTP}
N 1740 -100 1820 -100 {lab=CB}
N 1740 300 1820 300 {lab=TAIL}
N 1820 -700 1900 -700 {lab=OUTP}
N 1820 -100 1900 -100 {lab=CB}
N 1820 300 1900 300 {lab=TAIL}
N 1900 -700 1980 -700 {lab=OUTP}
N 1900 -100 1980 -100 {lab=CB}
N 1900 300 1980 300 {lab=TAIL}
N 1980 -700 2060 -700 {lab=OUTP}
N 1980 -100 2060 -100 {lab=CB}
N 1980 300 2060 300 {lab=TAIL}
N 2060 -700 2140 -700 {lab=OUTP}
N 2060 -100 2140 -100 {lab=CB}
N 2060 300 2140 300 {lab=TAIL}
N 2140 -700 2220 -700 {lab=OUTP}
N 2140 -100 2220 -100 {lab=CB}
N 2140 300 2220 300 {lab=TAIL}
C {lab_pin.sym} 2220 -700 0 1 {name=l214 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2220 -100 0 1 {name=l215 sig_type=std_logic lab=CB}
C {lab_pin.sym} 2220 300 0 1 {name=l216 sig_type=std_logic lab=TAIL}
T {CA, the A units' collectors, sit one
Vbe under VCASH, so the pair takes
what VCC and VCCO leave between them} -1300 -80 0 0 0.2 0.2 {}
T {back-terminations to VBTH, which has no DC sink} 900 -1220 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2600 -1000 0 0 {name=RTP model=rppd spiceprefix=X body=VSS w=11e-6 l=1.847e-6 b=0 m=1}
N 2600 -1030 2600 -1060 {lab=VBTH}
C {lab_pin.sym} 2600 -1060 3 0 {name=l217 sig_type=std_logic lab=VBTH}
N 2600 -970 2600 -940 {lab=OUTP}
C {lab_pin.sym} 2600 -940 1 0 {name=l218 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 2800 -1000 0 0 {name=RTN model=rppd spiceprefix=X body=VSS w=11e-6 l=1.847e-6 b=0 m=1}
N 2800 -1030 2800 -1060 {lab=VBTH}
C {lab_pin.sym} 2800 -1060 3 0 {name=l219 sig_type=std_logic lab=VBTH}
N 2800 -970 2800 -940 {lab=OUTN}
C {lab_pin.sym} 2800 -940 1 0 {name=l220 sig_type=std_logic lab=OUTN}
T {50 ohm, 11 um wide: 11.7 mA at fast_cold,
ISWING 0.60 mA, is 1.06 mA/um} 2640 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -1000 0 0 {name=CB1 model=cap_cmim spiceprefix=X w=57.7e-6 l=57.7e-6 m=1}
N 3000 -1030 3000 -1060 {lab=VCCO}
C {lab_pin.sym} 3000 -1060 3 0 {name=l221 sig_type=std_logic lab=VCCO}
N 3000 -970 3000 -940 {lab=VBTH}
C {lab_pin.sym} 3000 -940 1 0 {name=l222 sig_type=std_logic lab=VBTH}
C {sg13g2_pr/cap_cmim.sym} 3100 -1000 0 0 {name=CB2 model=cap_cmim spiceprefix=X w=57.7e-6 l=57.7e-6 m=1}
N 3100 -1030 3100 -1060 {lab=VCCO}
C {lab_pin.sym} 3100 -1060 3 0 {name=l223 sig_type=std_logic lab=VCCO}
N 3100 -970 3100 -940 {lab=VBTH}
C {lab_pin.sym} 3100 -940 1 0 {name=l224 sig_type=std_logic lab=VBTH}
T {2 x 5 pF to VCCO: VBTH is the common-mode
AC ground, and with no DC path of its own
it settles midway between the outputs} 3000 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 -1000 0 0 {name=RDH model=rppd spiceprefix=X body=VSS w=1e-6 l=19.19e-6 b=0 m=1}
N 3300 -1030 3300 -1060 {lab=VBTH}
C {lab_pin.sym} 3300 -1060 3 0 {name=l225 sig_type=std_logic lab=VBTH}
N 3300 -970 3300 -940 {lab=VDH}
C {lab_pin.sym} 3300 -940 1 0 {name=l226 sig_type=std_logic lab=VDH}
C {sg13g2_pr/cap_cmim.sym} 3300 -880 0 0 {name=CDH model=cap_cmim spiceprefix=X w=23e-6 l=53e-6 m=1}
N 3300 -850 3300 -820 {lab=VCCO}
C {lab_pin.sym} 3300 -820 1 0 {name=l227 sig_type=std_logic lab=VCCO}
N 3300 -970 3300 -910 {lab=VDH}
T {5 kohm and 1.8 pF damper,
as in the driver} 3350 -960 0 0 0.2 0.2 {}
C {capa.sym} 3600 -1000 0 0 {name=CWP value=30f m=1 lvs_ignore=open}
N 3600 -1030 3600 -1060 {lab=OUTP}
C {lab_pin.sym} 3600 -1060 3 0 {name=l228 sig_type=std_logic lab=OUTP}
N 3600 -970 3600 -940 {lab=VSS}
C {lab_pin.sym} 3600 -940 1 0 {name=l229 sig_type=std_logic lab=VSS}
C {capa.sym} 3700 -1000 0 0 {name=CWN value=30f m=1 lvs_ignore=open}
N 3700 -1030 3700 -1060 {lab=OUTN}
C {lab_pin.sym} 3700 -1060 3 0 {name=l230 sig_type=std_logic lab=OUTN}
N 3700 -970 3700 -940 {lab=VSS}
C {lab_pin.sym} 3700 -940 1 0 {name=l231 sig_type=std_logic lab=VSS}
T {estimated wire loads} 3560 -1100 0 0 0.2 0.2 {}
T {VCASH, one diode above VBTH's follower less the drop on RDV} 2900 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2980 -580 0 0 {name=QVC model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3000 -580 0 1 {name=l232 sig_type=std_logic lab=VSS}
N 3000 -610 3000 -640 {lab=VCCO}
C {lab_pin.sym} 3000 -640 3 0 {name=l233 sig_type=std_logic lab=VCCO}
N 2960 -580 2940 -580 {lab=VCCO}
N 2940 -580 2940 -640 {lab=VCCO}
N 2940 -640 3000 -640 {lab=VCCO}
C {sg13g2_pr/npn13G2.sym} 2980 -420 0 0 {name=QVF model=npn13G2 spiceprefix=X Nx=2}
N 2960 -420 2930 -420 {lab=VBTH}
C {lab_pin.sym} 2930 -420 0 0 {name=l234 sig_type=std_logic lab=VBTH}
N 3000 -390 3000 -360 {lab=VF}
C {lab_pin.sym} 3000 -360 1 0 {name=l235 sig_type=std_logic lab=VF}
C {lab_pin.sym} 3000 -420 0 1 {name=l236 sig_type=std_logic lab=VSS}
N 3000 -550 3000 -450 {lab=CVF}
C {lab_pin.sym} 3000 -500 0 1 {name=l237 sig_type=std_logic lab=CVF}
T {a diode rather than a resistor, because
QVF runs from 0.5 mA cold to 1.7 mA at
fast_hot; it keeps QVF at 0.7 to 1.1 V} 3060 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -250 0 0 {name=RDV model=rppd spiceprefix=X body=VSS w=4e-6 l=1.42e-6 b=0 m=1}
N 3000 -280 3000 -310 {lab=VF}
C {lab_pin.sym} 3000 -310 3 0 {name=l238 sig_type=std_logic lab=VF}
N 3000 -220 3000 -190 {lab=ER}
C {lab_pin.sym} 3000 -190 1 0 {name=l239 sig_type=std_logic lab=ER}
T {110 ohm: 0.1 V from MFX,
plus 50 mV per mA of MXC current} 3060 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 -560 0 0 {name=RF model=rppd spiceprefix=X body=VSS w=1e-6 l=5.88e-6 b=0 m=1}
N 3400 -590 3400 -620 {lab=VCCO}
C {lab_pin.sym} 3400 -620 3 0 {name=l240 sig_type=std_logic lab=VCCO}
N 3400 -530 3400 -500 {lab=VCASH}
C {lab_pin.sym} 3400 -500 1 0 {name=l241 sig_type=std_logic lab=VCASH}
T {1.6 kohm feeds QR and
the cascodes' bases} 3460 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3380 -360 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3400 -360 0 1 {name=l242 sig_type=std_logic lab=VSS}
N 3400 -530 3400 -390 {lab=VCASH}
N 3360 -360 3360 -460 {lab=VCASH}
N 3360 -460 3400 -460 {lab=VCASH}
N 3400 -330 3400 -220 {lab=ER}
C {lab_pin.sym} 3400 -220 1 0 {name=l243 sig_type=std_logic lab=ER}
T {QVF's Vbe down and QR's up
cancel, so VCASH follows VBTH
with the tail and the rppd corner} 3440 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 -460 0 0 {name=CCASH model=cap_cmim spiceprefix=X w=23e-6 l=53e-6 m=1}
N 3700 -490 3700 -520 {lab=VCCO}
C {lab_pin.sym} 3700 -520 3 0 {name=l244 sig_type=std_logic lab=VCCO}
N 3700 -430 3700 -400 {lab=VCASH}
C {lab_pin.sym} 3700 -400 1 0 {name=l245 sig_type=std_logic lab=VCASH}
C {sg13g2_pr/rppd.sym} 3000 -50 0 0 {name=RFXC model=rppd spiceprefix=X body=VSS w=4e-6 l=1.27e-6 b=0 m=1}
N 3000 -80 3000 -110 {lab=ER}
C {lab_pin.sym} 3000 -110 3 0 {name=l246 sig_type=std_logic lab=ER}
N 3000 -20 3000 10 {lab=CFX}
C {lab_pin.sym} 3000 10 1 0 {name=l247 sig_type=std_logic lab=CFX}
T {100 ohm, sink Vce under 1.5 V;
4 um for 2.7 mA at fast_hot} 3060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2980 100 0 0 {name=QFX model=npn13G2 spiceprefix=X Nx=2}
N 3000 70 3000 40 {lab=CFX}
C {lab_pin.sym} 3000 40 3 0 {name=l248 sig_type=std_logic lab=CFX}
N 2960 100 2930 100 {lab=VBN}
C {lab_pin.sym} 2930 100 0 0 {name=l249 sig_type=std_logic lab=VBN}
N 3000 130 3000 160 {lab=XF}
C {lab_pin.sym} 3000 160 1 0 {name=l250 sig_type=std_logic lab=XF}
C {lab_pin.sym} 3000 100 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 280 0 0 {name=MFX model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.5e-6 ng=10 m=3}
N 3000 250 3000 220 {lab=XF}
C {lab_pin.sym} 3000 220 3 0 {name=l252 sig_type=std_logic lab=XF}
N 2960 280 2930 280 {lab=ISWING}
C {lab_pin.sym} 2930 280 0 0 {name=l253 sig_type=std_logic lab=ISWING}
N 3000 310 3000 340 {lab=VSS}
C {lab_pin.sym} 3000 340 1 0 {name=l254 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3000 280 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3380 100 0 0 {name=QXC model=npn13G2 spiceprefix=X Nx=1}
N 3400 70 3400 40 {lab=CFX}
C {lab_pin.sym} 3400 40 3 0 {name=l256 sig_type=std_logic lab=CFX}
N 3360 100 3330 100 {lab=VBN}
C {lab_pin.sym} 3330 100 0 0 {name=l257 sig_type=std_logic lab=VBN}
N 3400 130 3400 160 {lab=XS}
C {lab_pin.sym} 3400 160 1 0 {name=l258 sig_type=std_logic lab=XS}
C {lab_pin.sym} 3400 100 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 280 0 0 {name=MXC model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.5e-6 ng=10 m=8}
N 3400 250 3400 220 {lab=XS}
C {lab_pin.sym} 3400 220 3 0 {name=l260 sig_type=std_logic lab=XS}
N 3360 280 3330 280 {lab=TF}
C {lab_pin.sym} 3330 280 0 0 {name=l261 sig_type=std_logic lab=TF}
N 3400 310 3400 340 {lab=VSS}
C {lab_pin.sym} 3400 340 1 0 {name=l262 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3400 280 0 1 {name=l263 sig_type=std_logic lab=VSS}
T {MXC copies 0.4 of one side's level-shift
current, which is near zero at slow_cold
and 3 mA at fast_hot, and takes it
through RDV. VCASH then comes down
where the cascode Vbe is small, which
holds Ec near VBTH - 1.0 V over
the corners.} 3440 100 0 0 0.2 0.2 {}
T {three tail units, 1.5 mA, under a VBN cascode.
They run only with the tail: with the tail
off VBTH rises to VCCO, and a sink still
running would sit near 2 V of Vce. With
IREF or VCCO missing VCASH rests at VCCO
with no cascode current.} 2700 380 0 0 0.2 0.2 {}
T {tail, mirrored from ISWING} -300 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 640 0 0 {name=MST model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.5e-6 ng=10 m=80}
N -180 610 -180 580 {lab=TAIL}
C {lab_pin.sym} -180 580 3 0 {name=l264 sig_type=std_logic lab=TAIL}
N -220 640 -250 640 {lab=ISWING}
C {lab_pin.sym} -250 640 0 0 {name=l265 sig_type=std_logic lab=ISWING}
N -180 670 -180 700 {lab=VSS}
C {lab_pin.sym} -180 700 1 0 {name=l266 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 640 0 1 {name=l267 sig_type=std_logic lab=VSS}
T {80 units, one device deep: 0.29 V
at slow_cold's crossing leaves
no room for a cascode} -150 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 640 0 1 {name=MSR model=sg13_lv_nmos spiceprefix=X w=28.4e-6 l=0.5e-6 ng=10 m=1}
N -520 610 -520 580 {lab=ISWING}
C {lab_pin.sym} -520 580 3 0 {name=l268 sig_type=std_logic lab=ISWING}
N -520 670 -520 700 {lab=VSS}
C {lab_pin.sym} -520 700 1 0 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -520 640 0 0 {name=l270 sig_type=std_logic lab=VSS}
N -480 640 -440 640 {lab=ISWING}
N -440 640 -440 580 {lab=ISWING}
N -440 580 -520 580 {lab=ISWING}
N -520 580 -520 610 {lab=ISWING}
T {master, 0.74 mA, 1.42 tail units wide,
so the ISWING line sits where the
bias cell's taps expect it} -760 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 500 0 0 {name=RP model=rppd spiceprefix=X body=VSS w=1e-6 l=32.4e-6 b=0 m=1}
N -700 470 -700 440 {lab=VCC}
C {lab_pin.sym} -700 440 3 0 {name=l271 sig_type=std_logic lab=VCC}
N -700 530 -700 560 {lab=ISWING}
C {lab_pin.sym} -700 560 1 0 {name=l272 sig_type=std_logic lab=ISWING}
T {8.5 kohm from VCC adds 0.22 mA, 30% of the
master's current. The swing then moves 10% rather
than 15% from 0.52 to 0.60 mA of ISWING, and the
added part rises at the low-resistance corner,
where the back-terminations give less swing per mA} -1000 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 640 0 0 {name=RTD model=rppd spiceprefix=X body=VSS w=1e-6 l=7.6e-6 b=0 m=1}
N 100 610 100 580 {lab=TAIL}
C {lab_pin.sym} 100 580 3 0 {name=l338 sig_type=std_logic lab=TAIL}
N 100 670 100 700 {lab=VSS}
C {lab_pin.sym} 100 700 1 0 {name=l339 sig_type=std_logic lab=VSS}
T {2 kohm: with the tail off, TAIL
would float to 1.33 V at fast_hot,
over MST's lv rating} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 640 0 0 {name=RTF model=rppd spiceprefix=X body=VSS w=1e-6 l=76.65e-6 b=0 m=1}
N 300 610 300 580 {lab=TAIL}
C {lab_pin.sym} 300 580 3 0 {name=l273 sig_type=std_logic lab=TAIL}
N 300 670 300 700 {lab=TF}
C {lab_pin.sym} 300 700 1 0 {name=l274 sig_type=std_logic lab=TF}
C {sg13g2_pr/cap_cmim.sym} 450 640 0 0 {name=CTF model=cap_cmim spiceprefix=X w=36.5e-6 l=36.5e-6 m=1}
N 450 610 450 580 {lab=TF}
C {lab_pin.sym} 450 580 3 0 {name=l275 sig_type=std_logic lab=TF}
N 450 670 450 700 {lab=VSS}
C {lab_pin.sym} 450 700 1 0 {name=l276 sig_type=std_logic lab=VSS}
T {20 kohm and 2 pF: the level-shift
sinks see the tail's average, not
its dip at each crossing} 250 520 0 0 0.2 0.2 {}
T {tail held off until VCASH is up} 900 520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1000 640 0 0 {name=RGK1 model=rppd spiceprefix=X body=VSS w=1e-6 l=179.4e-6 b=0 m=1}
N 1000 610 1000 580 {lab=VCASH}
C {lab_pin.sym} 1000 580 3 0 {name=l277 sig_type=std_logic lab=VCASH}
N 1000 670 1000 700 {lab=GB}
C {lab_pin.sym} 1000 700 1 0 {name=l278 sig_type=std_logic lab=GB}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=RGK2 model=rppd spiceprefix=X body=VSS w=1e-6 l=76.65e-6 b=0 m=1}
N 1000 770 1000 740 {lab=GB}
C {lab_pin.sym} 1000 740 3 0 {name=l279 sig_type=std_logic lab=GB}
N 1000 830 1000 860 {lab=VSS}
C {lab_pin.sym} 1000 860 1 0 {name=l280 sig_type=std_logic lab=VSS}
N 1000 670 1000 770 {lab=GB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MG model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.5e-6 ng=1 m=1}
N 1220 690 1220 660 {lab=K}
C {lab_pin.sym} 1220 660 3 0 {name=l281 sig_type=std_logic lab=K}
N 1180 720 1150 720 {lab=GB}
C {lab_pin.sym} 1150 720 0 0 {name=l282 sig_type=std_logic lab=GB}
N 1220 750 1220 780 {lab=GS}
C {lab_pin.sym} 1220 780 1 0 {name=l283 sig_type=std_logic lab=GS}
C {lab_pin.sym} 1220 720 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 860 0 0 {name=MGN model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.5e-6 ng=1 m=1}
N 1220 830 1220 800 {lab=GS}
C {lab_pin.sym} 1220 800 3 0 {name=l285 sig_type=std_logic lab=GS}
N 1180 860 1150 860 {lab=NB}
C {lab_pin.sym} 1150 860 0 0 {name=l286 sig_type=std_logic lab=NB}
N 1220 890 1220 920 {lab=GT}
C {lab_pin.sym} 1220 920 1 0 {name=l287 sig_type=std_logic lab=GT}
C {lab_pin.sym} 1220 860 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MGV model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.5e-6 ng=1 m=1}
N 1220 970 1220 940 {lab=GT}
C {lab_pin.sym} 1220 940 3 0 {name=l289 sig_type=std_logic lab=GT}
N 1180 1000 1150 1000 {lab=GVB}
C {lab_pin.sym} 1150 1000 0 0 {name=l290 sig_type=std_logic lab=GVB}
N 1220 1030 1220 1060 {lab=VSS}
C {lab_pin.sym} 1220 1060 1 0 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1060 1000 3 0 {name=RGV1 model=rppd spiceprefix=X body=VSS w=1e-6 l=38.2e-6 b=0 m=1}
N 1030 1000 1000 1000 {lab=VBN}
C {lab_pin.sym} 1000 1000 0 0 {name=l293 sig_type=std_logic lab=VBN}
N 1090 1000 1120 1000 {lab=GVB}
C {lab_pin.sym} 1120 1000 0 1 {name=l294 sig_type=std_logic lab=GVB}
N 1120 1000 1180 1000 {lab=GVB}
C {sg13g2_pr/rppd.sym} 1150 1100 0 0 {name=RGV2 model=rppd spiceprefix=X body=VSS w=1e-6 l=153.6e-6 b=0 m=1}
N 1150 1070 1150 1040 {lab=GVB}
C {lab_pin.sym} 1150 1040 3 0 {name=l295 sig_type=std_logic lab=GVB}
N 1150 1130 1150 1160 {lab=VSS}
C {lab_pin.sym} 1150 1160 1 0 {name=l296 sig_type=std_logic lab=VSS}
T {VBN reaches 1.39 V in a 10 ns ramp, so MGV
sees it through 10k/40k. An npn here stalled
ngspice at the first time point.} 760 1060 0 0 0.2 0.2 {}
T {MGN is ten NB units, 0.5 mA against 95 uA from RK,
so K sits near VSS and MKILL passes no current.
K falls only when VCASH, NB and VBN are all up,
so RP cannot run the tail with IREF missing,
and the VCASH sinks can run as soon as it starts} 1250 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RK model=rppd spiceprefix=X body=VSS w=1e-6 l=76.65e-6 b=0 m=1}
N 1400 570 1400 540 {lab=VCC}
C {lab_pin.sym} 1400 540 3 0 {name=l297 sig_type=std_logic lab=VCC}
N 1400 630 1400 660 {lab=K}
C {lab_pin.sym} 1400 660 1 0 {name=l298 sig_type=std_logic lab=K}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=MKC model=sg13_lv_nmos spiceprefix=X w=2e-6 l=0.5e-6 ng=1 m=1}
N 1620 690 1620 660 {lab=K}
C {lab_pin.sym} 1620 660 3 0 {name=l299 sig_type=std_logic lab=K}
N 1620 750 1620 780 {lab=VSS}
C {lab_pin.sym} 1620 780 1 0 {name=l300 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 720 0 1 {name=l301 sig_type=std_logic lab=VSS}
N 1580 720 1560 720 {lab=K}
N 1560 720 1560 660 {lab=K}
N 1560 660 1620 660 {lab=K}
N 1620 660 1620 690 {lab=K}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 720 0 0 {name=MKILL model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.13e-6 ng=2 m=1}
N 1820 690 1820 660 {lab=ISWING}
C {lab_pin.sym} 1820 660 3 0 {name=l302 sig_type=std_logic lab=ISWING}
N 1780 720 1750 720 {lab=K}
C {lab_pin.sym} 1750 720 0 0 {name=l303 sig_type=std_logic lab=K}
N 1820 750 1820 780 {lab=VSS}
C {lab_pin.sym} 1820 780 1 0 {name=l304 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 720 0 1 {name=l305 sig_type=std_logic lab=VSS}
T {takes all of ISWING and RP
with K at a diode drop} 1850 640 0 0 0.2 0.2 {}
T {With VCCO at zero the cascodes cannot take the tail current, which would then
enter through the pair's bases, so MKILL shunts ISWING until VCASH passes
about 1.6 V. The 47k/20k divider keeps GB
under 1.32 V with VCASH at VCCO. K is a diode drop from VCC through 20 kohm, safe for lv gates.} 1100 1160 0 0 0.2 0.2 {}
T {follower and sinks, N side} 3700 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 4000 -300 3 0 {name=RBN model=rppd spiceprefix=X body=VSS w=8e-6 l=0.5e-6 b=0 m=1}
N 4030 -300 4060 -300 {lab=INN}
C {lab_pin.sym} 4060 -300 0 1 {name=l306 sig_type=std_logic lab=INN}
C {sg13g2_pr/npn13G2.sym} 3880 -300 0 1 {name=QFN model=npn13G2 spiceprefix=X Nx=10}
N 3860 -330 3860 -360 {lab=VCC}
C {lab_pin.sym} 3860 -360 3 0 {name=l307 sig_type=std_logic lab=VCC}
N 3860 -270 3860 -240 {lab=FN}
C {lab_pin.sym} 3860 -240 1 0 {name=l308 sig_type=std_logic lab=FN}
C {lab_pin.sym} 3860 -300 0 0 {name=l309 sig_type=std_logic lab=VSS}
N 3900 -300 3970 -300 {lab=BN}
C {lab_pin.sym} 3940 -300 3 0 {name=l310 sig_type=std_logic lab=BN}
C {sg13g2_pr/rppd.sym} 4200 -50 0 0 {name=RBFN model=rppd spiceprefix=X body=VSS w=1e-6 l=7.0e-6 b=0 m=1}
N 4200 -80 4200 -110 {lab=FN}
C {lab_pin.sym} 4200 -110 3 0 {name=l311 sig_type=std_logic lab=FN}
N 4200 -20 4200 10 {lab=VSS}
C {lab_pin.sym} 4200 10 1 0 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 4000 -50 0 0 {name=RCN1 model=rppd spiceprefix=X body=VSS w=10e-6 l=1.655e-6 b=0 m=1}
N 4000 -80 4000 -110 {lab=FN}
C {lab_pin.sym} 4000 -110 3 0 {name=l313 sig_type=std_logic lab=FN}
C {sg13g2_pr/npn13G2.sym} 4020 60 0 1 {name=QSN1 model=npn13G2 spiceprefix=X Nx=6}
N 4040 60 4070 60 {lab=VBN}
C {lab_pin.sym} 4070 60 0 1 {name=l314 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4000 60 0 0 {name=l315 sig_type=std_logic lab=VSS}
N 4000 30 4000 -20 {lab=CN1}
C {lab_pin.sym} 4000 5 0 0 {name=l316 sig_type=std_logic lab=CN1}
C {sg13g2_pr/rppd.sym} 4000 170 0 0 {name=RSN1 model=rppd spiceprefix=X body=VSS w=4.5e-6 l=0.884e-6 b=0 m=1}
N 4000 200 4000 230 {lab=VSS}
C {lab_pin.sym} 4000 230 1 0 {name=l317 sig_type=std_logic lab=VSS}
N 4000 90 4000 140 {lab=EN1}
C {lab_pin.sym} 4000 115 0 0 {name=l318 sig_type=std_logic lab=EN1}
C {sg13g2_pr/rppd.sym} 3800 -50 0 0 {name=RCN2 model=rppd spiceprefix=X body=VSS w=10e-6 l=1.655e-6 b=0 m=1}
N 3800 -80 3800 -110 {lab=FN}
C {lab_pin.sym} 3800 -110 3 0 {name=l319 sig_type=std_logic lab=FN}
C {sg13g2_pr/npn13G2.sym} 3820 60 0 1 {name=QSN2 model=npn13G2 spiceprefix=X Nx=6}
N 3840 60 3870 60 {lab=VBN}
C {lab_pin.sym} 3870 60 0 1 {name=l320 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3800 60 0 0 {name=l321 sig_type=std_logic lab=VSS}
N 3800 30 3800 -20 {lab=CN2}
C {lab_pin.sym} 3800 5 0 0 {name=l322 sig_type=std_logic lab=CN2}
C {sg13g2_pr/rppd.sym} 3800 170 0 0 {name=RSN2 model=rppd spiceprefix=X body=VSS w=4.5e-6 l=0.884e-6 b=0 m=1}
N 3800 200 3800 230 {lab=VSS}
C {lab_pin.sym} 3800 230 1 0 {name=l323 sig_type=std_logic lab=VSS}
N 3800 90 3800 140 {lab=EN2}
C {lab_pin.sym} 3800 115 0 0 {name=l324 sig_type=std_logic lab=EN2}
T {as on the P side} 3700 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 -200 0 0 {name=RLSN model=rppd spiceprefix=X body=VSS w=4e-6 l=2.04e-6 b=0 m=1}
N 2500 -230 2500 -260 {lab=FN}
C {lab_pin.sym} 2500 -260 3 0 {name=l325 sig_type=std_logic lab=FN}
N 2500 -170 2500 -140 {lab=PBN}
C {lab_pin.sym} 2500 -140 1 0 {name=l326 sig_type=std_logic lab=PBN}
C {sg13g2_pr/cap_cmim.sym} 2400 -200 0 0 {name=CLSN model=cap_cmim spiceprefix=X w=51.6e-6 l=51.6e-6 m=1}
N 2400 -230 2400 -260 {lab=FN}
C {lab_pin.sym} 2400 -260 3 0 {name=l327 sig_type=std_logic lab=FN}
N 2400 -170 2400 -140 {lab=PBN}
C {lab_pin.sym} 2400 -140 1 0 {name=l328 sig_type=std_logic lab=PBN}
C {sg13g2_pr/rppd.sym} 2500 -60 0 0 {name=RLCN model=rppd spiceprefix=X body=VSS w=4e-6 l=1.27e-6 b=0 m=1}
N 2500 -90 2500 -120 {lab=PBN}
C {lab_pin.sym} 2500 -120 3 0 {name=l329 sig_type=std_logic lab=PBN}
C {sg13g2_pr/npn13G2.sym} 2520 40 0 1 {name=QLCN model=npn13G2 spiceprefix=X Nx=2}
N 2540 40 2570 40 {lab=VBN}
C {lab_pin.sym} 2570 40 0 1 {name=l330 sig_type=std_logic lab=VBN}
N 2500 70 2500 100 {lab=LSN}
C {lab_pin.sym} 2500 100 1 0 {name=l331 sig_type=std_logic lab=LSN}
C {lab_pin.sym} 2500 40 0 0 {name=l332 sig_type=std_logic lab=VSS}
N 2500 -30 2500 10 {lab=LCN}
C {lab_pin.sym} 2500 -10 0 0 {name=l333 sig_type=std_logic lab=LCN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 200 0 1 {name=MLSN model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.5e-6 ng=10 m=20}
N 2500 170 2500 140 {lab=LSN}
C {lab_pin.sym} 2500 140 3 0 {name=l334 sig_type=std_logic lab=LSN}
N 2540 200 2570 200 {lab=TF}
C {lab_pin.sym} 2570 200 0 1 {name=l335 sig_type=std_logic lab=TF}
N 2500 230 2500 260 {lab=VSS}
C {lab_pin.sym} 2500 260 1 0 {name=l336 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 200 0 0 {name=l337 sig_type=std_logic lab=VSS}
T {as RLSP, CLSP, RLCP, QLCP, MLSP} 2300 280 0 0 0.2 0.2 {}
