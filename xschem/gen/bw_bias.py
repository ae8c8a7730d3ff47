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
    p("M6", "IBDET", "pbias", "VDDA", 4, 2, 2, note="2 units, 2 uA"),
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
trim = [
    r("R3", "VDDA", "divider1", note="divider of six units, VDDA/6"),
    r("R4", "divider1", "divider2"),
    r("R5", "divider2", "divider3"),
    r("R6", "divider3", "divider4"),
    r("R7", "divider4", "vref"),
    r("R8", "vref", "VSS"),
    p("M21", "tail", "pbias", "VDDA", 2, 2, note="1 uA tail"),
    p("M22", "mirror", "feedback", "tail", 4, 2, kind="pfet_lvt", note="lvt pair for headroom at 0.3 V"),
    p("M23", "drive", "vref", "tail", 4, 2, kind="pfet_lvt"),
    n("M24", "mirror", "mirror", "VSS", 1, 4),
    n("M25", "drive", "mirror", "VSS", 1, 4),
    p("M26", "feedback", "drive", "VDDA", 4, 2, 2, note="2 uA into R9"),
    p("M27", "ITRIM", "drive", "VDDA", 4, 2, 2, note="matched to M26"),
    r("R9", "feedback", "VSS", note="same unit as R1"),
    c("C4", "drive", "VDDA", 10, 10, note="dominant pole of the loop"),
]
groups = [("Beta multiplier", core), ("Bias outputs", outputs), ("Start-up", startup),
          ("Start detector", detect), ("BIASOK driver", flag), ("Trim unit reference", trim)]

sch(HERE / "../bw_bias.sch", banner("bw_bias.sch", "beta-multiplier bias and trim reference"), ports, groups)
sym(HERE / "../bw_bias.sym", banner("bw_bias.sym", "beta-multiplier bias and trim reference"), ports)
