import hdl21 as h

from netlist.devices import nmos, pmos


@h.module
class alder_div2_1:
    """Divide-by-2: TSPC toggle flip-flop, rising edge, with QB fed back to its data input and a static inverter to Q."""

    CLK, Q, VDD, VSS, VPW, VNW = h.Ports(6)
    A, B, QB, X, Y, Z = h.Signals(6)

    # FIRST STAGE, A
    p1 = pmos(0.30, 0.18)(d=X, g=QB, s=VDD, b=VNW)
    p2 = pmos(0.52, 0.15)(d=A, g=CLK, s=X, b=VNW)
    n1 = nmos(0.30, 0.13)(d=A, g=QB, s=VSS, b=VPW)

    # SECOND STAGE, B
    p3 = pmos(0.305, 0.13)(d=B, g=CLK, s=VDD, b=VNW)
    n2 = nmos(0.45, 0.13)(d=B, g=A, s=Y, b=VPW)
    n3 = nmos(0.425, 0.15)(d=Y, g=CLK, s=VSS, b=VPW)

    # THIRD STAGE, QB
    p4 = pmos(0.37, 0.13)(d=QB, g=B, s=VDD, b=VNW)
    n4 = nmos(0.31, 0.13)(d=QB, g=CLK, s=Z, b=VPW)
    n5 = nmos(0.30, 0.13)(d=Z, g=B, s=VSS, b=VPW)

    # OUTPUT INVERTER, ITS PMOS IN TWO GATES
    p6a = pmos(0.30, 0.13)(d=Q, g=QB, s=VDD, b=VNW)
    p6b = pmos(0.30, 0.13)(d=Q, g=QB, s=VDD, b=VNW)
    n6 = nmos(0.30, 0.13)(d=Q, g=QB, s=VSS, b=VPW)
