* alder_sizing_test: written in the form of netlist/write_spice.py
.SUBCKT alder_sizing_test
+ A B CLK Y VDD VSS VPW VNW 

xp1
+ X A VDD VNW 
+ sg13_lv_pmos
+ w='0.5u' l='0.15u' ng='1' m='1' 

xn1
+ X A VSS VPW 
+ sg13_lv_nmos
+ w='0.3u' l='0.15u' ng='1' m='1' 

xp2
+ Y CLK X VNW 
+ sg13_lv_pmos
+ w='0.4u' l='0.2u' ng='1' m='1' 

xn2
+ Y B X VPW 
+ sg13_lv_nmos
+ w='0.3u' l='0.3u' ng='1' m='1' 

xp3
+ Y X VDD VNW 
+ sg13_lv_pmos
+ w='0.7u' l='0.13u' ng='1' m='1' 

xn3a
+ Y X VSS VPW 
+ sg13_lv_nmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

xn3b
+ Y X VSS VPW 
+ sg13_lv_nmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

.ENDS
