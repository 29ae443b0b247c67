v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 -640 0 1 {name=p1 lab=VIN}
C {iopin.sym} -40 140 0 1 {name=p2 lab=VSS}
C {ipin.sym} 2550 -290 0 0 {name=p3 lab=VH}
C {ipin.sym} 3250 -290 0 1 {name=p4 lab=VFB}
C {opin.sym} 4300 -170 0 0 {name=p5 lab=VG}
C {ipin.sym} 20 -100 0 0 {name=p6 lab=IBEA}
C {ipin.sym} 600 -60 0 0 {name=p7 lab=BYP}
C {ipin.sym} 850 -60 0 0 {name=p8 lab=BYPB}
C {opin.sym} 440 -160 0 0 {name=p9 lab=IBS}
N -40 -640 3650 -640 {}
N -40 140 4150 140 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 40 0 0 {name=MB0 l=4u w=2u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
N 100 40 100 70 {}
N 100 70 100 140 {}
N 60 40 60 -20 {}
N 60 -20 100 -20 {}
N 100 10 100 -20 {}
N 100 -20 100 -100 {}
N 20 -100 100 -100 {}
T {IBEA diode of six units
one unit mirrors 0.67 uA
long L for matching} 200 12 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 40 0 0 {name=MBS l=4u w=2u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
N 400 40 400 70 {}
N 400 70 400 140 {}
C {lab_pin.sym} 360 40 0 0 {name=l1 sig_type=std_logic lab=IBEA}
N 400 10 400 -160 {}
N 400 -160 440 -160 {}
T {SSF bias, six units (4 uA)} 500 12 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -60 0 0 {name=MSWT l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 -60 660 -60 {}
C {lab_pin.sym} 700 -60 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 700 -30 700 0 {}
C {lab_pin.sym} 700 0 0 1 {name=l3 sig_type=std_logic lab=IBEA}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 -60 0 0 {name=MOFT l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 850 -60 910 -60 {}
N 950 -60 950 -30 {}
N 950 -30 950 140 {}
N 700 -90 700 -150 {}
N 700 -150 950 -150 {}
N 950 -150 950 -90 {}
C {lab_pin.sym} 950 -150 0 1 {name=l4 sig_type=std_logic lab=TBG}
T {boost tail gate
on IBEA while BYP} 800 -20 0 0 0.15 0.15 {}
T {holds the boost tail
off after start-up} 1050 -88 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1230 -460 0 0 {name=MPBB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1250 -460 1250 -490 {}
N 1250 -490 1250 -640 {}
N 1210 -460 1210 -400 {}
N 1210 -400 1250 -400 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1230 -60 0 0 {name=MBB l=4u w=2u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
N 1250 -430 1250 -400 {}
N 1250 -400 1250 -90 {}
C {lab_pin.sym} 1250 -250 0 1 {name=l5 sig_type=std_logic lab=BPB}
C {lab_pin.sym} 1210 -60 0 0 {name=l6 sig_type=std_logic lab=IBEA}
C {lab_pin.sym} 1250 -60 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1230 40 0 0 {name=MSWB l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1250 -30 1250 10 {}
C {lab_pin.sym} 1250 -10 0 0 {name=l8 sig_type=std_logic lab=BBS}
C {lab_pin.sym} 1210 40 0 0 {name=l9 sig_type=std_logic lab=BYP}
N 1250 40 1250 70 {}
N 1250 70 1250 140 {}
T {boost source diode} 1350 -488 0 0 0.15 0.15 {}
T {boost bias, six units (4 uA)} 1350 -88 0 0 0.15 0.15 {}
T {switch in the bias branch, not
in a drain, so no node floats
once BYP falls} 1350 12 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1550 -560 0 1 {name=RC w=0.5u l=650u model=rppd body=VIN spiceprefix=X b=0 m=1}
N 1550 -590 1550 -640 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1570 -290 0 1 {name=MPC l=2u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
N 1550 -530 1550 -320 {}
C {lab_pin.sym} 1550 -420 0 0 {name=l10 sig_type=std_logic lab=SC}
C {lab_pin.sym} 1550 -290 0 0 {name=l11 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1530 40 0 0 {name=MBC l=4u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
N 1550 40 1550 70 {}
N 1550 70 1550 140 {}
C {lab_pin.sym} 1510 40 0 0 {name=l12 sig_type=std_logic lab=IBEA}
N 1550 -260 1550 -230 {}
N 1550 -230 1550 10 {}
C {lab_pin.sym} 1550 -100 0 1 {name=l13 sig_type=std_logic lab=BPC}
T {650 um (0.45 V) puts F1 and F2
0.1 V below the folds' drop} 1410 -588 0 1 0.15 0.15 {}
T {diode twice M5} 1450 -318 0 1 0.15 0.15 {}
T {two units} 1650 12 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1850 -560 0 0 {name=RF w=0.5u l=1000u model=rppd body=VIN spiceprefix=X b=0 m=1}
N 1850 -590 1850 -640 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1870 -460 0 1 {name=MPF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1850 -530 1850 -490 {}
C {lab_pin.sym} 1850 -510 0 0 {name=l14 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1850 -460 0 0 {name=l15 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1830 40 0 0 {name=MBF l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1850 40 1850 70 {}
N 1850 70 1850 140 {}
C {lab_pin.sym} 1810 40 0 0 {name=l16 sig_type=std_logic lab=IBEA}
N 1850 -430 1850 -400 {}
N 1850 -400 1850 10 {}
C {lab_pin.sym} 1850 -100 0 1 {name=l17 sig_type=std_logic lab=BPF}
T {as R3} 1990 -588 0 0 0.15 0.15 {}
T {replica of M3} 1750 -488 0 1 0.15 0.15 {}
T {one unit} 1950 12 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2150 -590 0 0 {name=R3 w=0.5u l=1000u model=rppd body=VIN spiceprefix=X b=0 m=1}
N 2150 -620 2150 -640 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2130 -460 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2150 -560 2150 -490 {}
C {lab_pin.sym} 2150 -500 0 0 {name=l18 sig_type=std_logic lab=S3}
C {lab_pin.sym} 2150 -460 0 1 {name=l19 sig_type=std_logic lab=VIN}
N 1890 -460 1930 -460 {}
N 1930 -460 2110 -460 {}
N 1930 -460 1930 -400 {}
N 1930 -400 1850 -400 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2130 -290 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2150 -290 0 1 {name=l20 sig_type=std_logic lab=VIN}
N 2150 -430 2150 -380 {}
N 2150 -380 2150 -320 {}
N 1590 -290 1630 -290 {}
N 1630 -290 2110 -290 {}
N 1630 -290 1630 -230 {}
N 1630 -230 1550 -230 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2170 -60 0 1 {name=M9 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2150 -60 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 2150 -260 2150 -120 {}
N 2150 -120 2150 -90 {}
N 2190 -60 2190 -120 {}
N 2190 -120 2150 -120 {}
C {lab_pin.sym} 2150 -180 0 0 {name=l22 sig_type=std_logic lab=XM}
C {sg13g2_pr/rppd.sym} 2150 40 0 0 {name=R9 w=0.5u l=690u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2150 -30 2150 -10 {}
N 2150 -10 2150 10 {}
C {lab_pin.sym} 2150 -10 0 0 {name=l23 sig_type=std_logic lab=S9}
N 2150 70 2150 140 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 20 0 0 {name=MSW9 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2150 -10 2400 -10 {}
C {lab_pin.sym} 2360 20 0 0 {name=l24 sig_type=std_logic lab=BYP}
N 2400 20 2400 50 {}
N 2400 50 2400 140 {}
T {shorts R9 while BYP, when
the mirror carries 2.3 uA} 2500 -8 0 0 0.15 0.15 {}
T {1 Mohm (0.35 V), noise current
a third of the pair's} 2290 -618 0 0 0.15 0.15 {}
T {fold source, one unit
R3 cuts its flicker about 100 times} 2250 -488 0 0 0.15 0.15 {}
T {cascode, 0.33 uA, weak inversion
with 0.1 V of saturation} 2250 -318 0 0 0.15 0.15 {}
T {bottom mirror, 0.33 uA} 2250 -88 0 0 0.15 0.15 {}
T {690 um (0.12 V), noise current 4kT/R
and VG still reaches 0.25 V} 2120 50 0 1 0.15 0.15 {}
N 2150 -380 2650 -380 {}
N 3150 -380 3650 -380 {}
C {lab_pin.sym} 2150 -380 0 1 {name=l25 sig_type=std_logic lab=F1}
C {lab_pin.sym} 3650 -380 0 0 {name=l26 sig_type=std_logic lab=F2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2630 -460 0 0 {name=MPB3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2650 -460 2650 -490 {}
N 2650 -490 2650 -640 {}
C {lab_pin.sym} 2610 -460 0 0 {name=l27 sig_type=std_logic lab=BPB}
N 2650 -430 2650 -380 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3170 -460 0 1 {name=MPB4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3150 -460 3150 -490 {}
N 3150 -490 3150 -640 {}
C {lab_pin.sym} 3190 -460 0 1 {name=l28 sig_type=std_logic lab=BPB}
N 3150 -430 3150 -380 {}
T {4 uA into F1 while BYP} 2750 -488 0 0 0.15 0.15 {}
T {4 uA into F2 while BYP} 3050 -488 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2630 -290 0 0 {name=M1 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3170 -290 0 1 {name=M2 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2550 -290 2610 -290 {}
N 3190 -290 3250 -290 {}
C {lab_pin.sym} 2650 -290 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3150 -290 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 2650 -320 2650 -380 {}
N 3150 -320 3150 -380 {}
N 2650 -260 2650 -220 {}
N 2650 -220 2800 -220 {}
N 2800 -220 3000 -220 {}
N 3000 -220 3150 -220 {}
N 3150 -260 3150 -220 {}
C {lab_pin.sym} 2800 -220 0 1 {name=l31 sig_type=std_logic lab=TAIL}
T {weak inversion (IC 0.1) for gm/I
160 um2 keeps flicker under the white floor
four fingers for common centroid} 2750 -318 0 0 0.15 0.15 {}
T {as M1} 3050 -318 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 -150 0 0 {name=MT l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2800 -180 2800 -220 {}
C {lab_pin.sym} 2760 -150 0 0 {name=l32 sig_type=std_logic lab=IBEA}
N 2800 -150 2800 -120 {}
N 2800 -120 2800 140 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 -150 0 1 {name=MTB l=4u w=2u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
N 3000 -180 3000 -220 {}
C {lab_pin.sym} 3040 -150 0 1 {name=l33 sig_type=std_logic lab=TBG}
N 3000 -150 3000 -120 {}
N 3000 -120 3000 140 {}
T {tail, one unit (0.67 uA)} 2700 -178 0 1 0.15 0.15 {}
T {boost tail, six units (4 uA), so the tail
never exceeds one fold's current} 3100 -178 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3650 -590 0 0 {name=R4 w=0.5u l=1000u model=rppd body=VIN spiceprefix=X b=0 m=1}
N 3650 -620 3650 -640 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3670 -460 0 1 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3650 -560 3650 -490 {}
C {lab_pin.sym} 3650 -500 0 1 {name=l34 sig_type=std_logic lab=S4}
C {lab_pin.sym} 3650 -460 0 0 {name=l35 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3690 -460 0 1 {name=l36 sig_type=std_logic lab=BPF}
C {sg13g2_pr/sg13_hv_pmos.sym} 3670 -290 0 1 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3650 -290 0 0 {name=l37 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3690 -290 0 1 {name=l38 sig_type=std_logic lab=BPC}
N 3650 -430 3650 -380 {}
N 3650 -380 3650 -320 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3630 -60 0 0 {name=M10 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3650 -60 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3610 -60 0 0 {name=l40 sig_type=std_logic lab=XM}
N 3650 -260 3650 -170 {}
N 3650 -170 3650 -90 {}
C {sg13g2_pr/rppd.sym} 3650 40 0 0 {name=R10 w=0.5u l=690u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3650 -30 3650 -10 {}
N 3650 -10 3650 10 {}
C {lab_pin.sym} 3650 -10 0 1 {name=l41 sig_type=std_logic lab=S10}
N 3650 70 3650 140 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3420 20 0 1 {name=MSW10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3650 -10 3400 -10 {}
C {lab_pin.sym} 3440 20 0 1 {name=l42 sig_type=std_logic lab=BYP}
N 3400 20 3400 50 {}
N 3400 50 3400 140 {}
T {as MSW9} 3300 -8 0 1 0.15 0.15 {}
T {as R3} 3790 -618 0 0 0.15 0.15 {}
T {as M3} 3550 -488 0 1 0.15 0.15 {}
T {as M5} 3550 -318 0 1 0.15 0.15 {}
T {as M9} 3750 -88 0 0 0.15 0.15 {}
T {as R9} 3790 12 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4150 -10 0 0 {name=CVG model=cap_cmim w=100u l=50u m=12 spiceprefix=X}
N 3650 -170 4150 -170 {}
N 4150 -170 4300 -170 {}
N 4150 -170 4150 -40 {}
N 4150 20 4150 140 {}
T {dominant pole, about 90 pF in twelve units
CVG sets the noise (2.2 kT/CVG)} 4260 -38 0 0 0.15 0.15 {}
