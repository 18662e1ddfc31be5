# Stand-in sizing of the E-TSPC alder_div2_1 as now drawn, for a short run of every stage of
# studies/sizing/size.py: six of its devices, three points and the stand-in energy deck.
cell = "alder_div2_1"
seed = 7
# p4 and n4b are one poly
same_l = [["p4", "n4"]]

[search]
first = 4
second = 4
batch = 4
step = [0.3, 0.1]
accept = 2
rounds = 2
timeout_s = 300

# Narrow bounds around the drawn sizes, since the ratioed stages fail far from them
[[device]]
name = "p2"
w = [1.20, 1.60]
l = [0.18, 0.22]

[[device]]
name = "n2"
w = [0.50, 0.70]
l = [0.37, 0.45]

[[device]]
name = "p3"
w = [0.85, 1.10]
l = [0.13, 0.15]

[[device]]
name = "n3"
w = [0.30, 0.40]
l = [0.46, 0.54]

[[device]]
name = "p4"
w = [0.70, 0.90]
l = [0.13, 0.15]

# n4a and n4b, drawn as two gates
[[device]]
name = "n4"
w = [0.60, 0.80]
l = [0.13, 0.15]

[[point]]
name = "typical"
deck = "benches/div2_hold.sp"
post = "python3 -m alder.toggles"
corners = ["tt"]
at = {fin = 3.333e8}
min = {q_toggles_ok = 1}

[[point]]
name = "hold"
deck = "benches/div2_hold.sp"
post = "python3 -m alder.toggles"
corners = ["ss"]
at = {fin = 1.6667e7, vpw = 0.3}
min = {q_toggles_ok = 1}

[[point]]
name = "speed"
deck = "benches/div2_hold.sp"
post = "python3 -m alder.toggles"
corners = ["ff"]
at = {fin = 4e8, vpw = -0.6}
min = {q_toggles_ok = 1}

[objective]
deck = "tests/cases/sizing_energy.sp"
corner = "tt"
at = {fin = 3.333e8}
figure = "energy_fj"
