import sys
MOSP = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
        'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
class Sch:
    def __init__(s):
        s.lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        s.n = 0; s.np = 0
    def lab(s, x, y, net):
        s.n += 1
        s.lines.append('C {lab_pin.sym} %g %g 0 0 {name=l%d lab=%s}' % (x, y, s.n, net))
    def pin(s, kind, net, y):
        s.np += 1
        s.lines.append('C {%s.sym} 0 %g 0 0 {name=p%d lab=%s}' % (kind, y, s.np, net))
    def text(s, t, x, y):
        s.lines.append('T {%s} %g %g 0 0 0.2 0.2 {}' % (t, x, y))
    def mos(s, kind, model, name, x, y, d, g, src, b, W, L, nf=1, note=None):
        s.lines.append('C {sky130_fd_pr/%s.sym} %g %g 0 0 {name=%s W=%g L=%g nf=%d mult=1 %s model=%s spiceprefix=X}'
                       % (model, x, y, name, W, L, nf, MOSP, model))
        dy = -30 if kind == 'n' else 30
        s.lab(x + 20, y + dy, d); s.lab(x - 20, y, g); s.lab(x + 20, y - dy, src); s.lab(x + 20, y, b)
        if note: s.text(note, x + 40, y - 20)
    def nmos(s, *a, model='nfet_01v8', **k): s.mos('n', model, *a, **k)
    def pmos(s, *a, model='pfet_01v8', **k): s.mos('p', model, *a, **k)
    def res(s, name, x, y, p, m, b, L, W=0.35, note=None):
        s.lines.append('C {sky130_fd_pr/res_high_po.sym} %g %g 0 0 {name=%s W=%g L=%g model=res_high_po spiceprefix=X mult=1}' % (x, y, name, W, L))
        s.lab(x, y - 30, p); s.lab(x, y + 30, m); s.lab(x - 20, y, b)
        if note: s.text(note, x + 20, y - 20)
    def cap(s, name, x, y, p, m, value, note=None):
        s.lines.append('C {capa.sym} %g %g 0 0 {name=%s m=1 value=%s}' % (x, y, name, value))
        s.lab(x, y - 30, p); s.lab(x, y + 30, m)
        if note: s.text(note, x + 20, y - 20)
    def write(s, path):
        open(path, 'w').write('\n'.join(s.lines) + '\n')
