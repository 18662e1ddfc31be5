* two inverters from CLK to Q through mid, for tests/test_switched.py
.subckt two_inverters CLK Q VDD VSS VPW VNW
X0 VDD CLK mid VNW sg13_lv_pmos ad=0.5p pd=3u as=0.25p ps=2u w=1u l=0.5u pre_layout=0
X1 mid CLK VSS VPW sg13_lv_nmos ad=0.2p pd=1.5u as=0.1p ps=1u w=0.5u l=0.5u pre_layout=0
X2 VDD mid Q VNW sg13_lv_pmos ad=0.4p pd=2.5u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X3 VSS mid Q VPW sg13_lv_nmos ad=0.15p pd=1.2u as=0.2p ps=1.6u w=1u l=0.13u pre_layout=0
Cw0 mid VSS 1.0e-15
Cw1 Q mid 0.5f
Cw2 CLK VSS 2f
Cw3 CLK untied_substrate 0.25f
.ends
