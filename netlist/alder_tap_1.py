import hdl21 as h


@h.module
class alder_tap_1:
    """Tap: ties the isolated p-well to VPW and the n-well to VNW; it holds no device."""

    VDD, VSS, VPW, VNW = h.Ports(4)
