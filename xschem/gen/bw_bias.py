# ==============================================================================
# bw_bias.py          device table of the bias
# ==============================================================================

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from schgen import *

ports = [("VDDA", "inout"), ("VSS", "inout"), ("IBLNA", "out"), ("IBDET", "out"),
         ("IBBB", "out"), ("IBCMP", "out"), ("ITRIM", "out"), ("BIASOK", "out")]

UNIT_N = dict(W=0.5, L=6.25)
core = [
    n("M1", "nbias", "nbias", "VSS", note="unit, strong inversion at 1 uA", **UNIT_N),
    n("M2A", "pbias", "nbias", "degeneration", note="K = 4, one unit each", **UNIT_N),
    n("M2B", "pbias", "nbias", "degeneration", **UNIT_N),
    n("M2C", "pbias", "nbias", "degeneration", **UNIT_N),
    n("M2D", "pbias", "nbias", "degeneration", **UNIT_N),
    r("R1", "degeneration", "VSS", note="150 kohm unit, gm = 1/R"),
    p("M3", "nbias", "pbias", "VDDA", 2, 2, note="unit PMOS, 1 uA"),
    p("M4", "pbias", "pbias", "VDDA", 2, 2, note="unit PMOS diode"),
]
outputs = [
    p("M5", "IBLNA", "pbias", "VDDA", 20, 2, 10, note="10 units, 10 uA"),
    p("M6", "IBDET", "pbias", "VDDA", 8, 2, 4, note="4 units, 4 uA, follower output resistance well under the baseband input resistors"),
    p("M7", "IBBB", "pbias", "VDDA", 20, 2, 10, note="10 units, 10 uA"),
    p("M8", "IBCMP", "pbias", "VDDA", 10, 2, 5, note="5 units, 5 uA"),
    w("pbias", "30f"), w("nbias", "20f"),
    w("IBLNA", "50f"), w("IBDET", "50f"), w("IBBB", "50f"), w("IBCMP", "50f"), w("ITRIM", "50f"),
]
startup = [
    p("M9", "kick", "nbias", "VDDA", 0.5, 20, note="weak pull-up, off once nbias is up"),
    n("M10", "kick", "nbias", "VSS", 1, 1, note="pulls kick low once started"),
    n("M11", "pbias", "kick", "VSS", 0.5, 12, note="injector, long L limits overshoot"),
    c("C1", "kick", "VDDA", 4, 4, note="kick follows a fast VDDA step"),
]
detect = [
    n("M12", "unit", "nbias", "VSS", note="copy of M1", **UNIT_N),
    p("M13", "unit", "unit", "VDDA", 2, 2, note="unit PMOS diode"),
    p("M14", "sense", "unit", "VDDA", 4, 2, note="2 units against the replica's 1, a margin for mismatch"),
    n("M15A", "sense", "nbias", "replica", note="replica of M2A to M2D", **UNIT_N),
    n("M15B", "sense", "nbias", "replica", **UNIT_N),
    n("M15C", "sense", "nbias", "replica", **UNIT_N),
    n("M15D", "sense", "nbias", "replica", **UNIT_N),
    r("R2", "replica", "VSS", note="replica of R1"),
    n("M16", "sense", "kick", "VSS", 0.5, 1, note="holds sense low while stuck"),
    c("C2", "unit", "VDDA", 4, 4, note="keeps M14 off on a VDDA step"),
    c("C3", "sense", "VSS", 4, 4),
]
flag = [
    p("M17", "sense_b", "sense", "VDDA", 0.84, 0.5),
    n("M18", "sense_b", "sense", "VSS", 0.42, 0.5),
    p("M19", "BIASOK", "sense_b", "VDDA", 0.84, 0.5),
    n("M20", "BIASOK", "sense_b", "VSS", 0.42, 0.5),
    w("BIASOK", "20f"),
]
P = dict(ptat_l=54, ctat_l=590, leak_l=8, pair_w=8, pair_l=4, sink_w=2, sink_l=8, branch_w=2, branch_l=2)
for a in sys.argv[1:]:
    k, v = a.split("="); P[k] = float(v)

reference = [
    p("M21", "tail", "pbias", "VDDA", 2, 2, note="1 uA tail"),
    p("M22", "mirror", "qb", "tail", P["pair_w"], P["pair_l"], kind="pfet_lvt", note="large lvt pair, its offset adds to VT ln 8"),
    p("M23", "drive", "qa", "tail", P["pair_w"], P["pair_l"], kind="pfet_lvt"),
    n("M24", "mirror", "mirror", "VSS", P["sink_w"], P["sink_l"]),
    n("M25", "drive", "mirror", "VSS", P["sink_w"], P["sink_l"]),
    c("C4", "drive", "VDDA", 10, 10, note="dominant pole of the loop"),
    p("M26", "qa", "drive", "VDDA", 2 * P["branch_w"], P["branch_l"], 2, note="branch A, two long fingers for matching"),
    p("M28", "qb", "drive", "VDDA", 2 * P["branch_w"], P["branch_l"], 2, note="branch B, matched to M26"),
    p("M27", "ITRIM", "drive", "VDDA", P["branch_w"], P["branch_l"], 1, note="ITRIM, one finger of M26"),
    q("Q1", "qa", note="one pnp"),
    r("R10", "qa", "VSS", note="CTAT share, VBE over R", L=P["ctat_l"]),
    r("R11", "qb", "qe", note="PTAT share, VT ln 8 over R", L=P["ptat_l"]),
    r("R12", "qb", "VSS", note="matched to R10", L=P["ctat_l"]),
] + [q("Q%d" % i, "qe", note="eight pnp, separate draws" if i == 2 else "") for i in range(2, 10)] + [
    p("M29", "qa", "pbias", "VDDA", 0.5, P["leak_l"], note="start-up leak into A, drives the loop out of zero current"),
]
groups = [("Beta multiplier", core), ("Bias outputs", outputs), ("Start-up", startup),
          ("Start detector", detect), ("BIASOK driver", flag), ("Trim unit reference", reference)]

sch(HERE / "../bw_bias.sch", banner("bw_bias.sch", "beta-multiplier bias and trim reference"), ports, groups)
sym(HERE / "../bw_bias.sym", banner("bw_bias.sym", "beta-multiplier bias and trim reference"), ports)
