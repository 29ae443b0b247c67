v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -600 0 0 {name=p1 lab=VH}
C {opin.sym} 0 -560 0 0 {name=p2 lab=CLO}
C {iopin.sym} 0 -520 0 0 {name=p3 lab=IBCL}
C {iopin.sym} 0 -480 0 0 {name=p4 lab=VIN}
C {iopin.sym} 0 -440 0 0 {name=p5 lab=VSS}
T {NMOS pair 16u/4u: 7 mV um over 64 um2 gives 1.2 mV sigma; 1 uA a side keeps it in weak inversion} 200 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=MN1 l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l1 lab=VH}
C {lab_pin.sym} 220 -330 0 1 {name=l2 lab=X}
C {lab_pin.sym} 220 -270 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=MN2 l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l5 lab=CLO}
C {lab_pin.sym} 520 -330 0 1 {name=l6 lab=CLO}
C {lab_pin.sym} 520 -270 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 520 -300 0 1 {name=l8 lab=VSS}
T {PMOS mirror 6u/6u: W/L of one holds Vsg to 0.92 V (1.0 V at slow_cold), leaving the pair 0.23 V at 1.62 V; adds 0.6 mV offset} 200 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -450 0 0 {name=MP1 l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -450 0 0 {name=l9 lab=X}
C {lab_pin.sym} 220 -420 0 1 {name=l10 lab=X}
C {lab_pin.sym} 220 -480 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 220 -450 0 1 {name=l12 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -450 0 0 {name=MP2 l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -450 0 0 {name=l13 lab=X}
C {lab_pin.sym} 520 -420 0 1 {name=l14 lab=CLO}
C {lab_pin.sym} 520 -480 0 1 {name=l15 lab=VIN}
C {lab_pin.sym} 520 -450 0 1 {name=l16 lab=VIN}
T {tail twice the 1 uA input, L 4u for output resistance} 200 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -120 0 0 {name=MN0 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=l17 lab=IBCL}
C {lab_pin.sym} 220 -150 0 1 {name=l18 lab=IBCL}
C {lab_pin.sym} 220 -90 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 -120 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -120 0 0 {name=MT l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -120 0 0 {name=l21 lab=IBCL}
C {lab_pin.sym} 520 -150 0 1 {name=l22 lab=TAIL}
C {lab_pin.sym} 520 -90 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 -120 0 1 {name=l24 lab=VSS}
T {1.9 pF sets the dominant pole: UGF near 2 MHz, below the mirror pole} 700 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -400 0 0 {name=CC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -430 0 1 {name=l25 lab=CLO}
C {lab_pin.sym} 700 -370 0 1 {name=l26 lab=VSS}
