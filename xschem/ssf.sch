v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -60 -720 0 1 {name=p1 lab=VIN}
C {iopin.sym} -60 -140 0 1 {name=p2 lab=VSS}
C {ipin.sym} 2000 -390 0 0 {name=p3 lab=VG}
C {iopin.sym} 2700 -450 0 0 {name=p4 lab=VOUT}
C {opin.sym} 3000 -500 0 0 {name=p5 lab=PG}
C {iopin.sym} 2100 -340 0 0 {name=p6 lab=XD}
C {iopin.sym} 2100 -260 0 0 {name=p7 lab=XS}
C {ipin.sym} 20 -540 0 0 {name=p8 lab=IBS}
C {ipin.sym} 160 -380 0 0 {name=p9 lab=IBN}
C {ipin.sym} 540 -350 0 1 {name=p10 lab=BYP}
C {ipin.sym} 540 -510 0 1 {name=p11 lab=BYPB}
N -60 -720 3250 -720 {}
N -60 -140 3250 -140 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -640 0 0 {name=MPD l=4u w=4u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
N 100 -640 100 -670 {}
N 100 -670 100 -720 {}
N 60 -640 60 -580 {}
N 60 -580 100 -580 {}
N 100 -610 100 -580 {}
N 100 -580 100 -540 {}
N 20 -540 100 -540 {}
N 100 -540 300 -540 {}
N 300 -540 440 -540 {}
T {VIN diode, six units at 4 uA
one unit is 0.67 uA} 200 -668 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 300 -510 0 1 {name=RFP w=0.5u l=3676u model=rhigh body=VIN spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -510 2 0 {name=MSWP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -510 0 0 {name=l1 sig_type=std_logic lab=VIN}
N 540 -510 480 -510 {}
N 300 -480 300 -450 {}
N 300 -450 440 -450 {}
N 440 -450 720 -450 {}
N 720 -450 860 -450 {}
N 860 -450 860 -640 {}
N 860 -640 910 -640 {}
N 440 -480 440 -450 {}
C {lab_pin.sym} 440 -450 0 1 {name=l2 sig_type=std_logic lab=IBSF}
C {sg13g2_pr/cap_cmim.sym} 720 -480 2 0 {name=CFP model=cap_cmim w=63u l=63u m=4 spiceprefix=X}
N 720 -510 720 -720 {}
T {10 Mohm, with CFP a 0.7 kHz pole
keeps ldo_bias noise out of I_P} 285 -580 0 1 0.15 0.15 {}
T {bypass while BYP; the NMOS MSWQ
conducts where MSWP cannot at slow_cold} 600 -560 0 0 0.15 0.15 {}
T {24 pF, four units} 735 -545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 590 -495 0 0 {name=MSWQ l=0.5u w=4u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 610 -525 0 1 {name=l3 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 610 -465 0 1 {name=l4 sig_type=std_logic lab=IBSF}
C {lab_pin.sym} 570 -495 0 0 {name=l5 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 610 -495 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 300 -350 0 1 {name=RFN w=0.5u l=3676u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -350 0 1 {name=MSWN l=0.5u w=4u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -350 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 540 -350 480 -350 {}
N 160 -380 300 -380 {}
N 300 -380 440 -380 {}
N 300 -320 300 -290 {}
N 300 -290 440 -290 {}
N 440 -290 720 -290 {}
N 440 -320 440 -290 {}
C {lab_pin.sym} 440 -290 0 1 {name=l8 sig_type=std_logic lab=IBNF}
C {sg13g2_pr/cap_cmim.sym} 720 -260 0 0 {name=CFN model=cap_cmim w=63u l=63u m=4 spiceprefix=X}
N 720 -230 720 -140 {}
T {as RFP, for Ib} 285 -420 0 1 0.15 0.15 {}
T {24 pF, four units} 820 -240 0 0 0.15 0.15 {}
T {bypass while BYP
the line settles at start-up} 600 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 930 -640 0 0 {name=MPR l=4u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
N 950 -640 950 -670 {}
N 950 -670 950 -720 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 970 -390 0 1 {name=MCR l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 950 -390 0 0 {name=l9 sig_type=std_logic lab=VSS}
N 950 -610 950 -450 {}
N 950 -450 950 -420 {}
N 990 -390 1030 -390 {}
N 1030 -390 1610 -390 {}
N 1030 -390 1030 -450 {}
N 1030 -450 950 -450 {}
C {lab_pin.sym} 1100 -390 0 1 {name=l10 sig_type=std_logic lab=VBCG}
C {sg13g2_pr/rppd.sym} 950 -210 0 0 {name=RX w=0.5u l=216u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 950 -360 950 -240 {}
C {lab_pin.sym} 950 -300 0 0 {name=l11 sig_type=std_logic lab=SR}
N 950 -180 950 -140 {}
T {four units (2.67 uA)} 1050 -668 0 0 0.15 0.15 {}
T {replica of MCG at 2.67 uA} 850 -418 0 1 0.15 0.15 {}
T {216 um (0.3 V) puts X
about 0.25 V up} 1090 -238 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -640 0 0 {name=MR1 l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1300 -640 1300 -670 {}
N 1300 -670 1300 -720 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -540 0 0 {name=C1 model=cap_cmim w=65u l=65u m=1 spiceprefix=X}
N 1300 -610 1300 -570 {}
C {lab_pin.sym} 1300 -590 0 0 {name=l12 sig_type=std_logic lab=N1}
N 1260 -640 1220 -640 {}
N 1220 -640 1220 -500 {}
N 1220 -500 1300 -500 {}
N 1300 -500 1650 -500 {}
N 1650 -500 2900 -500 {}
N 2900 -500 3000 -500 {}
N 1300 -510 1300 -500 {}
T {r1, 1/100 of the pass device in triode
about 30 kohm at 0.1 mA} 1400 -668 0 0 0.15 0.15 {}
T {c1, 6.3 pF} 1400 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1630 -640 0 0 {name=MPL l=4u w=4u ng=1 m=28 model=sg13_hv_pmos spiceprefix=X}
N 1650 -640 1650 -670 {}
N 1650 -670 1650 -720 {}
C {lab_pin.sym} 1610 -640 0 0 {name=l13 sig_type=std_logic lab=IBSF}
C {sg13g2_pr/sg13_hv_nmos.sym} 1630 -390 0 0 {name=MCG l=1u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1650 -390 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 1650 -610 1650 -500 {}
N 1650 -500 1650 -420 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1630 -230 0 0 {name=MSK l=4u w=2u ng=1 m=60 model=sg13_hv_nmos spiceprefix=X}
N 1650 -230 1650 -200 {}
N 1650 -200 1650 -140 {}
C {lab_pin.sym} 1610 -230 0 0 {name=l15 sig_type=std_logic lab=IBNF}
N 1650 -360 1650 -300 {}
N 1650 -300 1650 -260 {}
T {I_P, 28 units (18.7 uA), also the pull-up
long L for output resistance at PG} 1750 -668 0 0 0.15 0.15 {}
T {common gate into PG, 18.7 uA
near the replica's current density} 1750 -418 0 0 0.15 0.15 {}
T {sink at X, 60 units (Ib = 40 uA)} 1750 -258 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -390 0 0 {name=M1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2100 -390 2100 -420 {}
N 2100 -420 2100 -450 {}
N 2100 -450 2550 -450 {}
N 2550 -450 2700 -450 {}
N 2000 -390 2060 -390 {}
N 2100 -360 2100 -340 {}
N 1650 -300 2100 -300 {}
N 2100 -300 2550 -300 {}
N 2100 -300 2100 -260 {}
T {follower, well on VOUT (no body effect)
I1 = 21 uA, moderate inversion, gm1 about 300 uS} 2200 -418 0 0 0.15 0.15 {}
T {XD joins XS in the macro} 2160 -318 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2550 -330 2 1 {name=RD w=1u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2550 -410 2 0 {name=CD model=cap_cmim w=70u l=70u m=4 spiceprefix=X}
N 2550 -360 2550 -380 {}
C {lab_pin.sym} 2550 -370 0 0 {name=l16 sig_type=std_logic lab=XD2}
N 2550 -440 2550 -450 {}
T {fast path down, 29 pF in four units} 2450 -440 0 1 0.15 0.15 {}
T {1.6 kohm damps CD
with X and PG near 8 MHz} 2690 -345 0 0 0.15 0.15 {}
