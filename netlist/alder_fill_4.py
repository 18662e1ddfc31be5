import hdl21 as h


@h.module
class alder_fill_4:
    """Fill of four sites: carries the rails, wells and bias strips across a gap; it holds no device."""

    VDD, VSS, VPW, VNW = h.Ports(4)
