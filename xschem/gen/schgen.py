# ==============================================================================
# schgen.py           xschem leaves typed out from device tables
# ==============================================================================

# The tables place kit devices on a grid with a net label on every pin and
# the sizing note beside each device. bw_bias.py and bw_pwr.py use it.
import pathlib
import sys

KIT = "sky130_fd_pr/"
PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res":  {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "mim":  {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
    "pnp":  {"C": (20, 30), "B": (-20, 0), "E": (20, -30)},
}
FET_ATTR = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'"\n'
            'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
            'as="\'int((nf+2)/2) * W/nf * 0.29\'"\n'
            'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
            'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\n'
            'sa=0 sb=0 sd=0')

def header(banner):
    return "v {xschem version=3.4.5 file_version=1.2\n%s\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n" % banner

def sch(path, banner, ports, groups):
    """ports: list of (name, dir); groups: list of (title, [device...]);
    device: dict kind, name, model, nets{pin:net}, params(str), note"""
    out = [header(banner)]
    script = pathlib.Path(sys.argv[0]).name
    out.append("T {Typed out by xschem/gen/%s. Edit the device table there, not here.} -200 -160 0 0 0.3 0.3 {}\n" % script)
    labn = [0]
    def lab(x, y, net, flip):
        labn[0] += 1
        out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}\n" % (x, y, flip, labn[0], net))
    # ports column
    y = 0
    for i, (name, d) in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[d]
        out.append("C {%s} -200 %d 0 0 {name=p%d lab=%s}\n" % (sym, y, i + 1, name))
        y += 30
    gy = 0
    for title, devs in groups:
        out.append("T {%s} 0 %d 0 0 0.4 0.4 {}\n" % (title, gy - 90))
        x = 0
        for d in devs:
            k = d["kind"]
            pins = PINS["nfet" if k in ("nfet", "nfet_lvt") else "pfet" if k in ("pfet", "pfet_lvt") else k]
            if k in ("nfet", "pfet", "nfet_lvt", "pfet_lvt"):
                model = {"nfet": "nfet_01v8", "pfet": "pfet_01v8", "nfet_lvt": "nfet_01v8_lvt", "pfet_lvt": "pfet_01v8_lvt"}[k]
                w, l, nf = d["W"], d["L"], d.get("nf", 1)
                attr = "name=%s\nW=%s\nL=%s\nnf=%s\nmult=1\n%s\nmodel=%s\nspiceprefix=X\n" % (d["name"], w, l, nf, FET_ATTR, model)
                sym = KIT + model + ".sym"
            elif k == "res":
                attr = "name=%s\nL=%s\nmodel=res_high_po_0p35\nspiceprefix=X\nmult=1" % (d["name"], d["L"])
                sym = KIT + "res_high_po_0p35.sym"
            elif k == "mim":
                attr = "name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X" % (d["name"], d["W"], d["L"])
                sym = KIT + "cap_mim_m3_1.sym"
            elif k == "pnp":
                attr = "name=%s\nmodel=pnp_05v5_W0p68L0p68\nm=1\nspiceprefix=X" % d["name"]
                sym = KIT + "pnp_05v5.sym"
            elif k == "capa":
                attr = "name=%s\nm=1\nvalue=%s" % (d["name"], d["value"])
                sym = "capa.sym"
            out.append("C {%s} %d %d 0 0 {%s}\n" % (sym, x, gy, attr))
            for pin, (px, py) in pins.items():
                flip = 0 if px <= 0 and pin in ("G", "B") and k in ("res",) else (1 if px > 0 or (px == 0 and False) else 0)
                if pin in ("G",) or (k in ("res", "pnp") and pin == "B"):
                    flip = 0
                else:
                    flip = 1
                lab(x + px, gy + py, d["nets"][pin], flip)
            if d.get("note"):
                out.append("T {%s} %d %d 0 0 0.2 0.2 {}\n" % (d["note"], x - 20, gy + 50))
            x += 260
        gy += 260
    open(path, "w").write("".join(out))

def sym(path, banner, ports):
    n = len(ports)
    h = 20 * n + 20
    out = ["v {xschem version=3.4.5 file_version=1.2\n%s\n}\nG {}\n" % banner,
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}\n',
           "L 4 -100 -20 100 -20 {}\nL 4 -100 %d 100 %d {}\nL 4 -100 -20 -100 %d {}\nL 4 100 -20 100 %d {}\n" % (h - 20, h - 20, h - 20, h - 20)]
    left = [p for p in ports if p[1] != "out"]
    right = [p for p in ports if p[1] == "out"]
    pos = {}
    for i, p in enumerate(left):
        pos[p[0]] = (-120, 20 * i)
    for i, p in enumerate(right):
        pos[p[0]] = (120, 20 * i)
    for name, d in ports:
        x, y = pos[name]
        xe = -100 if x < 0 else 100
        out.append("L 4 %d %d %d %d {}\n" % (x, y, xe, y))
        out.append("B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}\n" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, name, d))
        if x < 0:
            out.append("T {%s} -95 %d 0 0 0.2 0.2 {}\n" % (name, y - 6))
        else:
            out.append("T {%s} 95 %d 0 1 0.2 0.2 {}\n" % (name, y - 6))
    out.append("T {@symname} -60 %d 0 0 0.3 0.3 {}\n" % (h - 15))
    out.append("T {@name} -60 -45 0 0 0.2 0.2 {}\n")
    open(path, "w").write("".join(out))


RULE = "* " + "=" * 74
def banner(name, text):
    return "%s\n* %-20s %s\n%s" % (RULE, name, text, RULE)


def n(name, d, g, s, W, L, nf=1, note="", kind="nfet", b=None):
    return dict(kind=kind, name=name, W=W, L=L, nf=nf, note=note,
                nets={"D": d, "G": g, "S": s, "B": b or ("VSS" if kind.startswith("n") else "VDDA")})
def p(name, d, g, s, W, L, nf=1, note="", kind="pfet", b=None):
    return n(name, d, g, s, W, L, nf, note, kind, b)
def r(name, a, b, note="", L=150):
    return dict(kind="res", name=name, L=L, note=note, nets={"P": a, "M": b, "B": "VSS"})
def q(name, e, note=""):
    return dict(kind="pnp", name=name, note=note, nets={"C": "VSS", "B": "VSS", "E": e})
def c(name, a, b, W, L, note=""):
    return dict(kind="mim", name=name, W=W, L=L, note=note, nets={"c0": a, "c1": b})
def w(net, value):
    return dict(kind="capa", name="Cw" + net, value=value, note="wire load, estimate", nets={"p": net, "m": "VSS"})

