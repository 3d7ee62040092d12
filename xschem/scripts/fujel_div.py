import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schematic import Sch
P = dict(LS=280, LT=39.8, WSW=25, NFSW=4)
if len(sys.argv) > 2: P.update(json.loads(sys.argv[2]))
s = Sch()
s.pin('iopin', 'VOUT', -200); s.pin('opin', 'vfb', -180); s.pin('ipin', 'div_en', -160); s.pin('iopin', 'VSS', -140)
s.text('upper leg', 0, -40)
s.res('RT1', 20, 40, 'VOUT', 'top1', 'VSS', P['LS'])
s.res('RT2', 20, 140, 'top1', 'top2', 'VSS', P['LS'])
s.res('RT3', 20, 240, 'top2', 'top3', 'VSS', P['LS'])
s.res('RT4', 20, 340, 'top3', 'vfb', 'VSS', P['LT'], note='trim length, centres the regulation window')
s.text('lower leg', 200, -40)
s.res('RB1', 220, 40, 'vfb', 'bottom', 'VSS', P['LS'], note='same segment as the upper leg so the ratio tracks')
s.nmos('MSW', 200, 160, 'bottom', 'div_en', 'VSS', 'VSS', P['WSW'], 0.5, nf=P['NFSW'], model='nfet_g5v0d10v5',
       note='on resistance under 0.1% of the lower leg')
s.cap('Cw1', 400, 60, 'vfb', 'VSS', '5f', note='wire load estimate')
s.write(sys.argv[1])
