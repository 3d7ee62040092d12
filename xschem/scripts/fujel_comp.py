import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schematic import Sch
P = dict(WH=4, WBS=1, LBS=0.5, PM='pfet_01v8_lvt', LB=210, WD=4, WX=5.6, LP=0.5, WIN=8, LIN=1, WT=9, LT=2, WBD=3, LBD=2, W8=2, L8=0.5, WO=2, WON=0.65)
if len(sys.argv) > 2: P.update(json.loads(sys.argv[2]))
s = Sch()
s.pin('iopin', 'VDD', -200); s.pin('iopin', 'VSS', -180); s.pin('ipin', 'vfb', -160)
s.pin('ipin', 'VREF', -140); s.pin('ipin', 'comp_en', -120); s.pin('opin', 'above', -100)

s.text('enable', 0, -20)
s.pmos('MENP', 0, 60, 'enb', 'comp_en', 'VDD', 'VDD', 1, 0.15)
s.nmos('MENN', 0, 160, 'enb', 'comp_en', 'VSS', 'VSS', 0.5, 0.15)

s.text('bias', 200, -20)
s.pmos('MBS', 200, 60, 'nr', 'enb', 'VDD', 'VDD', P['WBS'], P['LBS'])
s.res('RB', 220, 160, 'nr', 'nbias', 'VSS', P['LB'], note='about 5 uA at tt, mirrored 3x into the tail')
s.nmos('MBD', 200, 260, 'nbias', 'nbias', 'VSS', 'VSS', P['WBD'], P['LBD'])
s.nmos('MBP', 200, 360, 'nbias', 'enb', 'VSS', 'VSS', 0.42, 0.15)

s.text('input stage', 400, -20)
s.pmos('M3', 400, 60, 'o1m', 'o1m', 'VDD', 'VDD', P['WD'], P['LP'], model=P['PM'], nf=2)
s.pmos('M3X', 600, 60, 'o1m', 'o1p', 'VDD', 'VDD', P['WX'], P['LP'], note='cross pair wider than the diodes sets the hysteresis', model=P['PM'], nf=2)
s.pmos('M4X', 800, 60, 'o1p', 'o1m', 'VDD', 'VDD', P['WX'], P['LP'], model=P['PM'], nf=2)
s.pmos('M4', 1000, 60, 'o1p', 'o1p', 'VDD', 'VDD', P['WD'], P['LP'], model=P['PM'], nf=2)
s.pmos('MU1', 400, -80+0, 'o1m', 'comp_en', 'VDD', 'VDD', 0.42, 0.15)
s.pmos('MU2', 1000, -80, 'o1p', 'comp_en', 'VDD', 'VDD', 0.42, 0.15)
s.nmos('M1', 500, 200, 'o1m', 'vfb', 'tail', 'VSS', P['WIN'], P['LIN'], nf=2, note='8 um2 for a 3-sigma offset near 7 mV')
s.nmos('M2', 900, 200, 'o1p', 'VREF', 'tail', 'VSS', P['WIN'], P['LIN'], nf=2)
s.nmos('MT', 700, 320, 'tail', 'nbias', 'VSS', 'VSS', P['WT'], P['LT'], nf=3)

s.text('output stage', 1200, -20)
s.pmos('M5', 1200, 60, 'o2', 'o1m', 'vdd2', 'VDD', P['WD'], P['LP'], model=P['PM'], nf=2)
s.pmos('M7', 1400, 60, 'n8', 'o1p', 'vdd2', 'VDD', P['WD'], P['LP'], model=P['PM'], nf=2)
s.pmos('MH', 1300, -80, 'vdd2', 'enb', 'VDD', 'VDD', P['WH'], 0.15, note='standard-threshold header cuts the low-threshold leakage when disabled')
s.nmos('M6', 1200, 200, 'o2', 'n8', 'VSS', 'VSS', P['W8'], P['L8'])
s.nmos('M8', 1400, 200, 'n8', 'n8', 'VSS', 'VSS', P['W8'], P['L8'])
s.nmos('MOP', 1200, 320, 'o2', 'enb', 'VSS', 'VSS', 0.42, 0.15)

s.text('output gate', 1600, -20)
s.pmos('MIP', 1600, 60, 'ob', 'o2', 'VDD', 'VDD', 1, 0.15)
s.nmos('MIN', 1600, 160, 'ob', 'o2', 'VSS', 'VSS', 0.5, 0.15)
s.pmos('MNP1', 1800, 60, 'nx', 'enb', 'VDD', 'VDD', P['WO'], 0.15)
s.pmos('MNP2', 1800, 160, 'above', 'ob', 'nx', 'VDD', P['WO'], 0.15)
s.nmos('MNN1', 1800, 280, 'above', 'ob', 'VSS', 'VSS', P['WON'], 0.15)
s.nmos('MNN2', 2000, 280, 'above', 'enb', 'VSS', 'VSS', P['WON'], 0.15)
s.cap('Cw1', 2000, 100, 'above', 'VSS', '3f', note='wire load estimate')
s.write(sys.argv[1])
