* sizing_broken: a deck that ngspice refuses, for an element with no model
vdd vdd 0 {vdd}
vss vss 0 0
xdut vss vss vss out vdd vss vss vdd alder_sizing_test
xbroken out vss no_such_subcircuit
.tran 1n 10n
.meas tran level avg v(out) from=2n to=10n
.end
