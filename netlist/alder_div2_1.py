import hdl21 as h

from netlist.devices import nmos, pmos


@h.module
class alder_div2_1:
    """Divide-by-2: E-TSPC flip-flop with QB fed back to its data input, and keepers on B and QB."""

    CLK, Q, VDD, VSS, VPW, VNW = h.Ports(6)
    A, B, QB, KEEP = h.Signals(4)

    # FIRST STAGE, A, WITH AN NMOS THAT HOLDS A LOW WHILE QB IS HIGH
    p1 = pmos(0.30, 0.45)(d=A, g=QB, s=VDD, b=VNW)
    n1 = nmos(0.30, 0.46)(d=A, g=CLK, s=VSS, b=VPW)
    nhold = nmos(0.30, 0.50)(d=A, g=QB, s=VSS, b=VPW)

    # SECOND STAGE, B, KEPT HIGH WHILE BOTH A AND QB ARE LOW
    p2 = pmos(1.40, 0.20)(d=B, g=CLK, s=VDD, b=VNW)
    n2 = nmos(0.60, 0.41)(d=B, g=A, s=VSS, b=VPW)
    pkeepa = pmos(0.30, 0.50)(d=KEEP, g=A, s=VDD, b=VNW)
    pkeepb = pmos(0.30, 0.50)(d=B, g=QB, s=KEEP, b=VNW)

    # THIRD STAGE, QB
    p3 = pmos(0.97, 0.13)(d=QB, g=B, s=VDD, b=VNW)
    n3 = nmos(0.30, 0.50)(d=QB, g=CLK, s=VSS, b=VPW)

    # WEAK INVERTER FROM Q THAT KEEPS QB THROUGH A LONG PHASE
    pkeep = pmos(0.30, 2.00)(d=QB, g=Q, s=VDD, b=VNW)
    nkeep = nmos(0.30, 2.00)(d=QB, g=Q, s=VSS, b=VPW)

    # OUTPUT INVERTER, ITS NMOS IN TWO GATES
    p4 = pmos(0.80, 0.13)(d=Q, g=QB, s=VDD, b=VNW)
    n4a = nmos(0.30, 0.13)(d=Q, g=QB, s=VSS, b=VPW)
    n4b = nmos(0.30, 0.13)(d=Q, g=QB, s=VSS, b=VPW)
