import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schematic import Sch
P = dict(W=5, L=1, NF=2)
if len(sys.argv) > 2: P.update(json.loads(sys.argv[2]))
s = Sch()
s.pin('iopin', 'VOUT', -100); s.pin('ipin', 'dis_on', -80); s.pin('iopin', 'VSS', -60)
s.nmos('M1', 100, 0, 'VOUT', 'dis_on', 'VSS', 'VSS', P['W'], P['L'], nf=P['NF'], model='nfet_g5v0d10v5',
       note='sized by saturation current at ss and -40 C, L=1 keeps the leakage low')
s.write(sys.argv[1])
