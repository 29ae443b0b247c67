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
T {switch on the VIN side, 10u/0.4u: on the PG side its well starved the diode} 180 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 30 0 1 {name=p1 sig_type=std_logic lab=ND}
C {lab_pin.sym} 180 0 0 0 {name=p2 sig_type=std_logic lab=CLMPB}
C {lab_pin.sym} 220 -30 0 1 {name=p3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 220 0 0 1 {name=p4 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MD l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode 2.5u/0.4u: holds PG near VIN-|VGS| so the pass current stays near 20 mA} 440 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 30 0 1 {name=p5 sig_type=std_logic lab=PG}
C {lab_pin.sym} 440 0 0 0 {name=p6 sig_type=std_logic lab=PG}
C {lab_pin.sym} 480 -30 0 1 {name=p7 sig_type=std_logic lab=ND}
C {lab_pin.sym} 480 0 0 1 {name=p8 sig_type=std_logic lab=VIN}
