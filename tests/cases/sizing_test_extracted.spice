* alder_sizing_test, extracted by Magic
.subckt alder_sizing_test A B CLK Y VDD VSS VPW VNW
X0 VDD A x VNW sg13_lv_pmos ad=0.2p pd=1.8u as=0.1p ps=1.2u w=0.5u l=0.15u pre_layout=0
X1 x A VSS VPW sg13_lv_nmos ad=60f pd=0.7u as=0.1p ps=1.3u w=0.3u l=0.15u pre_layout=0
X2 x CLK Y VNW sg13_lv_pmos ad=0.1p pd=1.2u as=0.14p ps=1.5u w=0.4u l=0.2u pre_layout=0
X3 Y B x VPW sg13_lv_nmos ad=0.1p pd=1.3u as=60f ps=0.7u w=0.3u l=0.3u pre_layout=0
X4 Y X VDD VNW sg13_lv_pmos ad=0.12p pd=1.4u as=0.08p ps=1u w=0.35u l=0.13u pre_layout=0
X5 VDD X Y VNW sg13_lv_pmos ad=0.08p pd=1u as=0.12p ps=1.4u w=0.35u l=0.13u pre_layout=0
X6 Y X VSS VPW sg13_lv_nmos ad=0.1p pd=1.3u as=60f ps=0.7u w=0.3u l=0.13u pre_layout=0
X7 VSS X Y VPW sg13_lv_nmos ad=60f pd=0.7u as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0
Cw0 CLK x 1e-16
Cw1 x CLK 2e-16
Cw2 Y CLK 0.5f
Cw3 VDD x 3e-16
Cw4 x VSS 4e-16
Cw5 x Y 1e-16
Cw6 Y untied_substrate 2e-16
Cw7 VDD VSS 9e-16
Cw8 CLK VPW 3e-16
Cw9 VNW CLK 1e-16
Cw10 A x 0.25f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends alder_sizing_test
