import sys
AD = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
      'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
      'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
P = dict(lvt_n=False)
dev = []      # (kind, model, params, pins{name:net})
notes = []    # (index of device, text)
cnt = {'M': 0, 'C': 0, 'R': 0}

def mos(typ, d, g, s, w, l=0.15, nf=1, model=None):
    if model is None:
        model = 'pfet_01v8_hvt' if typ == 'p' and l < 0.2 else typ + 'fet_01v8'
    b = 'VSS' if typ == 'n' else 'VDD'
    dev.append(('mos', model, dict(W=w, L=l, nf=nf), dict(D=d, G=g, S=s, B=b)))
    return len(dev) - 1

def inv(a, y, wn=0.42, wp=0.84, l=0.15, nf=1, pmodel=None):
    i = mos('n', y, a, 'VSS', wn, l, nf)
    mos('p', y, a, 'VDD', wp, l, nf, pmodel)
    return i

def nand2(a, b, y, wn=0.84, wp=0.84, mid=None):
    # a sits next to the output
    i = mos('n', y, a, mid, wn)
    mos('n', mid, b, 'VSS', wn)
    mos('p', y, a, 'VDD', wp)
    mos('p', y, b, 'VDD', wp)
    return i

def nor(ins, y, mids, wn=0.42, wp=None):
    wp = wp or 0.84 * len(ins)
    i = None
    for a in ins:
        k = mos('n', y, a, 'VSS', wn)
        i = k if i is None else i
    top = 'VDD'
    chain = [top] + mids + [y]
    for a, s, d in zip(ins, chain[:-1], chain[1:]):
        mos('p', d, a, s, wp)
    return i

def clkinv(a, y, pclk, nclk, mid_p, mid_n, wn=0.42, wp=0.84):
    # clock devices next to the output, data devices at the rails
    i = mos('p', mid_p, a, 'VDD', wp)
    mos('p', y, pclk, mid_p, wp)
    mos('n', y, nclk, mid_n, wn)
    mos('n', mid_n, a, 'VSS', wn)
    return i

def cap(name, a, b, value=None, w=None, l=None):
    if value:
        dev.append(('capa', None, dict(value=value), dict(p=a, m=b), name))
    else:
        dev.append(('mim', None, dict(W=w, L=l), dict(c0=a, c1=b), name))
    return len(dev) - 1

def res(name, a, b, w, l):
    dev.append(('res', None, dict(W=w, L=l), dict(P=a, M=b, B='VSS'), name))
    return len(dev) - 1

def note(i, t):
    notes.append((i, t))

# input gate
inv('above', 'above_b')
nand2('clk_en', 'above_b', 'en_n', mid='en_nm')
note(inv('CLK', 'clkb'), 'clock receiver, minimum')
note(clkinv('en_n', 'en_l', 'CLK', 'clkb', 'lo_p', 'lo_n'), 'latch open while CLK low')
inv('en_l', 'en_lb')
clkinv('en_lb', 'en_l', 'clkb', 'CLK', 'lk_p', 'lk_n')
note(clkinv('en_lb', 'en_h', 'clkb', 'CLK', 'hi_p', 'hi_n'), 'en_l taken at CLK rise')
inv('en_h', 'en_hb')
clkinv('en_hb', 'en_h', 'CLK', 'clkb', 'hk_p', 'hk_n')
note(nand2('en_l', 'CLK', 'gclk_b', mid='gclk_m'), 'gated clock')
inv('gclk_b', 'gclk', wn=0.84, wp=1.68)

# stop timers
RW, RL, CW, CL = 0.35, 250, 10, 10
note(mos('p', 'th_r', 'gclk_b', 'VDD', 0.42), 'gclk high too long')
res('R1', 'th_r', 'th', RW, RL)
cap('C1', 'th', 'VSS', w=CW, l=CL)
mos('n', 'th', 'gclk_b', 'VSS', 0.84)
inv('th', 'th_b', wn=0.42, wp=1.0, l=1)
inv('th_b', 'stop1')
note(mos('p', 'tl_r', 'gclk', 'VDD', 0.42), 'gclk low too long')
res('R2', 'tl_r', 'tl', RW, RL)
cap('C2', 'tl', 'VSS', w=CW, l=CL)
mos('n', 'tl', 'gclk', 'VSS', 0.84)
inv('tl', 'tl_b', wn=0.42, wp=1.0, l=1)
note(nand2('en_h', 'tl_b', 'stop2', mid='stop2_m'), 'gated or stopped low')

# nor latches
note(nor(['gclk_b', 'p2s', 'stop1'], 'n1', ['n1_a', 'n1_b']), 'phase 1 latch')
note(nor(['gclk', 'p1s', 'stop2'], 'n2', ['n2_a', 'n2_b']), 'phase 2 latch')

LD = 0.5
for k in '12':
    p, b = 'p' + k, 'b' + k
    # p stays up until b is down, b starts once p is up
    nor(['n' + k, b + 's'], p + '_nb', [p + '_nm'])
    note(inv(p + '_nb', p + '_d1', 0.5, 2), p + ' driver')
    inv(p + '_d1', p + '_d2', 3, 12, nf=2)
    inv(p + '_d2', p, 16, 90, nf=18)
    nand2('n' + k, p + 'd', b + '_nb', mid=b + '_nm')
    note(inv(b + '_nb', b + '_d1', 0.42, 1.0), b + ' driver')
    inv(b + '_d1', b + '_d2', 3, 10)
    inv(b + '_d2', b, 12, 45, nf=9)
    note(inv(p, p + '_x1', 0.42, 0.84, LD), 'sense chains set non-overlap and boost margins')
    inv(p + '_x1', p + 's', 0.42, 0.84, LD)
    inv(p + 's', p + '_x2', 0.42, 0.84, LD)
    inv(p + '_x2', p + '_x3', 0.42, 0.84, LD)
    inv(p + '_x3', p + '_x4', 0.42, 0.84, LD)
    inv(p + '_x4', p + 'd', 0.42, 0.84, LD)
    inv(b, b + '_x1', 0.42, 0.84, LD)
    inv(b + '_x1', b + '_x2', 0.42, 0.84, LD)
    inv(b + '_x2', b + '_x3', 0.42, 0.84, LD)
    inv(b + '_x3', b + 's', 0.42, 0.84, LD)

for n, net in enumerate(['gclk', 'gclk_b', 'p1s', 'p2s', 'b1s', 'b2s'], 1):
    i = cap('Cw%d' % n, net, 'VSS', value='2f')
    if n == 1:
        note(i, 'wire load estimate')

# emit
out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
ports = [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'CLK'), ('ipin', 'clk_en'), ('ipin', 'above'),
         ('opin', 'p1'), ('opin', 'p2'), ('opin', 'b1'), ('opin', 'b2')]
for k, (s, n) in enumerate(ports):
    out.append('C {%s.sym} -200 %d 0 0 {name=p%d lab=%s}' % (s, -300 + 20 * k, k + 1, n))
pinpos = {'n': dict(D=(20, -30), S=(20, 30), G=(-20, 0), B=(20, 0)),
          'p': dict(D=(20, 30), S=(20, -30), G=(-20, 0), B=(20, 0)),
          'mim': dict(c0=(0, -30), c1=(0, 30)), 'capa': dict(p=(0, -30), m=(0, 30)),
          'res': dict(P=(0, -30), M=(0, 30), B=(-20, 0))}
labn = 0
nm = 0
notemap = dict(notes)
COLS = 10
for i, d in enumerate(dev):
    x = 200 * (i % COLS)
    y = 200 * (i // COLS)
    kind = d[0]
    if kind == 'mos':
        model, par, pins = d[1], d[2], d[3]
        nm += 1
        pk = model[0]
        w = ('%g' % par['W'])
        out.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=M%d W=%s L=%g nf=%d mult=1 %s model=%s spiceprefix=X}'
                   % (model, x, y, nm, w, par['L'], par['nf'], AD, model))
        pp = pinpos[pk]
    elif kind == 'mim':
        par, pins, name = d[2], d[3], d[4]
        out.append('C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%g L=%g MF=1 spiceprefix=X}'
                   % (x, y, name, par['W'], par['L']))
        pp = pinpos['mim']
    elif kind == 'capa':
        par, pins, name = d[2], d[3], d[4]
        out.append('C {capa.sym} %d %d 0 0 {name=%s m=1 value=%s footprint=1206 device="ceramic capacitor"}'
                   % (x, y, name, par['value']))
        pp = pinpos['capa']
    elif kind == 'res':
        par, pins, name = d[2], d[3], d[4]
        out.append('C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s W=%g L=%g model=res_high_po spiceprefix=X mult=1}'
                   % (x, y, name, par['W'], par['L']))
        pp = pinpos['res']
    for pin, net in pins.items():
        dx, dy = pp[pin]
        labn += 1
        out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x + dx, y + dy, 1 if dx < 0 else 0, labn, net))
    if i in notemap:
        out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (notemap[i], x + 30, y - 60))
open(sys.argv[1], 'w').write('\n'.join(out) + '\n')
