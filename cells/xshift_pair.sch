v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Crossing-shift pair, cascoded into the middle limiter's loads} -260 -420 0 0 0.4 0.4 {}
T {QDP, QDN on VCAS hold the pair
one Vbe under VCAS, so its Vce
stays under 1.6 V at 2.625 V
and -40 C, and the data swing
at the middle loads no longer
reaches it} -230 -170 0 0 0.2 0.2 {}
T {0.75 mA per device at neutral} -230 -30 0 0 0.2 0.2 {}
T {67 ohm each, so the control
steers nearly the whole tail
within 0.2 V} -230 40 0 0 0.2 0.2 {}
T {1.5 mA as three VBN units, 75 mV
at full steer into the 50 ohm loads.
2 mA lost the chain's operating
point at fast_hot} -230 180 0 0 0.2 0.2 {}
T {400/3 ohm} 150 250 0 0 0.2 0.2 {}
T {same as QDP} 560 -160 0 0 0.2 0.2 {}
T {same as QP} 560 -20 0 0 0.2 0.2 {}
T {same as REP} 500 50 0 0 0.2 0.2 {}
T {wiring estimates, open for LVS} 160 -20 0 0 0.2 0.2 {}
N 20 -210 20 -280 {lab=OUTN}
N 20 -280 640 -280 {lab=OUTN}
N 460 -210 460 -250 {lab=OUTP}
N 460 -250 640 -250 {lab=OUTP}
N -260 -180 -20 -180 {lab=VCAS}
N 500 -180 540 -180 {lab=VCAS}
N -260 -40 -20 -40 {lab=XCP}
N 500 -40 540 -40 {lab=XCN}
N 20 -150 20 -100 {lab=CP}
N 20 -100 20 -70 {lab=CP}
N 20 -100 140 -100 {lab=CP}
N 460 -150 460 -100 {lab=CN}
N 460 -100 460 -70 {lab=CN}
N 460 -100 340 -100 {lab=CN}
N 20 -180 100 -180 {lab=VSS}
N 20 -40 140 -40 {lab=VSS}
N 460 -180 380 -180 {lab=VSS}
N 460 -40 340 -40 {lab=VSS}
N 20 -10 20 30 {lab=EP}
N 460 -10 460 30 {lab=EN}
N 20 90 20 110 {lab=ETAIL}
N 20 110 240 110 {lab=ETAIL}
N 460 90 460 110 {lab=ETAIL}
N 460 110 240 110 {lab=ETAIL}
N 240 110 240 140 {lab=ETAIL}
N -260 170 200 170 {lab=VBN}
N 240 170 320 170 {lab=VSS}
N 240 200 240 230 {lab=ES}
N 240 290 240 320 {lab=VSS}
N -260 320 240 320 {lab=VSS}
C {iopin.sym} -260 -320 0 1 {name=p1 lab=VCC}
C {iopin.sym} -260 320 0 1 {name=p2 lab=VSS}
C {iopin.sym} -260 -40 0 1 {name=p3 lab=XCP}
C {iopin.sym} -260 20 0 1 {name=p4 lab=XCN}
C {iopin.sym} 640 -250 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 640 -280 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -260 170 0 1 {name=p7 lab=VBN}
C {iopin.sym} -260 -180 0 1 {name=p8 lab=VCAS}
C {sg13g2_pr/npn13G2.sym} 0 -180 0 0 {name=QDP model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 0 -40 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 20 60 0 0 {name=REP model=rppd spiceprefix=X body=VSS w=3e-6 l=0.5e-6 b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 480 -180 0 1 {name=QDN model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 480 -40 0 1 {name=QN model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 460 60 0 1 {name=REN model=rppd spiceprefix=X body=VSS w=3e-6 l=0.5e-6 b=0 m=1}
C {capa.sym} 140 -70 0 0 {name=Cwcp value=4f m=1 lvs_ignore=open}
C {capa.sym} 340 -70 0 1 {name=Cwcn value=4f m=1 lvs_ignore=open}
C {sg13g2_pr/npn13G2.sym} 220 170 0 0 {name=QTAIL model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/rppd.sym} 240 260 0 0 {name=RTAIL model=rppd spiceprefix=X body=VSS w=3e-6 l=1.27e-6 b=0 m=1}
C {lab_pin.sym} 540 -180 0 1 {name=l1 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 540 -40 0 1 {name=l2 sig_type=std_logic lab=XCN}
C {lab_pin.sym} 100 -180 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 -40 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -180 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -40 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 170 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 90 -100 0 0 {name=l10 sig_type=std_logic lab=CP}
C {lab_wire.sym} 390 -100 0 1 {name=l11 sig_type=std_logic lab=CN}
C {lab_pin.sym} 20 10 0 1 {name=l12 sig_type=std_logic lab=EP}
C {lab_pin.sym} 460 10 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_wire.sym} 140 110 0 0 {name=l14 sig_type=std_logic lab=ETAIL}
C {lab_pin.sym} 240 210 0 1 {name=l15 sig_type=std_logic lab=ES}
