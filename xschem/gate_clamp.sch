v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p100 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p101 lab=PG}
C {ipin.sym} -200 80 0 0 {name=p102 lab=CLMPB}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MSW l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {switch on the VIN side, 10u/0.4u: the sense runs from ND only while CLMPB is low} 180 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 30 0 1 {name=p1 sig_type=std_logic lab=ND}
C {lab_pin.sym} 180 0 0 0 {name=p2 sig_type=std_logic lab=CLMPB}
C {lab_pin.sym} 220 -30 0 1 {name=p3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 220 0 0 1 {name=p4 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MSC l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pass current sense, one finger of the pass device: I_pass / 200} 440 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 30 0 1 {name=p5 sig_type=std_logic lab=CS}
C {lab_pin.sym} 440 0 0 0 {name=p6 sig_type=std_logic lab=PG}
C {lab_pin.sym} 480 -30 0 1 {name=p7 sig_type=std_logic lab=ND}
C {lab_pin.sym} 480 0 0 1 {name=p8 sig_type=std_logic lab=VIN}
T {sense load, rppd 1u x 110u (29 kohm) drawn as five 22u strips in series, to CLMPB, which is at ground while the clamp is on; over an n-well on VIN, since the cell has no ground pin} 1480 -75 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RCS1 w=1u l=22u model=rppd body=VIN spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=p40 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1500 30 0 0 {name=p41 sig_type=std_logic lab=RC1}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RCS2 w=1u l=22u model=rppd body=VIN spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=p42 sig_type=std_logic lab=RC1}
C {lab_pin.sym} 1600 30 0 0 {name=p43 sig_type=std_logic lab=RC2}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=RCS3 w=1u l=22u model=rppd body=VIN spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=p44 sig_type=std_logic lab=RC2}
C {lab_pin.sym} 1700 30 0 0 {name=p45 sig_type=std_logic lab=RC3}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RCS4 w=1u l=22u model=rppd body=VIN spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=p46 sig_type=std_logic lab=RC3}
C {lab_pin.sym} 1800 30 0 0 {name=p47 sig_type=std_logic lab=RC4}
C {sg13g2_pr/rppd.sym} 1900 0 0 0 {name=RCS5 w=1u l=22u model=rppd body=VIN spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=p48 sig_type=std_logic lab=RC4}
C {lab_pin.sym} 1900 30 0 0 {name=p49 sig_type=std_logic lab=CLMPB}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 0 0 0 {name=MSI l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {second switch, so nothing reaches PG from CS once CLMPB is high} 960 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 30 0 1 {name=p11 sig_type=std_logic lab=NI}
C {lab_pin.sym} 960 0 0 0 {name=p12 sig_type=std_logic lab=CLMPB}
C {lab_pin.sym} 1000 -30 0 1 {name=p13 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1000 0 0 1 {name=p14 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 0 0 0 {name=MDI l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode into PG, 4u/0.4u, well on VIN: conducts once CS is one |VGS| above PG, at 28 to 41 mA of pass current with VOUT shorted (clamp_engaged). With its well on NI, PG's p+ forward-biased into it at light load and VOUT sat 70 mV high (fast_hot).} 1220 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 30 0 1 {name=p15 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1220 0 0 0 {name=p16 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1260 -30 0 1 {name=p17 sig_type=std_logic lab=NI}
C {lab_pin.sym} 1260 0 0 1 {name=p18 sig_type=std_logic lab=VIN}
T {The clamp limits the pass current through a sense of it, not through a diode that the amplifier
must outpull: with a 2.5u/0.4u diode on PG, VOUT sat 144 mV low at 10 mA (tt) while the clamp was on.
Below the limit, nothing flows into PG, so the amplifier regulates as if the clamp were off.} 180 100 0 0 0.2 0.2 {}
