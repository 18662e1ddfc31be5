import hdl21 as h

from netlist.devices import nmos, pmos


@h.module
class alder_sizing_test:
    """Test cell of the sizing script."""

    A, B, CLK, Y, VDD, VSS, VPW, VNW = h.Ports(8)
    X = h.Signal()

    p1 = pmos(0.50, 0.15)(d=X, g=A, s=VDD, b=VNW)
    n1 = nmos(0.30, 0.15)(d=X, g=A, s=VSS, b=VPW)
    p2 = pmos(0.40, 0.20)(d=Y, g=CLK, s=X, b=VNW)
    n2 = nmos(0.30, 0.30)(d=Y, g=B, s=X, b=VPW)

    # OUTPUT STAGE, ITS PMOS ONE DEVICE ON TWO GATES
    p3 = pmos(0.70, 0.13)(d=Y, g=X, s=VDD, b=VNW)
    n3a = nmos(0.30, 0.13)(d=Y, g=X, s=VSS, b=VPW)
    n3b = nmos(0.30, 0.13)(d=Y, g=X, s=VSS, b=VPW)
