import hdl21 as h

from netlist.devices import nmos, pmos


@h.module
class alder_div3w_1:
    """Wired divide-by-3 of two E-TSPC flip-flops, with P_WIR in place of the AND gate and static output buffers."""

    CLK, Q1B, Q2B, VDD, VSS, VPW, VNW = h.Ports(7)
    A1, B1, Q1B_INNER, A2, B2, Q2B_INNER, Q1, Q2 = h.Signals(8)

    # FLIP-FLOP 1, SAMPLING Q2B_INNER
    p1a = pmos(0.30, 0.43)(d=A1, g=Q2B_INNER, s=VDD, b=VNW)
    n1a = nmos(0.54, 0.77)(d=A1, g=CLK, s=VSS, b=VPW)
    p2a = pmos(1.28, 0.13)(d=B1, g=CLK, s=VDD, b=VNW)
    n2a = nmos(1.05, 0.41)(d=B1, g=A1, s=VSS, b=VPW)
    p3a = pmos(1.55, 0.13)(d=Q1B_INNER, g=B1, s=VDD, b=VNW)
    n3a = nmos(0.30, 1.13)(d=Q1B_INNER, g=CLK, s=VSS, b=VPW)

    # P_WIR, ALWAYS ON
    pwir = pmos(0.49, 0.13)(d=A2, g=VSS, s=Q1B_INNER, b=VNW)

    # FLIP-FLOP 2, WHOSE FIRST STAGE IS THE WIRED NAND
    p1b = pmos(0.46, 0.43)(d=A2, g=Q2B_INNER, s=VDD, b=VNW)
    n1b = nmos(0.30, 0.68)(d=A2, g=CLK, s=VSS, b=VPW)
    p2b = pmos(1.90, 0.13)(d=B2, g=CLK, s=VDD, b=VNW)
    n2b = nmos(0.51, 0.13)(d=B2, g=A2, s=VSS, b=VPW)
    p3b = pmos(1.50, 0.13)(d=Q2B_INNER, g=B2, s=VDD, b=VNW)
    n3b = nmos(0.70, 0.85)(d=Q2B_INNER, g=CLK, s=VSS, b=VPW)

    # BUFFER TO Q1B
    pi1 = pmos(1.49, 0.13)(d=Q1, g=Q1B_INNER, s=VDD, b=VNW)
    ni1 = nmos(0.34, 0.13)(d=Q1, g=Q1B_INNER, s=VSS, b=VPW)
    po1 = pmos(0.80, 0.13)(d=Q1B, g=Q1, s=VDD, b=VNW)
    no1 = nmos(0.50, 0.13)(d=Q1B, g=Q1, s=VSS, b=VPW)

    # BUFFER TO Q2B, WHOSE FIRST NMOS IS TWO GATES BESIDE THE DATA PMOS
    pi2 = pmos(1.00, 0.13)(d=Q2, g=Q2B_INNER, s=VDD, b=VNW)
    ni2a = nmos(0.45, 0.43)(d=Q2, g=Q2B_INNER, s=VSS, b=VPW)
    ni2b = nmos(0.45, 0.43)(d=Q2, g=Q2B_INNER, s=VSS, b=VPW)
    po2 = pmos(1.60, 0.13)(d=Q2B, g=Q2, s=VDD, b=VNW)
    no2 = nmos(1.00, 0.13)(d=Q2B, g=Q2, s=VSS, b=VPW)
