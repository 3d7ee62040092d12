#!/usr/bin/env python3
import sys

size = dict(
    wp=40, lp=0.5, nfp=4,
    wa=2, la=0.5,
    wb=1, lb=0.5,
    caux=17.3, cbl=17.3,
    cmid=16, cwell=8,
    cp=38.7,
    lbleed=400,
)
output = None
for arg in sys.argv[1:]:
    if '=' in arg:
        key, value = arg.split('=')
        size[key] = float(value)
    else:
        output = arg

lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
add = lines.append
label_count = 0


def label(x, y, net):
    global label_count
    label_count += 1
    add(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{label_count} sig_type=std_logic lab={net}}}")


def text(words, x, y):
    add(f"T {{{words}}} {x:g} {y:g} 0 0 0.2 0.2 {{}}")


def nmos(name, x, y, drain, gate, source, bulk, w, l, nf, why):
    add(f"C {{sky130_fd_pr/nfet_g5v0d10v5.sym}} {x:g} {y:g} 0 0 {{name={name} W={w:g} L={l:g} nf={nf:g} mult=1 "
        "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}")
    label(x + 20, y - 30, drain)
    label(x - 20, y, gate)
    label(x + 20, y + 30, source)
    label(x + 20, y, bulk)
    text(why, x - 40, y + 45)


def mim(name, x, y, top, bottom, side, why):
    add(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x:g} {y:g} 0 0 {{name={name} model=cap_mim_m3_1 W={side:g} L={side:g} MF=1 spiceprefix=X}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    text(why, x - 40, y + 45)


def resistor(name, x, y, plus, minus, body, length, why):
    add(f"C {{sky130_fd_pr/res_high_po.sym}} {x:g} {y:g} 0 0 {{name={name} W=0.35 L={length:g} model=res_high_po spiceprefix=X mult=1}}")
    label(x, y - 30, plus)
    label(x, y + 30, minus)
    label(x - 20, y, body)
    text(why, x - 40, y + 45)


def diode(name, x, y, anode, cathode, model, area, perim, why):
    add(f"C {{sky130_fd_pr/diode.sym}} {x:g} {y:g} 0 0 {{name={name} model={model} area={area:.0f} perim={perim:.0f} spiceprefix=X}}")
    label(x, y + 30, anode)
    label(x, y - 30, cathode)
    text(why, x - 40, y + 45)


def wire_cap(name, x, y, net):
    add(f"C {{capa.sym}} {x:g} {y:g} 0 0 {{name={name} m=1 value=4f}}")
    label(x, y - 30, net)
    label(x, y + 30, 'VSS')
    text('wire load estimate', x - 40, y + 45)


# ports
for index, (kind, net) in enumerate([('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'p1'), ('ipin', 'p2'),
                                     ('ipin', 'b1'), ('ipin', 'b2'), ('iopin', 'VOUT')]):
    add(f"C {{{kind}.sym}} -300 {-300 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

# well outlines from the device sizes, in um
finger = size['wp'] / size['nfp']
main_length = size['nfp'] * (size['lp'] + 0.6) + 4 * (size['lb'] + 0.6) + 2
aux_length = 3 * (size['la'] + 0.6) + 2
aux_width = max(size['wa'], size['wb']) + 3
pw_area, pw_perim = (finger + 3) * main_length, 2 * (finger + 3 + main_length)
pa_area, pa_perim = aux_width * aux_length, 2 * (aux_width + aux_length)
dn_width, dn_length = finger + 6, main_length + aux_length + 6
dn_area, dn_perim = dn_width * dn_length, 2 * (dn_width + dn_length)

# five transfer switches
nodes = ['VDD', 'n1', 'n2', 'n3', 'n4', 'VOUT']
for k in range(5):
    a, b = nodes[k], nodes[k + 1]
    gate, well, aux_well = f'g{k}', f'pw{k}', f'pa{k}'
    boost = 'b1' if k % 2 else 'b2'
    phase = 'p1' if k % 2 else 'p2'
    x = 700 * k
    text(f'stage {k}' if k < 4 else 'output switch', x, -140)

    nmos(f'Mpass{k}', x, 0, a, gate, b, well, size['wp'], size['lp'], size['nfp'], 'width sets the transfer loss')
    nmos(f'Mbulka{k}', x + 140, 0, a, b, well, well, size['wb'], size['lb'], 1, 'well switch, minimum')
    nmos(f'Mbulkb{k}', x + 280, 0, b, a, well, well, size['wb'], size['lb'], 1, 'well switch, minimum')
    nmos(f'Maux{k}', x, 180, a, b, gate, aux_well, size['wa'], size['la'], 1, 'discharges the gate in one phase')
    nmos(f'Mauxa{k}', x + 140, 180, a, gate, aux_well, aux_well, size['wb'], size['lb'], 1, 'well switch, minimum')
    nmos(f'Mauxb{k}', x + 280, 180, gate, a, aux_well, aux_well, size['wb'], size['lb'], 1, 'well switch, minimum')
    nmos(f'Mpre{k}', x + 420, 180, a, a, gate, aux_well, size['wb'], size['lb'], 1, 'start-up only, minimum')

    resistor(f'Rbleed{k}', x + 560, 180, gate, a, 'VSS', size['lbleed'],
             'returns a trapped boost to the input node when the clock stops; 0.5 us against a 15 ns boost')
    mim(f'Caux{k}', x, 360, gate, boost, size['caux'], 'boost about 0.8 of the swing')
    mim(f'Cblnc{k}', x + 140, 360, gate, phase, size['cbl'], 'as Caux')
    mim(f'Cmid{k}', x + 280, 360, well, a, size['cmid'], 'keeps the well node stiff')
    mim(f'Cwell{k}', x + 420, 360, aux_well, a, size['cwell'], 'keeps the well node stiff')

    diode(f'Dpw{k}', x, 540, well, a, 'model__parasitic__diode_pw2dn_noresistor', pw_area, pw_perim, 'main p-well')
    diode(f'Dpa{k}', x + 140, 540, aux_well, a, 'model__parasitic__diode_pw2dn_noresistor', pa_area, pa_perim, 'aux p-well')
    diode(f'Ddn{k}', x + 280, 540, 'VSS', a, 'model__parasitic__diode_ps2dn_ngspice', dn_area, dn_perim, 'deep n-well')
    if k < 4:
        mim(f'Cp{k + 1}', x + 420, 540, b, 'p1' if k % 2 == 0 else 'p2', size['cp'], '3 pF pump capacitor')
    wire_cap(f'Cw{k + 1}', x + 560, 540, b)

text('every deep n-well is tied to the input node of its own stage. Both p-wells of the stage', 0, 700)
text('are switched to the lower of two nodes that include the input node, so they never rise above it.', 0, 725)
text('VOUT never ties a deep n-well, because VOUT is discharged first at power-down.', 0, 750)
text('Cmid and Cwell give every p-well a low impedance to its deep n-well node. The kit pw2dn model', 0, 785)
text('carries a series resistance of a few picoohm, and a p-well held only by off switches and its', 0, 810)
text('junction loses its equation to rounding and stops the simulation.', 0, 835)

text = '\n'.join(lines) + '\n'
if output:
    open(output, 'w').write(text)
else:
    sys.stdout.write(text)
