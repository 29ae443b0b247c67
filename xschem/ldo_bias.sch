v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p100 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p101 lab=VSS}
C {opin.sym} -200 80 0 0 {name=p102 lab=IBEA}
C {opin.sym} -200 120 0 0 {name=p103 lab=IBCL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p1 sig_type=std_logic lab=VN}
C {lab_pin.sym} 180 0 0 0 {name=p2 sig_type=std_logic lab=VN}
C {lab_pin.sym} 220 30 0 1 {name=p3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=p4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=MN2 l=1u w=8u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=p5 sig_type=std_logic lab=VP}
C {lab_pin.sym} 440 0 0 0 {name=p6 sig_type=std_logic lab=VN}
C {lab_pin.sym} 480 30 0 1 {name=p7 sig_type=std_logic lab=RS}
C {lab_pin.sym} 480 0 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R1 w=0.5u l=125u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=p9 sig_type=std_logic lab=RS}
C {lab_pin.sym} 720 30 0 0 {name=p10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 0 0 0 {name=MP1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 30 0 1 {name=p11 sig_type=std_logic lab=VN}
C {lab_pin.sym} 960 0 0 0 {name=p12 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1000 -30 0 1 {name=p13 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1000 0 0 1 {name=p14 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 0 0 0 {name=MP2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 0 1 {name=p15 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1220 0 0 0 {name=p16 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1260 -30 0 1 {name=p17 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1260 0 0 1 {name=p18 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPO1 l=2u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=p19 sig_type=std_logic lab=IBEA}
C {lab_pin.sym} 1480 0 0 0 {name=p20 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1520 -30 0 1 {name=p21 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1520 0 0 1 {name=p22 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 0 0 0 {name=MPO2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=p23 sig_type=std_logic lab=IBCL}
C {lab_pin.sym} 1740 0 0 0 {name=p24 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1780 -30 0 1 {name=p25 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1780 0 0 1 {name=p26 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 0 0 0 {name=MS1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 30 0 1 {name=p27 sig_type=std_logic lab=STX}
C {lab_pin.sym} 2000 0 0 0 {name=p28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 -30 0 1 {name=p29 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2040 0 0 1 {name=p30 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 220 0 0 {name=MS2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=p31 sig_type=std_logic lab=STX}
C {lab_pin.sym} 180 220 0 0 {name=p32 sig_type=std_logic lab=VN}
C {lab_pin.sym} 220 250 0 1 {name=p33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 220 0 1 {name=p34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 220 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 190 0 1 {name=p35 sig_type=std_logic lab=VP}
C {lab_pin.sym} 440 220 0 0 {name=p36 sig_type=std_logic lab=STX}
C {lab_pin.sym} 480 250 0 1 {name=p37 sig_type=std_logic lab=VN}
C {lab_pin.sym} 480 220 0 1 {name=p38 sig_type=std_logic lab=VSS}
