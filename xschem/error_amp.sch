v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p100 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p101 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p102 lab=VOUT}
C {ipin.sym} -200 120 0 0 {name=p103 lab=VFB}
C {ipin.sym} -200 160 0 0 {name=p104 lab=VH}
C {opin.sym} -200 200 0 0 {name=p105 lab=PG}
C {ipin.sym} -200 240 0 0 {name=p106 lab=IBEA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {IBEA diode, 4u/2u: 4 uA sets a reference VGS for every fixed mirror} 180 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 1 {name=p1 sig_type=std_logic lab=IBEA}
C {lab_pin.sym} 180 0 0 0 {name=p2 sig_type=std_logic lab=IBEA}
C {lab_pin.sym} 220 30 0 1 {name=p3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=p4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {adaptive diode, same size as MN0 so the sense current mirrors 1:1} 440 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 -30 0 1 {name=p5 sig_type=std_logic lab=ADP}
C {lab_pin.sym} 440 0 0 0 {name=p6 sig_type=std_logic lab=ADP}
C {lab_pin.sym} 480 30 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 0 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MS l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load sense, pass/500 at the pass device's L, so it carries about I_load/500} 700 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 30 0 1 {name=p9 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 700 0 0 0 {name=p10 sig_type=std_logic lab=PG}
C {lab_pin.sym} 740 -30 0 1 {name=p11 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 740 0 0 1 {name=p12 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 0 0 0 {name=MLIM l=4u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
T {limiter, 4 x 10u/4u: caps the adaptive current near 9 uA, else the gate clamp limit closes a loop with gain near 1} 960 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 30 0 1 {name=p13 sig_type=std_logic lab=ADP}
C {lab_pin.sym} 960 0 0 0 {name=p14 sig_type=std_logic lab=BPF}
C {lab_pin.sym} 1000 -30 0 1 {name=p15 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 1000 0 0 1 {name=p16 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 0 0 0 {name=MM2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink for the limiter reference, mirrored from IBEA} 1220 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 -30 0 1 {name=p17 sig_type=std_logic lab=BPF}
C {lab_pin.sym} 1220 0 0 0 {name=p18 sig_type=std_logic lab=IBEA}
C {lab_pin.sym} 1260 30 0 1 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 0 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPD0 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {limiter reference diode, long for a steady cap} 1480 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 30 0 1 {name=p21 sig_type=std_logic lab=BPF}
C {lab_pin.sym} 1480 0 0 0 {name=p22 sig_type=std_logic lab=BPF}
C {lab_pin.sym} 1520 -30 0 1 {name=p23 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1520 0 0 1 {name=p24 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 0 0 0 {name=MM0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fixed share of the PMOS source bias} 1740 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 -30 0 1 {name=p25 sig_type=std_logic lab=BPS}
C {lab_pin.sym} 1740 0 0 0 {name=p26 sig_type=std_logic lab=IBEA}
C {lab_pin.sym} 1780 30 0 1 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 0 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 0 0 0 {name=MM1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {adaptive share of the PMOS source bias} 2000 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 -30 0 1 {name=p29 sig_type=std_logic lab=BPS}
C {lab_pin.sym} 2000 0 0 0 {name=p30 sig_type=std_logic lab=ADP}
C {lab_pin.sym} 2040 30 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 0 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 220 0 0 {name=MPD1 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS source bias diode, one unit of M3 and M4} 180 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 250 0 1 {name=p33 sig_type=std_logic lab=BPS}
C {lab_pin.sym} 180 220 0 0 {name=p34 sig_type=std_logic lab=BPS}
C {lab_pin.sym} 220 190 0 1 {name=p35 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 220 220 0 1 {name=p36 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 220 0 0 {name=MPC1 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {feeds the NMOS cascode bias stack, scales with the bias current} 440 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 250 0 1 {name=p37 sig_type=std_logic lab=BNC}
C {lab_pin.sym} 440 220 0 0 {name=p38 sig_type=std_logic lab=BPS}
C {lab_pin.sym} 480 190 0 1 {name=p39 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 480 220 0 1 {name=p40 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 220 0 0 {name=MNCA l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {self-cascode top, W/L 2: sets the NMOS cascode gate with the bias} 700 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 190 0 1 {name=p41 sig_type=std_logic lab=BNC}
C {lab_pin.sym} 700 220 0 0 {name=p42 sig_type=std_logic lab=BNC}
C {lab_pin.sym} 740 250 0 1 {name=p43 sig_type=std_logic lab=BNB}
C {lab_pin.sym} 740 220 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 220 0 0 {name=MNCB l=8u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {self-cascode bottom, same L as M9 and M10 so the mirror keeps its VDS} 960 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 190 0 1 {name=p45 sig_type=std_logic lab=BNB}
C {lab_pin.sym} 960 220 0 0 {name=p46 sig_type=std_logic lab=BNC}
C {lab_pin.sym} 1000 250 0 1 {name=p47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 220 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 220 0 0 {name=MM3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fixed share of the PMOS cascode bias} 1220 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 190 0 1 {name=p49 sig_type=std_logic lab=BPC}
C {lab_pin.sym} 1220 220 0 0 {name=p50 sig_type=std_logic lab=IBEA}
C {lab_pin.sym} 1260 250 0 1 {name=p51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 220 0 1 {name=p52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 220 0 0 {name=MM4 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {adaptive share of the PMOS cascode bias} 1480 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 190 0 1 {name=p53 sig_type=std_logic lab=BPC}
C {lab_pin.sym} 1480 220 0 0 {name=p54 sig_type=std_logic lab=ADP}
C {lab_pin.sym} 1520 250 0 1 {name=p55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 220 0 1 {name=p56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 220 0 0 {name=MPCA l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {self-cascode top for the PMOS cascodes} 1740 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 250 0 1 {name=p57 sig_type=std_logic lab=BPC}
C {lab_pin.sym} 1740 220 0 0 {name=p58 sig_type=std_logic lab=BPC}
C {lab_pin.sym} 1780 190 0 1 {name=p59 sig_type=std_logic lab=BPB}
C {lab_pin.sym} 1780 220 0 1 {name=p60 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 220 0 0 {name=MPCB l=4u w=20u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
T {self-cascode bottom, 2 x 20u/4u, same L as M3 and M4} 2000 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 250 0 1 {name=p61 sig_type=std_logic lab=BPB}
C {lab_pin.sym} 2000 220 0 0 {name=p62 sig_type=std_logic lab=BPC}
C {lab_pin.sym} 2040 190 0 1 {name=p63 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2040 220 0 1 {name=p64 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 440 0 0 {name=MT0 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {fixed tail, 2 x 4u/2u: 8 uA} 180 365 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 410 0 1 {name=p65 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 440 0 0 {name=p66 sig_type=std_logic lab=IBEA}
C {lab_pin.sym} 220 470 0 1 {name=p67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 440 0 1 {name=p68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 440 0 0 {name=MT1 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {adaptive tail, twice the sense current} 440 365 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 410 0 1 {name=p69 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 440 440 0 0 {name=p70 sig_type=std_logic lab=ADP}
C {lab_pin.sym} 480 470 0 1 {name=p71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 440 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=M1 l=3u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pair +, VFB: 20u/3u ng=2, long and wide for offset sigma under 2 mV} 700 365 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 410 0 1 {name=p73 sig_type=std_logic lab=F1}
C {lab_pin.sym} 700 440 0 0 {name=p74 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 740 470 0 1 {name=p75 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 740 440 0 1 {name=p76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 440 0 0 {name=M2 l=3u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pair -, VH} 960 365 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 410 0 1 {name=p77 sig_type=std_logic lab=F2}
C {lab_pin.sym} 960 440 0 0 {name=p78 sig_type=std_logic lab=VH}
C {lab_pin.sym} 1000 470 0 1 {name=p79 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1000 440 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 440 0 0 {name=M3 l=4u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
T {folding source, 5 x 20u/4u: five times an input device's current, so M7 and M8 carry four} 1220 365 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 470 0 1 {name=p81 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1220 440 0 0 {name=p82 sig_type=std_logic lab=BPS}
C {lab_pin.sym} 1260 410 0 1 {name=p83 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1260 440 0 1 {name=p84 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 440 0 0 {name=M4 l=4u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
T {folding source, as M3} 1480 365 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 470 0 1 {name=p85 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1480 440 0 0 {name=p86 sig_type=std_logic lab=BPS}
C {lab_pin.sym} 1520 410 0 1 {name=p87 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1520 440 0 1 {name=p88 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 440 0 0 {name=M5 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode, 40u/2u: long, so the 0.4 V between X and PG at light load moves the folding currents little (1.6 mV of offset with 20u/1u)} 1740 365 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 470 0 1 {name=p89 sig_type=std_logic lab=X}
C {lab_pin.sym} 1740 440 0 0 {name=p90 sig_type=std_logic lab=BPC}
C {lab_pin.sym} 1780 410 0 1 {name=p91 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1780 440 0 1 {name=p92 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 440 0 0 {name=M6 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode on PG, as M5} 2000 365 0 0 0.15 0.15 {}
C {lab_pin.sym} 2040 470 0 1 {name=p93 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2000 440 0 0 {name=p94 sig_type=std_logic lab=BPC}
C {lab_pin.sym} 2040 410 0 1 {name=p95 sig_type=std_logic lab=F2}
C {lab_pin.sym} 2040 440 0 1 {name=p96 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 660 0 0 {name=M7 l=1u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode, as M8} 180 585 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 630 0 1 {name=p97 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 660 0 0 {name=p98 sig_type=std_logic lab=BNC}
C {lab_pin.sym} 220 690 0 1 {name=p99 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 220 660 0 1 {name=p100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 660 0 0 {name=M8 l=1u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {current buffer under PG, 80u/1u in 2 fingers: four times the input device's current in weak inversion gives 4.5 times its gm, so the loop gain stays under -12 dB above the crossover} 440 585 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 630 0 1 {name=p101 sig_type=std_logic lab=PG}
C {lab_pin.sym} 440 660 0 0 {name=p102 sig_type=std_logic lab=BNC}
C {lab_pin.sym} 480 690 0 1 {name=p103 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 480 660 0 1 {name=p104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 660 0 0 {name=M9 l=8u w=16u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
T {bottom mirror, 8 x 16u/8u: its mismatch moves the offset in proportion to the folding current, which rises with load} 700 585 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 630 0 1 {name=p105 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 700 660 0 0 {name=p106 sig_type=std_logic lab=X}
C {lab_pin.sym} 740 690 0 1 {name=p107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 660 0 1 {name=p108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 660 0 0 {name=M10 l=8u w=16u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
T {bottom mirror output, drain on COMP} 960 585 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 630 0 1 {name=p109 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 960 660 0 0 {name=p110 sig_type=std_logic lab=X}
C {lab_pin.sym} 1000 690 0 1 {name=p111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 660 0 1 {name=p112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 660 0 0 {name=CC1 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
T {Cc, 2 x 56u x 56u, 9.4 pF, from VOUT to COMP beside M8, top plates on COMP: PG carries only the pass gate and follows VIN. More Cc dips VOUT after a release, less raises the overshoot} 1220 585 0 0 0.15 0.15 {}
C {lab_pin.sym} 1240 630 0 0 {name=p113 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1240 690 0 0 {name=p114 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1500 660 0 0 {name=CC2 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
T {second half of Cc} 1480 585 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 630 0 0 {name=p115 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1500 690 0 0 {name=p116 sig_type=std_logic lab=VOUT}
