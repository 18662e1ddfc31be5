charge of sg13_lv gates and drain junctions over a swing of 1.2 V, for alder/switched.py
* tests/test_switched.py puts the kit's models at tt before this deck. It prints in fF per um2 or um:
* cox_nmos and cox_pmos, the charge of a 10 um by 10 um gate with the channel's ends and the bulk at
* the off level, over the area; area_nmos, area_pmos, edge_nmos and edge_pmos, the charge of an off
* device's drain with 100 um2 of area or 100 um of edge, less that of a drain with almost none.
.param vdd=1.2
vhigh high 0 {vdd}

* GATES
vgn gn 0 pwl(0 0 1n {vdd})
xgn 0 gn 0 0 sg13_lv_nmos w=10u l=10u
vgp gp 0 pwl(0 {vdd} 1n 0)
xgp high gp high high sg13_lv_pmos w=10u l=10u

* DRAINS: each through a 0 V source of its own
vdn dn 0 pwl(0 0 1n {vdd})
vdn0 dn0 dn 0
vdna dna dn 0
vdne dne dn 0
xdn0 dn0 0 0 0 sg13_lv_nmos w=1u l=1u ad=1e-18 pd=1e-12 as=1e-18 ps=1e-12
xdna dna 0 0 0 sg13_lv_nmos w=1u l=1u ad=100p pd=1e-12 as=1e-18 ps=1e-12
xdne dne 0 0 0 sg13_lv_nmos w=1u l=1u ad=1e-18 pd=100u as=1e-18 ps=1e-12
vdp dp 0 pwl(0 {vdd} 1n 0)
vdp0 dp0 dp 0
vdpa dpa dp 0
vdpe dpe dp 0
xdp0 dp0 high high high sg13_lv_pmos w=1u l=1u ad=1e-18 pd=1e-12 as=1e-18 ps=1e-12
xdpa dpa high high high sg13_lv_pmos w=1u l=1u ad=100p pd=1e-12 as=1e-18 ps=1e-12
xdpe dpe high high high sg13_lv_pmos w=1u l=1u ad=1e-18 pd=100u as=1e-18 ps=1e-12

.tran 1p 1n
.control
run
meas tran gn integ i(vgn) from=0 to=1n
meas tran gp integ i(vgp) from=0 to=1n
meas tran dn0 integ i(vdn0) from=0 to=1n
meas tran dna integ i(vdna) from=0 to=1n
meas tran dne integ i(vdne) from=0 to=1n
meas tran dp0 integ i(vdp0) from=0 to=1n
meas tran dpa integ i(vdpa) from=0 to=1n
meas tran dpe integ i(vdpe) from=0 to=1n
* A source's current is positive into its positive node: the rising nets draw a negative charge.
let scale = 1e15 / 1.2 / 100
let cox_nmos = -gn * scale
let cox_pmos = gp * scale
let area_nmos = -(dna - dn0) * scale
let edge_nmos = -(dne - dn0) * scale
let area_pmos = (dpa - dp0) * scale
let edge_pmos = (dpe - dp0) * scale
echo "cox_nmos = $&cox_nmos"
echo "cox_pmos = $&cox_pmos"
echo "area_nmos = $&area_nmos"
echo "area_pmos = $&area_pmos"
echo "edge_nmos = $&edge_nmos"
echo "edge_pmos = $&edge_pmos"
.endc
.end
