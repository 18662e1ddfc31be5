* sizing_tiny: the cell under test as a divider from an ideal supply; level is its output
.param rval=1k
vdd vdd 0 {vdd}
vss vss 0 0
xdut vss vss vss out vdd vss vss vdd alder_sizing_test
.tran 1n 10n
.meas tran level avg v(out) from=2n to=10n
.end
