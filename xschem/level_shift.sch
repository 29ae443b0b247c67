v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDDL to VIN level shifter, true and complement outputs} -200 -520 0 0 0.4 0.4 {}
T {Both outputs come from LATCH, so each edge pairs one slow latch rise with one
input inverter delay and the pulse width stays within about 2% at slow_cold.} -200 -480 0 0 0.25 0.25 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDDL}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VIN}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=IN}
C {opin.sym} -200 -240 0 0 {name=p5 lab=OUT}
C {opin.sym} -200 -200 0 0 {name=p6 lab=OUTB}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=M1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -300 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 120 -330 0 1 {name=l2 lab=VDDL}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=INB}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VDDL}
T {input inverter on VDDL, wide: at 1.08 V its delay sets the rising edge of OUTB} 140 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=M2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 120 -130 0 1 {name=l6 lab=INB}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=VSS}
T {half of M1, drives M4's gate} 140 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 420 -130 0 1 {name=l10 lab=LATCHB}
C {lab_pin.sym} 420 -70 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=VSS}
T {8x the latch PMOS: flips it with 1.08 V on the gate at ss, -20 C} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l13 lab=INB}
C {lab_pin.sym} 720 -130 0 1 {name=l14 lab=LATCH}
C {lab_pin.sym} 720 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 720 -100 0 1 {name=l16 lab=VSS}
T {matches M3} 740 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l17 lab=LATCH}
C {lab_pin.sym} 420 -330 0 1 {name=l18 lab=VIN}
C {lab_pin.sym} 420 -270 0 1 {name=l19 lab=LATCHB}
C {lab_pin.sym} 420 -300 0 1 {name=l20 lab=VIN}
T {weak latch, small load on LATCH} 440 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l21 lab=LATCHB}
C {lab_pin.sym} 720 -330 0 1 {name=l22 lab=VIN}
C {lab_pin.sym} 720 -270 0 1 {name=l23 lab=LATCH}
C {lab_pin.sym} 720 -300 0 1 {name=l24 lab=VIN}
T {matches M5} 740 -360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l25 lab=LATCH}
C {lab_pin.sym} 1020 -330 0 1 {name=l26 lab=VIN}
C {lab_pin.sym} 1020 -270 0 1 {name=l27 lab=OUTB}
C {lab_pin.sym} 1020 -300 0 1 {name=l28 lab=VIN}
T {OUTB driver, about 30 fF of switch gates and route} 1040 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l29 lab=LATCH}
C {lab_pin.sym} 1020 -130 0 1 {name=l30 lab=OUTB}
C {lab_pin.sym} 1020 -70 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l32 lab=VSS}
T {half of M7 for balanced edges} 1040 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l33 lab=OUTB}
C {lab_pin.sym} 1320 -330 0 1 {name=l34 lab=VIN}
C {lab_pin.sym} 1320 -270 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 1320 -300 0 1 {name=l36 lab=VIN}
T {OUT from OUTB, one inverter later; same drive} 1340 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -100 0 0 {name=l37 lab=OUTB}
C {lab_pin.sym} 1320 -130 0 1 {name=l38 lab=OUT}
C {lab_pin.sym} 1320 -70 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1320 -100 0 1 {name=l40 lab=VSS}
T {half of M9} 1340 -60 0 0 0.2 0.2 {}
