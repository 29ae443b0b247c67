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
C {lab_pin.sym} 420 -600 0 1 {name=l6 lab=CLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=S2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l7 lab=SMPB}
C {lab_pin.sym} 620 -570 0 1 {name=l8 lab=VH}
C {lab_pin.sym} 620 -630 0 1 {name=l9 lab=M}
C {lab_pin.sym} 620 -600 0 1 {name=l10 lab=CLO}
T {dummies on SMP, 0.3u each, return the charge that S1 and S2 leave on RO and M. With the wells on CLO a width sweep put the M side at 0.3u (0.45u gave +3.9 mV).} 300 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=D1R l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l11 lab=SMP}
C {lab_pin.sym} 420 -370 0 1 {name=l12 lab=RO}
C {lab_pin.sym} 420 -430 0 1 {name=l13 lab=RO}
C {lab_pin.sym} 420 -400 0 1 {name=l14 lab=CLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=D1M l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l15 lab=SMP}
C {lab_pin.sym} 620 -370 0 1 {name=l16 lab=M}
C {lab_pin.sym} 620 -430 0 1 {name=l17 lab=M}
C {lab_pin.sym} 620 -400 0 1 {name=l18 lab=CLO}
T {Every PMOS well sits on CLO. The model has no well-to-substrate capacitance, and a drawn well on M would pump the clamp offset onto VH each pulse (0.18 mV per fF at slow_cold).} 800 -700 0 0 0.2 0.2 {}
T {CLO equals M in hold through S3 and follows VH during the pulse, so the p+ junctions on M, RO and VH see only the clamp offset.} 800 -680 0 0 0.2 0.2 {}
T {SBN's n+ drain on VH faces the grounded substrate, reversed by about 1.2 V. It is the one biased junction on VH and leaks about 9 fA at fast_hot, 0.2 uV of settled offset.} 800 -660 0 0 0.2 0.2 {}
T {S3 minimum 0.3u, its turn-off charge on M ends on C_hold} 300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=S3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l23 lab=HOLDB}
C {lab_pin.sym} 420 -170 0 1 {name=l24 lab=M}
C {lab_pin.sym} 420 -230 0 1 {name=l25 lab=CLO}
C {lab_pin.sym} 420 -200 0 1 {name=l26 lab=CLO}
T {bypass, a transmission gate: the PMOS alone starves while C_hold pulls VSCALE below its threshold} 600 -290 0 0 0.2 0.2 {}
T {PMOS 1u/0.45u, NMOS 1u/0.45u: equal gate charge at release} 600 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=SB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l27 lab=BYPB}
C {lab_pin.sym} 620 -170 0 1 {name=l28 lab=VH}
C {lab_pin.sym} 620 -230 0 1 {name=l29 lab=VSCALE}
C {lab_pin.sym} 620 -200 0 1 {name=l30 lab=CLO}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -200 0 0 {name=SBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -200 0 0 {name=l90 lab=BYP}
C {lab_pin.sym} 740 -230 0 1 {name=l91 lab=VSCALE}
C {lab_pin.sym} 740 -170 0 1 {name=l92 lab=VH}
C {lab_pin.sym} 740 -200 0 1 {name=l93 lab=VSS}
T {C_hold 60 pF: 49 cmim units of 28.4u x 28.4u (1.231 pF each), one 7 x 7 array in the layout; the generator stops at 30u} 900 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=CH1 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 1 {name=lh1a lab=VH}
C {lab_pin.sym} 900 -170 0 1 {name=lh1b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=CH2 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 1 {name=lh2a lab=VH}
C {lab_pin.sym} 1000 -170 0 1 {name=lh2b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 -200 0 0 {name=CH3 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 1 {name=lh3a lab=VH}
C {lab_pin.sym} 1100 -170 0 1 {name=lh3b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=CH4 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=lh4a lab=VH}
C {lab_pin.sym} 1200 -170 0 1 {name=lh4b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 -200 0 0 {name=CH5 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 1 {name=lh5a lab=VH}
C {lab_pin.sym} 1300 -170 0 1 {name=lh5b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 -200 0 0 {name=CH6 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 1 {name=lh6a lab=VH}
C {lab_pin.sym} 1400 -170 0 1 {name=lh6b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=CH7 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 1 {name=lh7a lab=VH}
C {lab_pin.sym} 1500 -170 0 1 {name=lh7b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -80 0 0 {name=CH8 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -110 0 1 {name=lh8a lab=VH}
C {lab_pin.sym} 900 -50 0 1 {name=lh8b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 -80 0 0 {name=CH9 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -110 0 1 {name=lh9a lab=VH}
C {lab_pin.sym} 1000 -50 0 1 {name=lh9b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 -80 0 0 {name=CH10 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -110 0 1 {name=lh10a lab=VH}
C {lab_pin.sym} 1100 -50 0 1 {name=lh10b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -80 0 0 {name=CH11 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -110 0 1 {name=lh11a lab=VH}
C {lab_pin.sym} 1200 -50 0 1 {name=lh11b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 -80 0 0 {name=CH12 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -110 0 1 {name=lh12a lab=VH}
C {lab_pin.sym} 1300 -50 0 1 {name=lh12b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 -80 0 0 {name=CH13 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -110 0 1 {name=lh13a lab=VH}
C {lab_pin.sym} 1400 -50 0 1 {name=lh13b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 -80 0 0 {name=CH14 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -110 0 1 {name=lh14a lab=VH}
C {lab_pin.sym} 1500 -50 0 1 {name=lh14b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 40 0 0 {name=CH15 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 10 0 1 {name=lh15a lab=VH}
C {lab_pin.sym} 900 70 0 1 {name=lh15b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 40 0 0 {name=CH16 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 10 0 1 {name=lh16a lab=VH}
C {lab_pin.sym} 1000 70 0 1 {name=lh16b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 40 0 0 {name=CH17 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 10 0 1 {name=lh17a lab=VH}
C {lab_pin.sym} 1100 70 0 1 {name=lh17b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 40 0 0 {name=CH18 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 10 0 1 {name=lh18a lab=VH}
C {lab_pin.sym} 1200 70 0 1 {name=lh18b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 40 0 0 {name=CH19 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 10 0 1 {name=lh19a lab=VH}
C {lab_pin.sym} 1300 70 0 1 {name=lh19b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 40 0 0 {name=CH20 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 10 0 1 {name=lh20a lab=VH}
C {lab_pin.sym} 1400 70 0 1 {name=lh20b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 40 0 0 {name=CH21 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 10 0 1 {name=lh21a lab=VH}
C {lab_pin.sym} 1500 70 0 1 {name=lh21b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 160 0 0 {name=CH22 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 130 0 1 {name=lh22a lab=VH}
C {lab_pin.sym} 900 190 0 1 {name=lh22b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 160 0 0 {name=CH23 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 130 0 1 {name=lh23a lab=VH}
C {lab_pin.sym} 1000 190 0 1 {name=lh23b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 160 0 0 {name=CH24 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 130 0 1 {name=lh24a lab=VH}
C {lab_pin.sym} 1100 190 0 1 {name=lh24b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 160 0 0 {name=CH25 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 1 {name=lh25a lab=VH}
C {lab_pin.sym} 1200 190 0 1 {name=lh25b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 160 0 0 {name=CH26 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 130 0 1 {name=lh26a lab=VH}
C {lab_pin.sym} 1300 190 0 1 {name=lh26b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 160 0 0 {name=CH27 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 130 0 1 {name=lh27a lab=VH}
C {lab_pin.sym} 1400 190 0 1 {name=lh27b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 160 0 0 {name=CH28 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 130 0 1 {name=lh28a lab=VH}
C {lab_pin.sym} 1500 190 0 1 {name=lh28b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 280 0 0 {name=CH29 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 250 0 1 {name=lh29a lab=VH}
C {lab_pin.sym} 900 310 0 1 {name=lh29b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 280 0 0 {name=CH30 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 250 0 1 {name=lh30a lab=VH}
C {lab_pin.sym} 1000 310 0 1 {name=lh30b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 280 0 0 {name=CH31 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 250 0 1 {name=lh31a lab=VH}
C {lab_pin.sym} 1100 310 0 1 {name=lh31b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 280 0 0 {name=CH32 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 250 0 1 {name=lh32a lab=VH}
C {lab_pin.sym} 1200 310 0 1 {name=lh32b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 280 0 0 {name=CH33 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 250 0 1 {name=lh33a lab=VH}
C {lab_pin.sym} 1300 310 0 1 {name=lh33b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 280 0 0 {name=CH34 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 250 0 1 {name=lh34a lab=VH}
C {lab_pin.sym} 1400 310 0 1 {name=lh34b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 280 0 0 {name=CH35 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 250 0 1 {name=lh35a lab=VH}
C {lab_pin.sym} 1500 310 0 1 {name=lh35b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CH36 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=lh36a lab=VH}
C {lab_pin.sym} 900 430 0 1 {name=lh36b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CH37 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=lh37a lab=VH}
C {lab_pin.sym} 1000 430 0 1 {name=lh37b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 400 0 0 {name=CH38 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=lh38a lab=VH}
C {lab_pin.sym} 1100 430 0 1 {name=lh38b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CH39 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=lh39a lab=VH}
C {lab_pin.sym} 1200 430 0 1 {name=lh39b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=CH40 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=lh40a lab=VH}
C {lab_pin.sym} 1300 430 0 1 {name=lh40b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=CH41 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 1 {name=lh41a lab=VH}
C {lab_pin.sym} 1400 430 0 1 {name=lh41b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=CH42 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=lh42a lab=VH}
C {lab_pin.sym} 1500 430 0 1 {name=lh42b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 520 0 0 {name=CH43 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 490 0 1 {name=lh43a lab=VH}
C {lab_pin.sym} 900 550 0 1 {name=lh43b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 520 0 0 {name=CH44 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 490 0 1 {name=lh44a lab=VH}
C {lab_pin.sym} 1000 550 0 1 {name=lh44b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 520 0 0 {name=CH45 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=lh45a lab=VH}
C {lab_pin.sym} 1100 550 0 1 {name=lh45b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 520 0 0 {name=CH46 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 490 0 1 {name=lh46a lab=VH}
C {lab_pin.sym} 1200 550 0 1 {name=lh46b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 520 0 0 {name=CH47 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=lh47a lab=VH}
C {lab_pin.sym} 1300 550 0 1 {name=lh47b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 520 0 0 {name=CH48 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 490 0 1 {name=lh48a lab=VH}
C {lab_pin.sym} 1400 550 0 1 {name=lh48b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 520 0 0 {name=CH49 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 490 0 1 {name=lh49a lab=VH}
C {lab_pin.sym} 1500 550 0 1 {name=lh49b lab=VSS}
T {2.5 pF holds VSCALE through the 20 ns pulse, so the divider source resistance stays out of alpha: two C_hold units} 160 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -820 0 0 {name=CVS1 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -850 0 1 {name=lv1a lab=VSCALE}
C {lab_pin.sym} 200 -790 0 1 {name=lv1b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 -820 0 0 {name=CVS2 model=cap_cmim w=28.4e-6 l=28.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -850 0 1 {name=lv2a lab=VSCALE}
C {lab_pin.sym} 300 -790 0 1 {name=lv2b lab=VSS}
