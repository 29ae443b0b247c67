v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p100 lab=VIN}
C {ipin.sym} -200 40 0 0 {name=p101 lab=PG}
C {iopin.sym} -200 80 0 0 {name=p102 lab=VOUT}
C {iopin.sym} -200 120 0 0 {name=p103 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP l=0.4u w=2000u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pass device, 2000u/0.4u in 8 fingers of 250u, as tall as C_out since Magic extracts each finger as one device: 13.9 mA at 0.42 V and PG 0.5 V at slow_cold, 12 mA needed} 180 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 30 0 1 {name=p1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 180 0 0 0 {name=p2 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 -30 0 1 {name=p3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 220 0 0 1 {name=p4 sig_type=std_logic lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 980 0 0 0 {name=CO1 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
T {C_out, 20 x 70.7u x 70.7u, 150 pF: fixed, a larger one lowers the 0.1 mA output pole. Each unit stays under the 5625 um2 of MIM.g} 960 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 -30 0 0 {name=p9 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 980 30 0 0 {name=p10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 0 0 0 {name=CO2 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 0 {name=p11 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1240 30 0 0 {name=p12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CO3 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=p13 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1500 30 0 0 {name=p14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=CO4 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=p15 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1760 30 0 0 {name=p16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2020 0 0 0 {name=CO5 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=p17 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2020 30 0 0 {name=p18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 220 0 0 {name=CO6 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 200 190 0 0 {name=p19 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 200 250 0 0 {name=p20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 220 0 0 {name=CO7 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 460 190 0 0 {name=p21 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 460 250 0 0 {name=p22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 220 0 0 {name=CO8 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=p23 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 720 250 0 0 {name=p24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 980 220 0 0 {name=CO9 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 980 190 0 0 {name=p25 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 980 250 0 0 {name=p26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 220 0 0 {name=CO10 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 190 0 0 {name=p27 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1240 250 0 0 {name=p28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 220 0 0 {name=CO11 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 190 0 0 {name=p29 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1500 250 0 0 {name=p30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1760 220 0 0 {name=CO12 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 190 0 0 {name=p31 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1760 250 0 0 {name=p32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2020 220 0 0 {name=CO13 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2020 190 0 0 {name=p33 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2020 250 0 0 {name=p34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 440 0 0 {name=CO14 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 200 410 0 0 {name=p35 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 200 470 0 0 {name=p36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 440 0 0 {name=CO15 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 460 410 0 0 {name=p37 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 460 470 0 0 {name=p38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 440 0 0 {name=CO16 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 720 410 0 0 {name=p39 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 720 470 0 0 {name=p40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 980 440 0 0 {name=CO17 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 980 410 0 0 {name=p41 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 980 470 0 0 {name=p42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 440 0 0 {name=CO18 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 410 0 0 {name=p43 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1240 470 0 0 {name=p44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 440 0 0 {name=CO19 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 410 0 0 {name=p45 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1500 470 0 0 {name=p46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1760 440 0 0 {name=CO20 model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 410 0 0 {name=p47 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1760 470 0 0 {name=p48 sig_type=std_logic lab=VSS}
