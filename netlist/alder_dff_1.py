import hdl21 as h

from netlist.devices import nmos, pmos


@h.module
class alder_dff_1:
    """E-TSPC D flip-flop, rising edge, with a static output inverter."""

    D, CLK, Q, VDD, VSS, VPW, VNW = h.Ports(7)
    A, B, QB = h.Signals(3)

    # FIRST STAGE, A
    p1 = pmos(0.30, 0.50)(d=A, g=D, s=VDD, b=VNW)
    n1 = nmos(0.30, 0.60)(d=A, g=CLK, s=VSS, b=VPW)

    # SECOND STAGE, B
    p2 = pmos(1.70, 0.13)(d=B, g=CLK, s=VDD, b=VNW)
    n2 = nmos(0.60, 0.40)(d=B, g=A, s=VSS, b=VPW)

    # THIRD STAGE, QB
    p3 = pmos(0.60, 0.13)(d=QB, g=B, s=VDD, b=VNW)
    n3 = nmos(0.30, 0.80)(d=QB, g=CLK, s=VSS, b=VPW)

    # OUTPUT INVERTER
    p4 = pmos(0.80, 0.13)(d=Q, g=QB, s=VDD, b=VNW)
    n4 = nmos(0.50, 0.13)(d=Q, g=QB, s=VSS, b=VPW)
