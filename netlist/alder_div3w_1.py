import hdl21 as h

from netlist.devices import nmos, pmos


@h.module
class alder_div3w_1:
    """Wired divide-by-3 of two E-TSPC flip-flops, with P_WIR in place of the AND gate, static output buffers and a standby input."""

    CLK, STBY, Q1B, Q2B, VDD, VSS, VPW, VNW = h.Ports(8)
    A1, B1, Q1B_INNER, A2, B2, Q2B_INNER, Q1, Q2, RUN, FOOT, STACK = h.Signals(11)

    # FLIP-FLOP 1, SAMPLING Q2B_INNER
    p1a = pmos(0.30, 0.32)(d=A1, g=Q2B_INNER, s=VDD, b=VNW)
    n1a = nmos(0.58, 0.745)(d=A1, g=CLK, s=VSS, b=VPW)
    p2a = pmos(1.245, 0.20)(d=B1, g=CLK, s=VDD, b=VNW)
    n2a = nmos(1.05, 0.31)(d=B1, g=A1, s=FOOT, b=VPW)
    p3a = pmos(1.66, 0.13)(d=Q1B_INNER, g=B1, s=VDD, b=VNW)
    n3a = nmos(0.30, 1.14)(d=Q1B_INNER, g=CLK, s=FOOT, b=VPW)

    # P_WIR, ALWAYS ON
    pwir = pmos(0.63, 0.13)(d=A2, g=VSS, s=Q1B_INNER, b=VNW)

    # FLIP-FLOP 2, WHOSE FIRST STAGE IS THE WIRED NAND
    p1b = pmos(0.38, 0.32)(d=A2, g=Q2B_INNER, s=VDD, b=VNW)
    n1b = nmos(0.435, 0.80)(d=A2, g=CLK, s=FOOT, b=VPW)
    p2b = pmos(1.99, 0.215)(d=B2, g=CLK, s=VDD, b=VNW)
    n2b = nmos(0.47, 0.135)(d=B2, g=A2, s=FOOT, b=VPW)
    p3b = pmos(1.46, 0.165)(d=Q2B_INNER, g=B2, s=VDD, b=VNW)
    n3b = nmos(0.665, 0.605)(d=Q2B_INNER, g=CLK, s=FOOT, b=VPW)

    # STANDBY: STBY high opens the footer under the dynamic stages and clamps both buffer inputs high.
    # RUN rises again only while CLK is low, so a release never acts as a clock edge.
    ps = pmos(0.60, 0.13)(d=STACK, g=STBY, s=VDD, b=VNW)
    pclk = pmos(1.00, 0.13)(d=RUN, g=CLK, s=STACK, b=VNW)
    ns = nmos(0.30, 0.13)(d=RUN, g=STBY, s=VSS, b=VPW)
    nfa = nmos(1.13, 0.155)(d=FOOT, g=RUN, s=VSS, b=VPW)
    nfb = nmos(1.13, 0.155)(d=FOOT, g=RUN, s=VSS, b=VPW)
    nfc = nmos(1.09, 0.14)(d=FOOT, g=RUN, s=VSS, b=VPW)
    pc1 = pmos(0.30, 0.155)(d=Q1B_INNER, g=RUN, s=VDD, b=VNW)
    pc2 = pmos(0.30, 0.155)(d=Q2B_INNER, g=RUN, s=VDD, b=VNW)

    # BUFFER TO Q1B
    pi1 = pmos(1.685, 0.13)(d=Q1, g=Q1B_INNER, s=VDD, b=VNW)
    ni1 = nmos(0.30, 0.13)(d=Q1, g=Q1B_INNER, s=VSS, b=VPW)
    po1 = pmos(0.745, 0.13)(d=Q1B, g=Q1, s=VDD, b=VNW)
    no1 = nmos(0.54, 0.13)(d=Q1B, g=Q1, s=VSS, b=VPW)

    # BUFFER TO Q2B, WHOSE FIRST NMOS IS TWO GATES BESIDE THE DATA PMOS
    pi2 = pmos(0.95, 0.135)(d=Q2, g=Q2B_INNER, s=VDD, b=VNW)
    ni2a = nmos(0.58, 0.32)(d=Q2, g=Q2B_INNER, s=VSS, b=VPW)
    ni2b = nmos(0.58, 0.32)(d=Q2, g=Q2B_INNER, s=VSS, b=VPW)
    po2 = pmos(1.60, 0.13)(d=Q2B, g=Q2, s=VDD, b=VNW)
    no2 = nmos(1.05, 0.13)(d=Q2B, g=Q2, s=VSS, b=VPW)
