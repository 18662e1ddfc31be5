import hdl21 as h


@h.module
class alder_endcap_1:
    """End cap: closes the isolation ring and ties the substrate to VSS; it holds no device."""

    VDD, VSS = h.Ports(2)
