v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -2000 0 0 {name=p1 lab=VREF}
C {opin.sym} 0 -1960 0 0 {name=p2 lab=VSCALE}
C {iopin.sym} 0 -1920 0 0 {name=p3 lab=VDDL}
C {iopin.sym} 0 -1880 0 0 {name=p4 lab=VIN}
C {iopin.sym} 0 -1840 0 0 {name=p5 lab=VSS}
C {ipin.sym} 0 -1800 0 0 {name=p6 lab=TRIM0}
C {ipin.sym} 0 -1760 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} 0 -1720 0 0 {name=p8 lab=TRIM2}
C {ipin.sym} 0 -1680 0 0 {name=p9 lab=TRIM3}
C {ipin.sym} 0 -1640 0 0 {name=p10 lab=TRIM4}
T {rppd string: the step is one 18u x 10.35u unit over the whole string, 1.4505e-3 of VREF, mid code at 1.200 V with a 100 ohm source} 200 -2130 0 0 0.2 0.2 {}
T {units 18u x 10.35u: the length keeps the heads (3.9 ohm, -950 ppm/K) under 3% of a unit with bcs resistors at -20 C, the width keeps the string at 105.6k (12.8 uA from VREF, 10k at mid code for the start-up charge of C_hold)} 200 -2100 0 0 0.2 0.2 {}
T {end sections 7.5u wide at the 18u sections' resistance, 9.34 ohm of heads and 34.61 ohm/um: at a fixed resistance their area goes with the square of the width, so 7.5u leaves about 2,000 um2 of the 0.03 mm2 of rppd, dummies included, and the width offset moves the step by under 0.1%} 200 -2070 0 0 0.2 0.2 {}
T {top section 9.27k, one piece, 1.2% longer than a bottom piece} 240 -1900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -1900 0 0 {name=RT1 w=7.5e-6 l=267.46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1930 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} 200 -1870 0 1 {name=l2 lab=T31}
C {sg13g2_pr/rppd.sym} 200 -1800 0 0 {name=RU31 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1830 0 1 {name=l3 lab=T31}
C {lab_pin.sym} 200 -1770 0 1 {name=l4 lab=T30}
C {sg13g2_pr/rppd.sym} 200 -1700 0 0 {name=RU30 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1730 0 1 {name=l5 lab=T30}
C {lab_pin.sym} 200 -1670 0 1 {name=l6 lab=T29}
C {sg13g2_pr/rppd.sym} 200 -1600 0 0 {name=RU29 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1630 0 1 {name=l7 lab=T29}
C {lab_pin.sym} 200 -1570 0 1 {name=l8 lab=T28}
C {sg13g2_pr/rppd.sym} 200 -1500 0 0 {name=RU28 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1530 0 1 {name=l9 lab=T28}
C {lab_pin.sym} 200 -1470 0 1 {name=l10 lab=T27}
C {sg13g2_pr/rppd.sym} 200 -1400 0 0 {name=RU27 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1430 0 1 {name=l11 lab=T27}
C {lab_pin.sym} 200 -1370 0 1 {name=l12 lab=T26}
C {sg13g2_pr/rppd.sym} 200 -1300 0 0 {name=RU26 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1330 0 1 {name=l13 lab=T26}
C {lab_pin.sym} 200 -1270 0 1 {name=l14 lab=T25}
C {sg13g2_pr/rppd.sym} 200 -1200 0 0 {name=RU25 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1230 0 1 {name=l15 lab=T25}
C {lab_pin.sym} 200 -1170 0 1 {name=l16 lab=T24}
C {sg13g2_pr/rppd.sym} 200 -1100 0 0 {name=RU24 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1130 0 1 {name=l17 lab=T24}
C {lab_pin.sym} 200 -1070 0 1 {name=l18 lab=T23}
C {sg13g2_pr/rppd.sym} 200 -1000 0 0 {name=RU23 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1030 0 1 {name=l19 lab=T23}
C {lab_pin.sym} 200 -970 0 1 {name=l20 lab=T22}
C {sg13g2_pr/rppd.sym} 200 -900 0 0 {name=RU22 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -930 0 1 {name=l21 lab=T22}
C {lab_pin.sym} 200 -870 0 1 {name=l22 lab=T21}
C {sg13g2_pr/rppd.sym} 200 -800 0 0 {name=RU21 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -830 0 1 {name=l23 lab=T21}
C {lab_pin.sym} 200 -770 0 1 {name=l24 lab=T20}
C {sg13g2_pr/rppd.sym} 200 -700 0 0 {name=RU20 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -730 0 1 {name=l25 lab=T20}
C {lab_pin.sym} 200 -670 0 1 {name=l26 lab=T19}
C {sg13g2_pr/rppd.sym} 200 -600 0 0 {name=RU19 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -630 0 1 {name=l27 lab=T19}
C {lab_pin.sym} 200 -570 0 1 {name=l28 lab=T18}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=RU18 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -530 0 1 {name=l29 lab=T18}
C {lab_pin.sym} 200 -470 0 1 {name=l30 lab=T17}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=RU17 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 1 {name=l31 lab=T17}
C {lab_pin.sym} 200 -370 0 1 {name=l32 lab=T16}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=RU16 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 1 {name=l33 lab=T16}
C {lab_pin.sym} 200 -270 0 1 {name=l34 lab=T15}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RU15 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 1 {name=l35 lab=T15}
C {lab_pin.sym} 200 -170 0 1 {name=l36 lab=T14}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=RU14 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 1 {name=l37 lab=T14}
C {lab_pin.sym} 200 -70 0 1 {name=l38 lab=T13}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RU13 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l39 lab=T13}
C {lab_pin.sym} 200 30 0 1 {name=l40 lab=T12}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RU12 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 1 {name=l41 lab=T12}
C {lab_pin.sym} 200 130 0 1 {name=l42 lab=T11}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RU11 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=l43 lab=T11}
C {lab_pin.sym} 200 230 0 1 {name=l44 lab=T10}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RU10 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 1 {name=l45 lab=T10}
C {lab_pin.sym} 200 330 0 1 {name=l46 lab=T9}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RU9 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 1 {name=l47 lab=T9}
C {lab_pin.sym} 200 430 0 1 {name=l48 lab=T8}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=RU8 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 470 0 1 {name=l49 lab=T8}
C {lab_pin.sym} 200 530 0 1 {name=l50 lab=T7}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RU7 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 1 {name=l51 lab=T7}
C {lab_pin.sym} 200 630 0 1 {name=l52 lab=T6}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=RU6 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 670 0 1 {name=l53 lab=T6}
C {lab_pin.sym} 200 730 0 1 {name=l54 lab=T5}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RU5 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 1 {name=l55 lab=T5}
C {lab_pin.sym} 200 830 0 1 {name=l56 lab=T4}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=RU4 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 1 {name=l57 lab=T4}
C {lab_pin.sym} 200 930 0 1 {name=l58 lab=T3}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RU3 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 1 {name=l59 lab=T3}
C {lab_pin.sym} 200 1030 0 1 {name=l60 lab=T2}
C {sg13g2_pr/rppd.sym} 200 1100 0 0 {name=RU2 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1070 0 1 {name=l61 lab=T2}
C {lab_pin.sym} 200 1130 0 1 {name=l62 lab=T1}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=RU1 w=18e-6 l=10.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 1 {name=l63 lab=T1}
C {lab_pin.sym} 200 1230 0 1 {name=l64 lab=T0}
T {bottom section 91.56k, ten equal pieces} 240 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1500 0 0 {name=RB1 w=7.5e-6 l=264.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1470 0 1 {name=l365 lab=T0}
C {lab_pin.sym} 200 1530 0 1 {name=l366 lab=NB1}
C {sg13g2_pr/rppd.sym} 200 1600 0 0 {name=RB2 w=7.5e-6 l=264.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1570 0 1 {name=l367 lab=NB1}
C {lab_pin.sym} 200 1630 0 1 {name=l368 lab=NB2}
C {sg13g2_pr/rppd.sym} 200 1700 0 0 {name=RB3 w=7.5e-6 l=264.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1670 0 1 {name=l369 lab=NB2}
C {lab_pin.sym} 200 1730 0 1 {name=l370 lab=NB3}
C {sg13g2_pr/rppd.sym} 200 1800 0 0 {name=RB4 w=7.5e-6 l=264.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1770 0 1 {name=l371 lab=NB3}
C {lab_pin.sym} 200 1830 0 1 {name=l372 lab=NB4}
C {sg13g2_pr/rppd.sym} 200 1900 0 0 {name=RB5 w=7.5e-6 l=264.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1870 0 1 {name=l373 lab=NB4}
C {lab_pin.sym} 200 1930 0 1 {name=l374 lab=NB5}
C {sg13g2_pr/rppd.sym} 200 2000 0 0 {name=RB6 w=7.5e-6 l=264.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1970 0 1 {name=l375 lab=NB5}
C {lab_pin.sym} 200 2030 0 1 {name=l376 lab=NB6}
C {sg13g2_pr/rppd.sym} 200 2100 0 0 {name=RB7 w=7.5e-6 l=264.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2070 0 1 {name=l377 lab=NB6}
C {lab_pin.sym} 200 2130 0 1 {name=l378 lab=NB7}
C {sg13g2_pr/rppd.sym} 200 2200 0 0 {name=RB8 w=7.5e-6 l=264.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2170 0 1 {name=l379 lab=NB7}
C {lab_pin.sym} 200 2230 0 1 {name=l380 lab=NB8}
C {sg13g2_pr/rppd.sym} 200 2300 0 0 {name=RB9 w=7.5e-6 l=264.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2270 0 1 {name=l381 lab=NB8}
C {lab_pin.sym} 200 2330 0 1 {name=l382 lab=NB9}
C {sg13g2_pr/rppd.sym} 200 2400 0 0 {name=RB10 w=7.5e-6 l=264.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2370 0 1 {name=l383 lab=NB9}
C {lab_pin.sym} 200 2430 0 1 {name=l384 lab=VSS}
T {PMOS tree 16u/0.45u, wells on VREF, above every tap: the switches must charge C_hold through the bypass at start-up with only about 1.2 V of gate drive, so body effect is kept small and the width is set by that current} 500 -2100 0 0 0.2 0.2 {}
T {The body effect only raises the on resistance, which sets settling alone because no DC current flows through the tree.} 500 -2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1800 0 0 {name=SA0 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -1800 0 0 {name=l77 lab=TRIM0}
C {lab_pin.sym} 620 -1770 0 1 {name=l78 lab=N1_0}
C {lab_pin.sym} 620 -1830 0 1 {name=l79 lab=T0}
C {lab_pin.sym} 620 -1800 0 1 {name=l80 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1700 0 0 {name=SA1 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -1700 0 0 {name=l81 lab=TRIM0B}
C {lab_pin.sym} 620 -1670 0 1 {name=l82 lab=N1_0}
C {lab_pin.sym} 620 -1730 0 1 {name=l83 lab=T1}
C {lab_pin.sym} 620 -1700 0 1 {name=l84 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1600 0 0 {name=SA2 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -1600 0 0 {name=l85 lab=TRIM0}
C {lab_pin.sym} 620 -1570 0 1 {name=l86 lab=N1_1}
C {lab_pin.sym} 620 -1630 0 1 {name=l87 lab=T2}
C {lab_pin.sym} 620 -1600 0 1 {name=l88 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1500 0 0 {name=SA3 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -1500 0 0 {name=l89 lab=TRIM0B}
C {lab_pin.sym} 620 -1470 0 1 {name=l90 lab=N1_1}
C {lab_pin.sym} 620 -1530 0 1 {name=l91 lab=T3}
C {lab_pin.sym} 620 -1500 0 1 {name=l92 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1400 0 0 {name=SA4 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -1400 0 0 {name=l93 lab=TRIM0}
C {lab_pin.sym} 620 -1370 0 1 {name=l94 lab=N1_2}
C {lab_pin.sym} 620 -1430 0 1 {name=l95 lab=T4}
C {lab_pin.sym} 620 -1400 0 1 {name=l96 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1300 0 0 {name=SA5 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -1300 0 0 {name=l97 lab=TRIM0B}
C {lab_pin.sym} 620 -1270 0 1 {name=l98 lab=N1_2}
C {lab_pin.sym} 620 -1330 0 1 {name=l99 lab=T5}
C {lab_pin.sym} 620 -1300 0 1 {name=l100 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1200 0 0 {name=SA6 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -1200 0 0 {name=l101 lab=TRIM0}
C {lab_pin.sym} 620 -1170 0 1 {name=l102 lab=N1_3}
C {lab_pin.sym} 620 -1230 0 1 {name=l103 lab=T6}
C {lab_pin.sym} 620 -1200 0 1 {name=l104 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1100 0 0 {name=SA7 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -1100 0 0 {name=l105 lab=TRIM0B}
C {lab_pin.sym} 620 -1070 0 1 {name=l106 lab=N1_3}
C {lab_pin.sym} 620 -1130 0 1 {name=l107 lab=T7}
C {lab_pin.sym} 620 -1100 0 1 {name=l108 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1000 0 0 {name=SA8 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -1000 0 0 {name=l109 lab=TRIM0}
C {lab_pin.sym} 620 -970 0 1 {name=l110 lab=N1_4}
C {lab_pin.sym} 620 -1030 0 1 {name=l111 lab=T8}
C {lab_pin.sym} 620 -1000 0 1 {name=l112 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -900 0 0 {name=SA9 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -900 0 0 {name=l113 lab=TRIM0B}
C {lab_pin.sym} 620 -870 0 1 {name=l114 lab=N1_4}
C {lab_pin.sym} 620 -930 0 1 {name=l115 lab=T9}
C {lab_pin.sym} 620 -900 0 1 {name=l116 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -800 0 0 {name=SA10 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -800 0 0 {name=l117 lab=TRIM0}
C {lab_pin.sym} 620 -770 0 1 {name=l118 lab=N1_5}
C {lab_pin.sym} 620 -830 0 1 {name=l119 lab=T10}
C {lab_pin.sym} 620 -800 0 1 {name=l120 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -700 0 0 {name=SA11 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -700 0 0 {name=l121 lab=TRIM0B}
C {lab_pin.sym} 620 -670 0 1 {name=l122 lab=N1_5}
C {lab_pin.sym} 620 -730 0 1 {name=l123 lab=T11}
C {lab_pin.sym} 620 -700 0 1 {name=l124 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=SA12 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l125 lab=TRIM0}
C {lab_pin.sym} 620 -570 0 1 {name=l126 lab=N1_6}
C {lab_pin.sym} 620 -630 0 1 {name=l127 lab=T12}
C {lab_pin.sym} 620 -600 0 1 {name=l128 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -500 0 0 {name=SA13 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l129 lab=TRIM0B}
C {lab_pin.sym} 620 -470 0 1 {name=l130 lab=N1_6}
C {lab_pin.sym} 620 -530 0 1 {name=l131 lab=T13}
C {lab_pin.sym} 620 -500 0 1 {name=l132 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=SA14 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l133 lab=TRIM0}
C {lab_pin.sym} 620 -370 0 1 {name=l134 lab=N1_7}
C {lab_pin.sym} 620 -430 0 1 {name=l135 lab=T14}
C {lab_pin.sym} 620 -400 0 1 {name=l136 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=SA15 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l137 lab=TRIM0B}
C {lab_pin.sym} 620 -270 0 1 {name=l138 lab=N1_7}
C {lab_pin.sym} 620 -330 0 1 {name=l139 lab=T15}
C {lab_pin.sym} 620 -300 0 1 {name=l140 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=SA16 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l141 lab=TRIM0}
C {lab_pin.sym} 620 -170 0 1 {name=l142 lab=N1_8}
C {lab_pin.sym} 620 -230 0 1 {name=l143 lab=T16}
C {lab_pin.sym} 620 -200 0 1 {name=l144 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=SA17 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l145 lab=TRIM0B}
C {lab_pin.sym} 620 -70 0 1 {name=l146 lab=N1_8}
C {lab_pin.sym} 620 -130 0 1 {name=l147 lab=T17}
C {lab_pin.sym} 620 -100 0 1 {name=l148 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=SA18 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l149 lab=TRIM0}
C {lab_pin.sym} 620 30 0 1 {name=l150 lab=N1_9}
C {lab_pin.sym} 620 -30 0 1 {name=l151 lab=T18}
C {lab_pin.sym} 620 0 0 1 {name=l152 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=SA19 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l153 lab=TRIM0B}
C {lab_pin.sym} 620 130 0 1 {name=l154 lab=N1_9}
C {lab_pin.sym} 620 70 0 1 {name=l155 lab=T19}
C {lab_pin.sym} 620 100 0 1 {name=l156 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=SA20 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l157 lab=TRIM0}
C {lab_pin.sym} 620 230 0 1 {name=l158 lab=N1_10}
C {lab_pin.sym} 620 170 0 1 {name=l159 lab=T20}
C {lab_pin.sym} 620 200 0 1 {name=l160 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=SA21 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l161 lab=TRIM0B}
C {lab_pin.sym} 620 330 0 1 {name=l162 lab=N1_10}
C {lab_pin.sym} 620 270 0 1 {name=l163 lab=T21}
C {lab_pin.sym} 620 300 0 1 {name=l164 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=SA22 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l165 lab=TRIM0}
C {lab_pin.sym} 620 430 0 1 {name=l166 lab=N1_11}
C {lab_pin.sym} 620 370 0 1 {name=l167 lab=T22}
C {lab_pin.sym} 620 400 0 1 {name=l168 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=SA23 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l169 lab=TRIM0B}
C {lab_pin.sym} 620 530 0 1 {name=l170 lab=N1_11}
C {lab_pin.sym} 620 470 0 1 {name=l171 lab=T23}
C {lab_pin.sym} 620 500 0 1 {name=l172 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=SA24 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l173 lab=TRIM0}
C {lab_pin.sym} 620 630 0 1 {name=l174 lab=N1_12}
C {lab_pin.sym} 620 570 0 1 {name=l175 lab=T24}
C {lab_pin.sym} 620 600 0 1 {name=l176 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 700 0 0 {name=SA25 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l177 lab=TRIM0B}
C {lab_pin.sym} 620 730 0 1 {name=l178 lab=N1_12}
C {lab_pin.sym} 620 670 0 1 {name=l179 lab=T25}
C {lab_pin.sym} 620 700 0 1 {name=l180 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=SA26 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l181 lab=TRIM0}
C {lab_pin.sym} 620 830 0 1 {name=l182 lab=N1_13}
C {lab_pin.sym} 620 770 0 1 {name=l183 lab=T26}
C {lab_pin.sym} 620 800 0 1 {name=l184 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=SA27 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l185 lab=TRIM0B}
C {lab_pin.sym} 620 930 0 1 {name=l186 lab=N1_13}
C {lab_pin.sym} 620 870 0 1 {name=l187 lab=T27}
C {lab_pin.sym} 620 900 0 1 {name=l188 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=SA28 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l189 lab=TRIM0}
C {lab_pin.sym} 620 1030 0 1 {name=l190 lab=N1_14}
C {lab_pin.sym} 620 970 0 1 {name=l191 lab=T28}
C {lab_pin.sym} 620 1000 0 1 {name=l192 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1100 0 0 {name=SA29 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1100 0 0 {name=l193 lab=TRIM0B}
C {lab_pin.sym} 620 1130 0 1 {name=l194 lab=N1_14}
C {lab_pin.sym} 620 1070 0 1 {name=l195 lab=T29}
C {lab_pin.sym} 620 1100 0 1 {name=l196 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=SA30 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l197 lab=TRIM0}
C {lab_pin.sym} 620 1230 0 1 {name=l198 lab=N1_15}
C {lab_pin.sym} 620 1170 0 1 {name=l199 lab=T30}
C {lab_pin.sym} 620 1200 0 1 {name=l200 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1300 0 0 {name=SA31 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1300 0 0 {name=l201 lab=TRIM0B}
C {lab_pin.sym} 620 1330 0 1 {name=l202 lab=N1_15}
C {lab_pin.sym} 620 1270 0 1 {name=l203 lab=T31}
C {lab_pin.sym} 620 1300 0 1 {name=l204 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -1800 0 0 {name=SB0 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -1800 0 0 {name=l205 lab=TRIM1}
C {lab_pin.sym} 920 -1770 0 1 {name=l206 lab=N2_0}
C {lab_pin.sym} 920 -1830 0 1 {name=l207 lab=N1_0}
C {lab_pin.sym} 920 -1800 0 1 {name=l208 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -1600 0 0 {name=SB1 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -1600 0 0 {name=l209 lab=TRIM1B}
C {lab_pin.sym} 920 -1570 0 1 {name=l210 lab=N2_0}
C {lab_pin.sym} 920 -1630 0 1 {name=l211 lab=N1_1}
C {lab_pin.sym} 920 -1600 0 1 {name=l212 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -1400 0 0 {name=SB2 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -1400 0 0 {name=l213 lab=TRIM1}
C {lab_pin.sym} 920 -1370 0 1 {name=l214 lab=N2_1}
C {lab_pin.sym} 920 -1430 0 1 {name=l215 lab=N1_2}
C {lab_pin.sym} 920 -1400 0 1 {name=l216 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -1200 0 0 {name=SB3 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -1200 0 0 {name=l217 lab=TRIM1B}
C {lab_pin.sym} 920 -1170 0 1 {name=l218 lab=N2_1}
C {lab_pin.sym} 920 -1230 0 1 {name=l219 lab=N1_3}
C {lab_pin.sym} 920 -1200 0 1 {name=l220 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -1000 0 0 {name=SB4 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -1000 0 0 {name=l221 lab=TRIM1}
C {lab_pin.sym} 920 -970 0 1 {name=l222 lab=N2_2}
C {lab_pin.sym} 920 -1030 0 1 {name=l223 lab=N1_4}
C {lab_pin.sym} 920 -1000 0 1 {name=l224 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -800 0 0 {name=SB5 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -800 0 0 {name=l225 lab=TRIM1B}
C {lab_pin.sym} 920 -770 0 1 {name=l226 lab=N2_2}
C {lab_pin.sym} 920 -830 0 1 {name=l227 lab=N1_5}
C {lab_pin.sym} 920 -800 0 1 {name=l228 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 0 {name=SB6 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -600 0 0 {name=l229 lab=TRIM1}
C {lab_pin.sym} 920 -570 0 1 {name=l230 lab=N2_3}
C {lab_pin.sym} 920 -630 0 1 {name=l231 lab=N1_6}
C {lab_pin.sym} 920 -600 0 1 {name=l232 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=SB7 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l233 lab=TRIM1B}
C {lab_pin.sym} 920 -370 0 1 {name=l234 lab=N2_3}
C {lab_pin.sym} 920 -430 0 1 {name=l235 lab=N1_7}
C {lab_pin.sym} 920 -400 0 1 {name=l236 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=SB8 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l237 lab=TRIM1}
C {lab_pin.sym} 920 -170 0 1 {name=l238 lab=N2_4}
C {lab_pin.sym} 920 -230 0 1 {name=l239 lab=N1_8}
C {lab_pin.sym} 920 -200 0 1 {name=l240 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=SB9 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l241 lab=TRIM1B}
C {lab_pin.sym} 920 30 0 1 {name=l242 lab=N2_4}
C {lab_pin.sym} 920 -30 0 1 {name=l243 lab=N1_9}
C {lab_pin.sym} 920 0 0 1 {name=l244 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=SB10 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l245 lab=TRIM1}
C {lab_pin.sym} 920 230 0 1 {name=l246 lab=N2_5}
C {lab_pin.sym} 920 170 0 1 {name=l247 lab=N1_10}
C {lab_pin.sym} 920 200 0 1 {name=l248 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=SB11 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l249 lab=TRIM1B}
C {lab_pin.sym} 920 430 0 1 {name=l250 lab=N2_5}
C {lab_pin.sym} 920 370 0 1 {name=l251 lab=N1_11}
C {lab_pin.sym} 920 400 0 1 {name=l252 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=SB12 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l253 lab=TRIM1}
C {lab_pin.sym} 920 630 0 1 {name=l254 lab=N2_6}
C {lab_pin.sym} 920 570 0 1 {name=l255 lab=N1_12}
C {lab_pin.sym} 920 600 0 1 {name=l256 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 0 {name=SB13 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l257 lab=TRIM1B}
C {lab_pin.sym} 920 830 0 1 {name=l258 lab=N2_6}
C {lab_pin.sym} 920 770 0 1 {name=l259 lab=N1_13}
C {lab_pin.sym} 920 800 0 1 {name=l260 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=SB14 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=l261 lab=TRIM1}
C {lab_pin.sym} 920 1030 0 1 {name=l262 lab=N2_7}
C {lab_pin.sym} 920 970 0 1 {name=l263 lab=N1_14}
C {lab_pin.sym} 920 1000 0 1 {name=l264 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1200 0 0 {name=SB15 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1200 0 0 {name=l265 lab=TRIM1B}
C {lab_pin.sym} 920 1230 0 1 {name=l266 lab=N2_7}
C {lab_pin.sym} 920 1170 0 1 {name=l267 lab=N1_15}
C {lab_pin.sym} 920 1200 0 1 {name=l268 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -1800 0 0 {name=SC0 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -1800 0 0 {name=l269 lab=TRIM2}
C {lab_pin.sym} 1220 -1770 0 1 {name=l270 lab=N3_0}
C {lab_pin.sym} 1220 -1830 0 1 {name=l271 lab=N2_0}
C {lab_pin.sym} 1220 -1800 0 1 {name=l272 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -1400 0 0 {name=SC1 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -1400 0 0 {name=l273 lab=TRIM2B}
C {lab_pin.sym} 1220 -1370 0 1 {name=l274 lab=N3_0}
C {lab_pin.sym} 1220 -1430 0 1 {name=l275 lab=N2_1}
C {lab_pin.sym} 1220 -1400 0 1 {name=l276 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -1000 0 0 {name=SC2 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -1000 0 0 {name=l277 lab=TRIM2}
C {lab_pin.sym} 1220 -970 0 1 {name=l278 lab=N3_1}
C {lab_pin.sym} 1220 -1030 0 1 {name=l279 lab=N2_2}
C {lab_pin.sym} 1220 -1000 0 1 {name=l280 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=SC3 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -600 0 0 {name=l281 lab=TRIM2B}
C {lab_pin.sym} 1220 -570 0 1 {name=l282 lab=N3_1}
C {lab_pin.sym} 1220 -630 0 1 {name=l283 lab=N2_3}
C {lab_pin.sym} 1220 -600 0 1 {name=l284 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=SC4 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l285 lab=TRIM2}
C {lab_pin.sym} 1220 -170 0 1 {name=l286 lab=N3_2}
C {lab_pin.sym} 1220 -230 0 1 {name=l287 lab=N2_4}
C {lab_pin.sym} 1220 -200 0 1 {name=l288 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=SC5 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l289 lab=TRIM2B}
C {lab_pin.sym} 1220 230 0 1 {name=l290 lab=N3_2}
C {lab_pin.sym} 1220 170 0 1 {name=l291 lab=N2_5}
C {lab_pin.sym} 1220 200 0 1 {name=l292 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=SC6 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l293 lab=TRIM2}
C {lab_pin.sym} 1220 630 0 1 {name=l294 lab=N3_3}
C {lab_pin.sym} 1220 570 0 1 {name=l295 lab=N2_6}
C {lab_pin.sym} 1220 600 0 1 {name=l296 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=SC7 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l297 lab=TRIM2B}
C {lab_pin.sym} 1220 1030 0 1 {name=l298 lab=N3_3}
C {lab_pin.sym} 1220 970 0 1 {name=l299 lab=N2_7}
C {lab_pin.sym} 1220 1000 0 1 {name=l300 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -1800 0 0 {name=SD0 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -1800 0 0 {name=l301 lab=TRIM3}
C {lab_pin.sym} 1520 -1770 0 1 {name=l302 lab=N4_0}
C {lab_pin.sym} 1520 -1830 0 1 {name=l303 lab=N3_0}
C {lab_pin.sym} 1520 -1800 0 1 {name=l304 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -1000 0 0 {name=SD1 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -1000 0 0 {name=l305 lab=TRIM3B}
C {lab_pin.sym} 1520 -970 0 1 {name=l306 lab=N4_0}
C {lab_pin.sym} 1520 -1030 0 1 {name=l307 lab=N3_1}
C {lab_pin.sym} 1520 -1000 0 1 {name=l308 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=SD2 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l309 lab=TRIM3}
C {lab_pin.sym} 1520 -170 0 1 {name=l310 lab=N4_1}
C {lab_pin.sym} 1520 -230 0 1 {name=l311 lab=N3_2}
C {lab_pin.sym} 1520 -200 0 1 {name=l312 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=SD3 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l313 lab=TRIM3B}
C {lab_pin.sym} 1520 630 0 1 {name=l314 lab=N4_1}
C {lab_pin.sym} 1520 570 0 1 {name=l315 lab=N3_3}
C {lab_pin.sym} 1520 600 0 1 {name=l316 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1800 0 0 {name=SE0 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -1800 0 0 {name=l317 lab=TRIM4}
C {lab_pin.sym} 1820 -1770 0 1 {name=l318 lab=VSCALE}
C {lab_pin.sym} 1820 -1830 0 1 {name=l319 lab=N4_0}
C {lab_pin.sym} 1820 -1800 0 1 {name=l320 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=SE1 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l321 lab=TRIM4B}
C {lab_pin.sym} 1820 -170 0 1 {name=l322 lab=VSCALE}
C {lab_pin.sym} 1820 -230 0 1 {name=l323 lab=N4_1}
C {lab_pin.sym} 1820 -200 0 1 {name=l324 lab=VREF}
T {complements on VDDL, minimum hv inverters} 2100 -2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1900 0 0 {name=MPI0 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -1900 0 0 {name=l325 lab=TRIM0}
C {lab_pin.sym} 2220 -1870 0 1 {name=l326 lab=TRIM0B}
C {lab_pin.sym} 2220 -1930 0 1 {name=l327 lab=VDDL}
C {lab_pin.sym} 2220 -1900 0 1 {name=l328 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -1800 0 0 {name=MNI0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -1800 0 0 {name=l329 lab=TRIM0}
C {lab_pin.sym} 2220 -1830 0 1 {name=l330 lab=TRIM0B}
C {lab_pin.sym} 2220 -1770 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 2220 -1800 0 1 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1700 0 0 {name=MPI1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -1700 0 0 {name=l333 lab=TRIM1}
C {lab_pin.sym} 2220 -1670 0 1 {name=l334 lab=TRIM1B}
C {lab_pin.sym} 2220 -1730 0 1 {name=l335 lab=VDDL}
C {lab_pin.sym} 2220 -1700 0 1 {name=l336 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -1600 0 0 {name=MNI1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -1600 0 0 {name=l337 lab=TRIM1}
C {lab_pin.sym} 2220 -1630 0 1 {name=l338 lab=TRIM1B}
C {lab_pin.sym} 2220 -1570 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 2220 -1600 0 1 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1500 0 0 {name=MPI2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -1500 0 0 {name=l341 lab=TRIM2}
C {lab_pin.sym} 2220 -1470 0 1 {name=l342 lab=TRIM2B}
C {lab_pin.sym} 2220 -1530 0 1 {name=l343 lab=VDDL}
C {lab_pin.sym} 2220 -1500 0 1 {name=l344 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -1400 0 0 {name=MNI2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -1400 0 0 {name=l345 lab=TRIM2}
C {lab_pin.sym} 2220 -1430 0 1 {name=l346 lab=TRIM2B}
C {lab_pin.sym} 2220 -1370 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 2220 -1400 0 1 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1300 0 0 {name=MPI3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -1300 0 0 {name=l349 lab=TRIM3}
C {lab_pin.sym} 2220 -1270 0 1 {name=l350 lab=TRIM3B}
C {lab_pin.sym} 2220 -1330 0 1 {name=l351 lab=VDDL}
C {lab_pin.sym} 2220 -1300 0 1 {name=l352 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -1200 0 0 {name=MNI3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -1200 0 0 {name=l353 lab=TRIM3}
C {lab_pin.sym} 2220 -1230 0 1 {name=l354 lab=TRIM3B}
C {lab_pin.sym} 2220 -1170 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 2220 -1200 0 1 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1100 0 0 {name=MPI4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -1100 0 0 {name=l357 lab=TRIM4}
C {lab_pin.sym} 2220 -1070 0 1 {name=l358 lab=TRIM4B}
C {lab_pin.sym} 2220 -1130 0 1 {name=l359 lab=VDDL}
C {lab_pin.sym} 2220 -1100 0 1 {name=l360 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -1000 0 0 {name=MNI4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -1000 0 0 {name=l361 lab=TRIM4}
C {lab_pin.sym} 2220 -1030 0 1 {name=l362 lab=TRIM4B}
C {lab_pin.sym} 2220 -970 0 1 {name=l363 lab=VSS}
C {lab_pin.sym} 2220 -1000 0 1 {name=l364 lab=VSS}
