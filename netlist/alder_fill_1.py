import hdl21 as h


@h.module
class alder_fill_1:
    """Fill of one site: carries the rails, wells and bias strips across a gap; it holds no device."""

    VDD, VSS, VPW, VNW = h.Ports(4)
