v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -700 0 0 {name=p1 lab=VSCALE}
C {iopin.sym} 0 -660 0 0 {name=p2 lab=VH}
C {iopin.sym} 0 -620 0 0 {name=p3 lab=CLO}
C {ipin.sym} 0 -580 0 0 {name=p4 lab=SMP}
C {ipin.sym} 0 -540 0 0 {name=p5 lab=SMPB}
C {ipin.sym} 0 -500 0 0 {name=p6 lab=HOLDB}
C {ipin.sym} 0 -480 0 0 {name=p10 lab=BYP}
C {ipin.sym} 0 -460 0 0 {name=p7 lab=BYPB}
C {iopin.sym} 0 -420 0 0 {name=p8 lab=VIN}
C {iopin.sym} 0 -380 0 0 {name=p9 lab=VSS}
T {rhigh 0.5u x 80u, 260k: with S1 and S2 on about 350k in series with C_hold} 160 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 -600 0 0 {name=R1 w=0.5e-6 l=80e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -630 0 1 {name=l1 lab=VSCALE}
C {lab_pin.sym} 200 -570 0 1 {name=l2 lab=RO}
T {S1, S2 0.6u/0.45u: 24k each when on} 300 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=S1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -600 0 0 {name=l3 lab=SMPB}
C {lab_pin.sym} 420 -570 0 1 {name=l4 lab=M}
C {lab_pin.sym} 420 -630 0 1 {name=l5 lab=RO}
C {lab_pin.sym} 420 -600 0 1 {name=l6 lab=M}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=S2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l7 lab=SMPB}
C {lab_pin.sym} 620 -570 0 1 {name=l8 lab=VH}
C {lab_pin.sym} 620 -630 0 1 {name=l9 lab=M}
C {lab_pin.sym} 620 -600 0 1 {name=l10 lab=M}
T {dummies on SMP return the charge that S1 and S2 leave on RO and M, D2M trimmed to a quarter for what S3 puts on M} 300 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=D1R l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l11 lab=SMP}
C {lab_pin.sym} 420 -370 0 1 {name=l12 lab=RO}
C {lab_pin.sym} 420 -430 0 1 {name=l13 lab=RO}
C {lab_pin.sym} 420 -400 0 1 {name=l14 lab=M}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=D1M l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l15 lab=SMP}
C {lab_pin.sym} 620 -370 0 1 {name=l16 lab=M}
C {lab_pin.sym} 620 -430 0 1 {name=l17 lab=M}
C {lab_pin.sym} 620 -400 0 1 {name=l18 lab=M}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=D2M l=0.45u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l19 lab=SMP}
C {lab_pin.sym} 820 -370 0 1 {name=l20 lab=M}
C {lab_pin.sym} 820 -430 0 1 {name=l21 lab=M}
C {lab_pin.sym} 820 -400 0 1 {name=l22 lab=M}
T {Every well sits at M: in hold M follows VH through S3, so no junction on VH or RO sees bias} 800 -660 0 0 0.2 0.2 {}
T {S3 minimum 0.3u, its turn-off charge on M ends on C_hold} 300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=S3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l23 lab=HOLDB}
C {lab_pin.sym} 420 -170 0 1 {name=l24 lab=M}
C {lab_pin.sym} 420 -230 0 1 {name=l25 lab=CLO}
C {lab_pin.sym} 420 -200 0 1 {name=l26 lab=M}
T {bypass, a transmission gate: the PMOS alone starves while C_hold pulls VSCALE below its threshold} 600 -290 0 0 0.2 0.2 {}
T {PMOS 1u/0.45u, NMOS 1u/0.45u: equal gate charge at release} 600 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=SB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l27 lab=BYPB}
C {lab_pin.sym} 620 -170 0 1 {name=l28 lab=VH}
C {lab_pin.sym} 620 -230 0 1 {name=l29 lab=VSCALE}
C {lab_pin.sym} 620 -200 0 1 {name=l30 lab=M}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -200 0 0 {name=SBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -200 0 0 {name=l90 lab=BYP}
C {lab_pin.sym} 740 -230 0 1 {name=l91 lab=VSCALE}
C {lab_pin.sym} 740 -170 0 1 {name=l92 lab=VH}
C {lab_pin.sym} 740 -200 0 1 {name=l93 lab=VSS}
T {C_hold 60 pF: four 100u x 100u cmim} 900 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -150 0 0 {name=CH1 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -180 0 1 {name=l31 lab=VH}
C {lab_pin.sym} 900 -120 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 -150 0 0 {name=CH2 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -180 0 1 {name=l33 lab=VH}
C {lab_pin.sym} 1000 -120 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 -150 0 0 {name=CH3 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -180 0 1 {name=l35 lab=VH}
C {lab_pin.sym} 1100 -120 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -150 0 0 {name=CH4 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 1 {name=l37 lab=VH}
C {lab_pin.sym} 1200 -120 0 1 {name=l38 lab=VSS}
T {wire loads: RO 2f; M 10f for its well and wiring; VH 20f} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 50 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 20 0 1 {name=l39 lab=RO}
C {lab_pin.sym} 900 80 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 50 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 20 0 1 {name=l41 lab=M}
C {lab_pin.sym} 1000 80 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 50 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 20 0 1 {name=l43 lab=VH}
C {lab_pin.sym} 1100 80 0 1 {name=l44 lab=VSS}
T {2 pF holds VSCALE through the 20 ns pulse, so the divider source resistance stays out of alpha} 160 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -820 0 0 {name=CVS model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -850 0 1 {name=l101 lab=VSCALE}
C {lab_pin.sym} 200 -790 0 1 {name=l102 lab=VSS}
