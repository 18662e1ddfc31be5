# Sizing of the test cell of tests/cases/sizing_test.stick against the ideal decks
cell = "alder_sizing_test"
seed = 3
corner_files = ["corners.toml"]
same_l = [["p1", "n1"], ["p3", "n3"]]

[search]
first = 6
second = 6
batch = 3

[bounds]
w = [0.30, 1.00]
l = [0.13, 0.30]

[[device]]
name = "p1"

[[device]]
name = "n1"

[[device]]
name = "p2"

[[device]]
name = "n2"
gates = ["n1"]

[[device]]
name = "p3"
w = [0.60, 1.40]

[[device]]
name = "n3"
w = [0.60, 1.00]

[[point]]
name = "level"
deck = "benches/tiny.sp"
corners = ["tt", "ss"]
at = {rval = ["1k", "2k"]}
min = {level = 0.3}

[objective]
deck = "benches/tiny.sp"
corner = "tt"
at = {rval = "1k"}
figure = "level"
