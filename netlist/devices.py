import hdl21 as h
from hdl21.prefix import µ


def nmos(w, l):
    return h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.CORE, w=w * µ, l=l * µ)


def pmos(w, l):
    return h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.CORE, w=w * µ, l=l * µ)
