* pass_device
.subckt pass_device VIN PG VOUT VSS
X3 tail VH f2 VSS sg13_hv_nmos w=10u l=3u
X1 VOUT PG VIN VIN sg13_hv_pmos w=250u l=0.4u
.ends pass_device

* error_amp, extracted by Magic
.subckt error_amp VIN VSS VOUT VFB VH PG IBEA
X1 tail VFB f1 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=3u pre_layout=0
X2 comp bnc PG VSS sg13_hv_nmos ad=13.6p pd=80.68u as=13.6p ps=80.68u w=40u l=1u pre_layout=0
X3 tail VH f2 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=3u pre_layout=0
X4 VIN bps f2 VIN sg13_hv_pmos ad=17p pd=0.10068m as=17p ps=0.10068m w=50u l=4u pre_layout=0
X5 PG bnc comp VSS sg13_hv_nmos
+ ad=13.6p pd=80.68u as=13.6p ps=80.68u w=40u l=1u pre_layout=0
X6 y1 bnc x VSS sg13_hv_nmos ad=13.6p pd=80.68u as=13.6p ps=80.68u w=40u l=1u pre_layout=0
X7 F2 vh TAIL VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=3u pre_layout=0
X8 PG bpc f2 VIN sg13_hv_pmos ad=13.6p pd=80.68u as=13.6p ps=80.68u w=40u l=2u pre_layout=0
X9 f2 VH VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=3u pre_layout=0
X10 f2 VH tail VIN sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=3u pre_layout=0
X11 comp VOUT cap_cmim l=56u w=56u
Cw0 comp VSS 1.5e-15
.ends error_amp
