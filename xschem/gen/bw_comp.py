# ==============================================================================
# bw_comp.py          device list of the comparator
# ==============================================================================

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from sheet import Sheet, symbol

P = dict(pair_w=40, pair_l=2, pair_nf=4, degeneration_l=100, sink_w=16, sink_l=16,
         load_w=8, load_l=8, mirror_w=2, mirror_l=8, unit_w=0.7, unit_l=6, trim_diodes=37)
for a in sys.argv[1:]:
    k, v = a.split('='); P[k] = float(v)

PORTS = [('VDDA', 'iopin'), ('VDDD', 'iopin'), ('VSS', 'iopin'), ('BBP', 'ipin'), ('BBN', 'ipin'),
         ('TRIM4', 'ipin'), ('TRIM3', 'ipin'), ('TRIM2', 'ipin'), ('TRIM1', 'ipin'), ('TRIM0', 'ipin'),
         ('SEARCH', 'ipin'), ('THREN', 'ipin'), ('CMP', 'opin'), ('IBCMP', 'iopin'), ('ITRIM', 'iopin')]
BANNER = 'trimmed continuous-time comparator'
s = Sheet('bw_comp', BANNER, PORTS)

s.section('Bias')
s.nfet('MNB', 'IBCMP', 'IBCMP', 'VSS', P['sink_w'], P['sink_l'], note='IBCMP diode, 5 uA, large area for matching')
s.nfet('MNTA', 'sa', 'IBCMP', 'VSS', P['sink_w'], P['sink_l'], note='one 5 uA sink a side, copies of the diode')
s.nfet('MNTB', 'sb', 'IBCMP', 'VSS', P['sink_w'], P['sink_l'])
for i in range(int(P['trim_diodes'])):
    note = 'ITRIM diode of %d unit devices, each unit ITRIM/%d at every corner' % (P['trim_diodes'], P['trim_diodes'])
    s.nfet('MTD%d' % (i + 1), 'ITRIM', 'ITRIM', 'VSS', P['unit_w'], P['unit_l'], note=note if i == 0 else '')

s.section('Input stage')
s.nfet('M1', 'la', 'BBP', 'sa', P['pair_w'], P['pair_l'], nf=int(P['pair_nf']), model='nfet_01v8_lvt',
       note='lvt pair near weak inversion, 1/gm near 8 kohm, sinks stay saturated at 0.85 V common mode')
s.nfet('M2', 'lb', 'BBN', 'sb', P['pair_w'], P['pair_l'], nf=int(P['pair_nf']), model='nfet_01v8_lvt', note='matched to M1')
s.res('RD', 'sa', 'sb', P['degeneration_l'], note='degeneration sets gm, so the step is a resistor ratio, no DC drop')
s.pfet('MP1', 'la', 'la', 'VDDA', P['load_w'], P['load_l'], model='pfet_01v8_lvt',
       note='diode load, long for matching, lvt for headroom')
s.pfet('MP2', 'lb', 'lb', 'VDDA', P['load_w'], P['load_l'], model='pfet_01v8_lvt', note='matched to MP1')
s.wire_load('la', '10f')
s.wire_load('lb', '10f')
s.wire_load('BBP', '5f')
s.wire_load('BBN', '5f')

s.section('Second stage and output')
s.pfet('MP3', 'out', 'la', 'VDDA', P['load_w'], P['load_l'], model='pfet_01v8_lvt', note='1:1 copy of the la load')
s.pfet('MP4', 'mir', 'lb', 'VDDA', P['load_w'], P['load_l'], model='pfet_01v8_lvt', note='1:1 copy of the lb load')
s.nfet('MN3', 'mir', 'mir', 'VSS', P['mirror_w'], P['mirror_l'], note='mirror folds the lb copy onto out, long for matching')
s.nfet('MN4', 'out', 'mir', 'VSS', P['mirror_w'], P['mirror_l'], note='matched to MN3')
s.pfet('MPO1', 'outn', 'out', 'VDDD', 0.84, 0.3, b='VDDD', note='long L limits crowbar current at the trip')
s.nfet('MNO1', 'outn', 'out', 'VSS', 0.42, 0.3)
s.pfet('MPO2', 'CMP', 'outn', 'VDDD', 0.84, 0.15, b='VDDD', note='last inverter on VDDD drives CMP rail to rail')
s.nfet('MNO2', 'CMP', 'outn', 'VSS', 0.42, 0.15)

s.section('Logic inputs')
for pin in ['TRIM4', 'TRIM3', 'TRIM2', 'TRIM1', 'TRIM0', 'SEARCH', 'THREN']:
    low = pin.lower()
    s.pfet('MPI' + pin, low + '_n', pin, 'VDDA', 0.84, 0.15, note='minimum inverters give both phases' if pin == 'TRIM4' else '')
    s.nfet('MNI' + pin, low + '_n', pin, 'VSS', 0.42, 0.15)
    s.pfet('MPB' + pin, low + '_p', low + '_n', 'VDDA', 0.84, 0.15)
    s.nfet('MNB' + pin, low + '_p', low + '_n', 'VSS', 0.42, 0.15)

s.section('Trim units')
unit = 0
def trim_unit(on_node, off_node, on_gate, off_gate, note=''):
    global unit
    unit += 1
    drain = 'unit%d' % unit
    s.nfet('MU%d' % unit, drain, 'ITRIM', 'VSS', P['unit_w'], P['unit_l'], note=note)
    s.nfet('MSA%d' % unit, on_node, on_gate, drain, 0.42, 0.15, note='minimum switches, a unit each' if unit == 1 else '')
    s.nfet('MSB%d' % unit, off_node, off_gate, drain, 0.42, 0.15)

for bit, weight in [(4, 16), (3, 8), (2, 4), (1, 2), (0, 1)]:
    for i in range(weight):
        note = 'TRIM%d group, %d units' % (bit, weight) if i == 0 else ''
        if bit == 4 and i == 0:
            note += ', near 28 nA, long L for output resistance and matching'
        trim_unit('lb', 'la', 'trim%d_p' % bit, 'trim%d_n' % bit, note)
trim_unit('la', 'VDDA', 'search_p', 'search_n', 'SEARCH unit, half a step, dumped to VDDA when low')
for i in range(3):
    trim_unit('lb', 'VDDA', 'thren_p', 'thren_n', 'THREN units, 1.5 steps' if i == 0 else '')

s.write(str(HERE / '../bw_comp.sch'))
symbol(str(HERE / '../bw_comp.sym'), 'bw_comp', BANNER, PORTS)
