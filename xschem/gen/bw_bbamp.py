# ==============================================================================
# bw_bbamp.py         device list of the baseband amplifier
# ==============================================================================

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from sheet import Sheet, symbol

P = dict(rf_l=450, rin_l=29.1, cc_w=22, rz_l=4, ref_top=270, ref_bot=450,
         s2_w=12, s2_l=0.5, load_w=6, load_l=1, cmd_w=2, cmd_l=1, cmp_w=2, cmp_l=2)
for a in sys.argv[1:]:
    k, v = a.split('='); P[k] = float(v)

PORTS = [('VDDA', 'iopin'), ('VSS', 'iopin'), ('ENVP', 'ipin'), ('ENVN', 'ipin'),
         ('BBP', 'opin'), ('BBN', 'opin'), ('IBBB', 'iopin')]
BANNER = 'baseband amplifier, 20 dB, fully differential'
s = Sheet('bw_bbamp', BANNER, PORTS)

s.section('Bias')
s.nfet('MNB', 'IBBB', 'IBBB', 'VSS', 2, 1, note='IBBB diode, 10 uA')
s.nfet('MNT', 'tail', 'IBBB', 'VSS', 6, 1, nf=3, note='first-stage tail, three times IBBB')
s.nfet('MNC', 'cmtail', 'IBBB', 'VSS', 2, 1, note='CMFB tail, equal to IBBB')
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
s.nfet('M1', 'd1', 'sump', 'tail', 20, 2, note='W L = 40 um2 for 0.8 mV offset sigma')
s.nfet('M2', 'd2', 'sumn', 'tail', 20, 2, note='matched to M1')
s.pfet('MP1', 'd1', 'cmfb', 'VDDA', P['load_w'], P['load_l'], nf=6, note='load set by the CMFB diode')
s.pfet('MP2', 'd2', 'cmfb', 'VDDA', P['load_w'], P['load_l'], nf=6, note='matched to MP1')

s.section('Second stage')
s.pfet('MP5', 'BBP', 'd1', 'VDDA', P['s2_w'], P['s2_l'], note='30 uA common source, short L for a far output pole')
s.pfet('MP6', 'BBN', 'd2', 'VDDA', P['s2_w'], P['s2_l'])
s.nfet('MN5', 'BBP', 'IBBB', 'VSS', 6, 1, nf=3, note='sink, three times IBBB')
s.nfet('MN6', 'BBN', 'IBBB', 'VSS', 6, 1, nf=3)
s.res('RZP', 'd1', 'zp', P['rz_l'], note='nulling resistor moves the Miller zero into the left half plane')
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
s.pfet('MPC1', 'cmfb', 'cmfb', 'VDDA', P['cmd_w'], P['cmd_l'], nf=2, note='diode, 1:3 to each first-stage load')
s.pfet('MPC2', 'cmref', 'cmref', 'VDDA', P['cmd_w'], P['cmd_l'], nf=2)

s.write(str(HERE / '../bw_bbamp.sch'))
symbol(str(HERE / '../bw_bbamp.sym'), 'bw_bbamp', BANNER, PORTS)
