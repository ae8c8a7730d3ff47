# ==============================================================================
# sheet.py            xschem leaves typed out from device lists
# ==============================================================================

# bw_bbamp.py and bw_comp.py use it.
import pathlib
import sys

MOS_EXTRA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'"\n'
             'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'"\n'
             'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\n'
             'sa=0 sb=0 sd=0')

PINS = {
    'nfet': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pfet': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
    'res':  {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
    'mim':  {'c0': (0, -30), 'c1': (0, 30)},
    'capa': {'p': (0, -30), 'm': (0, 30)},
}

class Sheet:
    def __init__(self, name, banner, ports):
        self.name, self.banner, self.ports = name, banner, ports
        self.items, self.texts, self.labels = [], [], 0
        self.x, self.y, self.col = 0, 0, 0

    def section(self, title):
        self.col += 1
        self.x, self.y = self.col * 900, 0
        self.texts.append((self.x - 60, -120, title, 0.5))

    def _place(self, sym, kind, props, pins, note):
        x, y = self.x, self.y
        self.items.append('C {%s} %d %d 0 0 {%s}' % (sym, x, y, props))
        for pin, net in pins.items():
            dx, dy = PINS[kind][pin]
            self.labels += 1
            flip = 1 if dx < 0 else 0
            self.items.append('C {devices/lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}'
                              % (x + dx, y + dy, flip, self.labels, net))
        if note:
            self.texts.append((x + 120, y - 20, note, 0.25))
        self.y += 140
        if self.y > 6000:
            self.x += 450
            self.y = 0

    def mos(self, name, kind, model, d, g, s, b, W, L, nf=1, note=''):
        props = 'name=%s\nL=%s\nW=%s\nnf=%d\nmult=1\n%s\nmodel=%s\nspiceprefix=X' % (
            name, L, W, nf, MOS_EXTRA, model)
        self._place('sky130_fd_pr/%s.sym' % model, kind, props,
                    {'D': d, 'G': g, 'S': s, 'B': b}, note)

    def nfet(self, name, d, g, s, W, L, nf=1, note='', b='VSS', model='nfet_01v8'):
        self.mos(name, 'nfet', model, d, g, s, b, W, L, nf, note)

    def pfet(self, name, d, g, s, W, L, nf=1, note='', b='VDDA', model='pfet_01v8'):
        self.mos(name, 'pfet', model, d, g, s, b, W, L, nf, note)

    def res(self, name, p, m, L, note='', b='VSS'):
        props = 'name=%s\nL=%s\nmodel=res_high_po_0p35\nspiceprefix=X\nmult=1' % (name, L)
        self._place('sky130_fd_pr/res_high_po_0p35.sym', 'res', props,
                    {'P': p, 'M': m, 'B': b}, note)

    def mim(self, name, top, bottom, W, L, note=''):
        props = 'name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X' % (name, W, L)
        self._place('sky130_fd_pr/cap_mim_m3_1.sym', 'mim', props,
                    {'c0': top, 'c1': bottom}, note)

    def wire_load(self, net, value):
        props = 'name=Cw%s\nm=1\nvalue=%s' % (net, value)
        self._place('devices/capa.sym', 'capa', props, {'p': net, 'm': 'VSS'},
                    'wire load, estimate')

    def inverter(self, name, inp, out, supply, Wn=0.42, Wp=0.84, L=0.15, note=''):
        self.pfet('MP' + name, out, inp, supply, Wp, L, b=supply, note=note)
        self.nfet('MN' + name, out, inp, 'VSS', Wn, L)

    def write(self, path):
        rule = '* ' + '=' * 74
        out = ['v {xschem version=3.4.7 file_version=1.2',
               rule, '* %-21s%s' % (self.name + '.sch', self.banner), rule, '}',
               'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        script = pathlib.Path(sys.argv[0]).name
        out.append('T {Typed out by xschem/gen/%s. Edit the device list there, not here.} '
                   '-300 -160 0 0 0.3 0.3 {}' % script)
        for x, y, text, size in self.texts:
            out.append('T {%s} %d %d 0 0 %s %s {}' % (text, x, y, size, size))
        for i, (port, kind) in enumerate(self.ports):
            out.append('C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (kind, -300, i * 40, i + 1, port))
        out.extend(self.items)
        open(path, 'w').write('\n'.join(out) + '\n')


def symbol(path, name, banner, ports):
    rule = '* ' + '=' * 74
    n = len(ports)
    height = max(n, 2) * 20 + 20
    out = ['v {xschem version=3.4.7 file_version=1.2',
           rule, '* %-21s%s' % (name + '.sym', banner), rule, '}',
           'G {}',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           'V {}', 'S {}', 'E {}',
           'L 4 -100 -20 100 -20 {}',
           'B 4 -100 -20 100 %d {}' % (height - 20),
           'T {@symname} 0 -45 0 0 0.3 0.3 {hcenter=true}',
           'T {@name} 0 -70 0 0 0.25 0.25 {hcenter=true}']
    for i, (port, kind) in enumerate(ports):
        direction = {'ipin': 'in', 'opin': 'out', 'iopin': 'inout'}[kind]
        y = i * 20
        out.append('B 5 -122.5 %.1f -117.5 %.1f {name=%s dir=%s}' % (y - 2.5, y + 2.5, port, direction))
        out.append('L 4 -120 %d -100 %d {}' % (y, y))
        out.append('T {%s} -95 %d 0 0 0.2 0.2 {}' % (port, y - 6))
    open(path, 'w').write('\n'.join(out) + '\n')
