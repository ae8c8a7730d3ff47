# ==============================================================================
# bw_pwr.py           device table of the headers and clamps
# ==============================================================================

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from schgen import *


ports = [("VDD", "inout"), ("VSS", "inout"), ("PD", "in"), ("VDDA", "inout"), ("VDDD", "inout"),
         ("READYI", "in"), ("DOUTI", "in"), ("WAKEI", "in"), ("READY", "out"), ("DOUT", "out"), ("WAKE", "out")]

def nv(name, d, g, s, W, L, nf=1, note=""):
    return n(name, d, g, s, W, L, nf, note, "nfet", "VSS")
def pv(name, d, g, s, W, L, nf=1, note=""):
    return p(name, d, g, s, W, L, nf, note, "pfet", "VDD")

headers = [
    pv("M1", "VDDA", "gate", "VDD", 120, 0.18, 24, note="L = 0.18 for leakage, 30 mV at 700 uA"),
    pv("M2", "VDDD", "gate", "VDD", 16, 0.18, 4, note="logic header, 9 mV at 30 uA"),
    w("gate", "20f"),
]
buffer = [
    pv("M3", "PD_b", "PD", "VDD", 0.84, 0.18),
    nv("M4", "PD_b", "PD", "VSS", 0.42, 0.18),
    pv("M5", "gate", "PD_b", "VDD", 2, 0.18, note="drives 0.3 pF of header gate"),
    nv("M6", "gate", "PD_b", "VSS", 1, 0.18),
]
clamps = []
for i, sig in enumerate(["READY", "DOUT", "WAKE"]):
    base = 7 + 6 * i
    inner = sig.lower() + "_n"
    clamps += [
        pv("M%d" % base, inner, sig + "I", "VDD", 0.84, 0.18, note="gated by PD_b, so a floating input draws nothing" if i == 0 else ""),
        pv("M%d" % (base + 1), inner, "PD_b", "VDD", 0.84, 0.18),
        nv("M%d" % (base + 2), inner, sig + "I", sig.lower() + "_stack", 0.84, 0.18),
        nv("M%d" % (base + 3), sig.lower() + "_stack", "PD_b", "VSS", 0.84, 0.18),
        pv("M%d" % (base + 4), sig, inner, "VDD", 4, 0.18, note="drives 1 pF of pad load" if i == 0 else ""),
        nv("M%d" % (base + 5), sig, inner, "VSS", 2, 0.18),
    ]
groups = [("Headers", headers), ("Always-on PD buffer", buffer), ("Output clamps", clamps)]
sch(HERE / "../bw_pwr.sch", banner("bw_pwr.sch", "power headers, PD buffer and output clamps"), ports, groups)
sym(HERE / "../bw_pwr.sym", banner("bw_pwr.sym", "power headers, PD buffer and output clamps"), ports)
