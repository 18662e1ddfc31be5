import hdl21 as h

from netlist.devices import nmos, pmos


@h.module
class alder_div3w_1:
    """Wired divide-by-3 of two E-TSPC flip-flops, with P_WIR in place of the AND gate, static output buffers and a standby input."""

    CLK, STBY, Q1B, Q2B, VDD, VSS, VPW, VNW = h.Ports(8)
    A1, B1, Q1B_INNER, A2, B2, Q2B_INNER, Q1, Q2, RUN, FOOT, STACK = h.Signals(11)

    # FLIP-FLOP 1, SAMPLING Q2B_INNER
    p1a = pmos(0.30, 0.33)(d=A1, g=Q2B_INNER, s=VDD, b=VNW)
    n1a = nmos(0.595, 0.615)(d=A1, g=CLK, s=VSS, b=VPW)
    p2a = pmos(1.13, 0.20)(d=B1, g=CLK, s=VDD, b=VNW)
    n2a = nmos(0.97, 0.20)(d=B1, g=A1, s=FOOT, b=VPW)
    p3a = pmos(1.79, 0.13)(d=Q1B_INNER, g=B1, s=VDD, b=VNW)
    n3a = nmos(0.345, 1.18)(d=Q1B_INNER, g=CLK, s=FOOT, b=VPW)

    # P_WIR, ALWAYS ON
    pwir = pmos(0.71, 0.13)(d=A2, g=VSS, s=Q1B_INNER, b=VNW)

    # FLIP-FLOP 2, WHOSE FIRST STAGE IS THE WIRED NAND
    p1b = pmos(0.47, 0.33)(d=A2, g=Q2B_INNER, s=VDD, b=VNW)
    n1b = nmos(0.49, 0.67)(d=A2, g=CLK, s=FOOT, b=VPW)
    p2b = pmos(1.925, 0.13)(d=B2, g=CLK, s=VDD, b=VNW)
    n2b = nmos(0.465, 0.14)(d=B2, g=A2, s=FOOT, b=VPW)
    p3b = pmos(1.51, 0.15)(d=Q2B_INNER, g=B2, s=VDD, b=VNW)
    n3b = nmos(0.755, 0.74)(d=Q2B_INNER, g=CLK, s=FOOT, b=VPW)

    # STANDBY: STBY high opens the footer under the dynamic stages and clamps both buffer inputs high.
    # RUN rises again only while CLK is low, so a release never acts as a clock edge.
    ps = pmos(0.60, 0.13)(d=STACK, g=STBY, s=VDD, b=VNW)
    pclk = pmos(1.00, 0.13)(d=RUN, g=CLK, s=STACK, b=VNW)
    ns = nmos(0.30, 0.13)(d=RUN, g=STBY, s=VSS, b=VPW)
    nfa = nmos(0.885, 0.18)(d=FOOT, g=RUN, s=VSS, b=VPW)
    nfb = nmos(0.885, 0.18)(d=FOOT, g=RUN, s=VSS, b=VPW)
    nfc = nmos(1.155, 0.20)(d=FOOT, g=RUN, s=VSS, b=VPW)
    pc1 = pmos(0.30, 0.18)(d=Q1B_INNER, g=RUN, s=VDD, b=VNW)
    pc2 = pmos(0.30, 0.18)(d=Q2B_INNER, g=RUN, s=VDD, b=VNW)

    # BUFFER TO Q1B
    pi1 = pmos(1.70, 0.145)(d=Q1, g=Q1B_INNER, s=VDD, b=VNW)
    ni1 = nmos(0.475, 0.145)(d=Q1, g=Q1B_INNER, s=VSS, b=VPW)
    po1 = pmos(0.525, 0.18)(d=Q1B, g=Q1, s=VDD, b=VNW)
    no1 = nmos(0.485, 0.18)(d=Q1B, g=Q1, s=VSS, b=VPW)

    # BUFFER TO Q2B, WHOSE FIRST NMOS IS TWO GATES BESIDE THE DATA PMOS
    pi2 = pmos(0.76, 0.175)(d=Q2, g=Q2B_INNER, s=VDD, b=VNW)
    ni2a = nmos(0.435, 0.33)(d=Q2, g=Q2B_INNER, s=VSS, b=VPW)
    ni2b = nmos(0.435, 0.33)(d=Q2, g=Q2B_INNER, s=VSS, b=VPW)
    po2 = pmos(1.335, 0.145)(d=Q2B, g=Q2, s=VDD, b=VNW)
    no2 = nmos(0.82, 0.145)(d=Q2B, g=Q2, s=VSS, b=VPW)
