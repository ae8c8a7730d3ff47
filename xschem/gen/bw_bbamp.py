# ==============================================================================
# bw_bbamp.py         device list of the baseband amplifier
# ==============================================================================

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from sheet import Sheet, symbol

P = dict(rf_l=450, rin_l=29.1, cc_w=22, rz_l=20, ref_top=270, ref_bot=450,
         pair_w=300, pair_l=2, pair_nf=30, load_w=24, load_l=8, load_nf=12,
         bias_w=16, bias_l=8, bias_nf=8, tail_w=48, tail_l=0.5, tail_nf=24, cmd_w=8, cmd_nf=4,
         cmp_w=2, cmp_l=2,
         s2_w=12, s2_l=0.5, src_w=12, src_nf=6)
for a in sys.argv[1:]:
    k, v = a.split('='); P[k] = float(v)
for k in ('pair_nf', 'load_nf', 'bias_nf', 'tail_nf', 'cmd_nf', 'src_nf'):
    P[k] = int(P[k])

PORTS = [('VDDA', 'iopin'), ('VSS', 'iopin'), ('ENVP', 'ipin'), ('ENVN', 'ipin'),
         ('BBP', 'opin'), ('BBN', 'opin'), ('IBBB', 'iopin')]
BANNER = 'baseband amplifier, 20 dB, fully differential'
s = Sheet('bw_bbamp', BANNER, PORTS)

s.section('Bias')
s.nfet('MNB', 'IBBB', 'IBBB', 'VSS', P['bias_w'], P['bias_l'], nf=P['bias_nf'], note='IBBB diode, 10 uA, the loads\' L')
s.nfet('MNC', 'cmtail', 'IBBB', 'VSS', P['bias_w'], P['bias_l'], nf=P['bias_nf'], note='CMFB tail, equal to IBBB')
s.nfet('MNP', 'pbias', 'IBBB', 'VSS', P['bias_w'], P['bias_l'], nf=P['bias_nf'], note='feeds the source diode, equal to IBBB')
s.pfet('MPB', 'pbias', 'pbias', 'VDDA', 4, 1, nf=2, note='diode, 1:3 to each second-stage source')
s.res('RREFT', 'VDDA', 'vref', P['ref_top'], note='output common-mode reference, VDDA divided to about 1.1 V')
s.res('RREFB', 'vref', 'VSS', P['ref_bot'])

s.section('Feedback network')
s.texts.append((s.x - 60, -80, 'Nets sump, sumn and cmsense are probed by the loop bench, so keep their names.', 0.3))
s.res('RINP', 'ENVP', 'sump', P['rin_l'], note='30 k, with the 15 k detector source 45 k')
s.res('RINN', 'ENVN', 'sumn', P['rin_l'])
s.res('RFP', 'BBN', 'sump', P['rf_l'], note='450 k, ten times the input side for 20 dB')
s.res('RFN', 'BBP', 'sumn', P['rf_l'])
s.wire_load('sump', '5f')
s.wire_load('sumn', '5f')

s.section('First stage')
s.pfet('MPT', 'tail', 'cmfb', 'VDDA', P['tail_w'], P['tail_l'], nf=P['tail_nf'], model='pfet_01v8_lvt',
       note='tail 30 uA set by the CMFB, six times its diode, short and wide for a low Vdsat')
s.pfet('M1', 'd1', 'sump', 'tail', P['pair_w'], P['pair_l'], nf=P['pair_nf'], b='tail', model='pfet_01v8_lvt',
       note='lvt pmos pair runs on the 0.58 V detector common mode of slow_cold, well on the tail, 600 um2 for offset')
s.pfet('M2', 'd2', 'sumn', 'tail', P['pair_w'], P['pair_l'], nf=P['pair_nf'], b='tail', model='pfet_01v8_lvt',
       note='matched to M1')
s.nfet('MN1', 'd1', 'IBBB', 'VSS', P['load_w'], P['load_l'], nf=P['load_nf'], note='15 uA load, L of 8 keeps its gm and offset share low')
s.nfet('MN2', 'd2', 'IBBB', 'VSS', P['load_w'], P['load_l'], nf=P['load_nf'], note='matched to MN1')

s.section('Second stage')
s.nfet('MN5', 'BBP', 'd1', 'VSS', P['s2_w'], P['s2_l'], note='30 uA common source, short L for a far output pole')
s.nfet('MN6', 'BBN', 'd2', 'VSS', P['s2_w'], P['s2_l'])
s.pfet('MP5', 'BBP', 'pbias', 'VDDA', P['src_w'], 1, nf=P['src_nf'], note='source, three times the pbias diode')
s.pfet('MP6', 'BBN', 'pbias', 'VDDA', P['src_w'], 1, nf=P['src_nf'])
s.res('RZP', 'd1', 'zp', P['rz_l'], note='20 k nulling resistor puts the Miller zero in the left half plane, near the output pole')
s.res('RZN', 'd2', 'zn', P['rz_l'])
s.mim('CCP', 'zp', 'BBP', P['cc_w'], P['cc_w'], note='Miller capacitor, 1 pF')
s.mim('CCN', 'zn', 'BBN', P['cc_w'], P['cc_w'])
s.wire_load('BBP', '10f')
s.wire_load('BBN', '10f')

s.section('Common-mode feedback')
s.res('RCMP', 'BBP', 'cmsense', P['rf_l'], note='as long as RFP, which the loop bench relies on')
s.res('RCMN', 'BBN', 'cmsense', P['rf_l'])
s.nfet('MC1', 'cmfb', 'cmsense', 'cmtail', P['cmp_w'], P['cmp_l'], note='W/L of 1 keeps the CM error near 10 mV')
s.nfet('MC2', 'cmref', 'vref', 'cmtail', P['cmp_w'], P['cmp_l'])
s.pfet('MPC1', 'cmfb', 'cmfb', 'VDDA', P['cmd_w'], P['tail_l'], nf=P['cmd_nf'], model='pfet_01v8_lvt', note='diode, 1:6 to the tail')
s.pfet('MPC2', 'cmref', 'cmref', 'VDDA', P['cmd_w'], P['tail_l'], nf=P['cmd_nf'], model='pfet_01v8_lvt')

s.write(str(HERE / '../bw_bbamp.sch'))
symbol(str(HERE / '../bw_bbamp.sym'), 'bw_bbamp', BANNER, PORTS)
