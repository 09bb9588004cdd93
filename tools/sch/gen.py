"""Writes an xschem schematic from a device list: each device placed on a grid with a lab_pin
on every pin (no wires). Used by the tools/sch/CELL.py generators; the schematics they write say
so in their first note."""
import sys
OFF = {
 'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
 'pmos': {'S': (20, -30), 'D': (20, 30), 'G': (-20, 0), 'B': (20, 0)},
 'npn': {'C': (20, -30), 'B': (-20, 0), 'E': (20, 30), 'S': (20, 0)},
 'res': {'P': (0, -30), 'M': (0, 30)},
}
SYM = {'nmos': 'sg13g2_pr/sg13_lv_nmos.sym', 'pmos': 'sg13g2_pr/sg13_lv_pmos.sym',
       'npn': 'sg13g2_pr/npn13G2.sym', 'res': 'sg13g2_pr/rppd.sym'}

def sch(ports, devs, notes=(), title=''):
    out = ['v {xschem version=3.4.8RC file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    y = 0
    for i, (kind, lab) in enumerate(ports):
        sym = {'in': 'ipin.sym', 'io': 'iopin.sym', 'out': 'opin.sym'}[kind]
        out.append(f'C {{{sym}}} -400 {y} 0 0 {{name=p{i+1} lab={lab}}}')
        y += 30
    nl = 0
    cols = 6
    for k, d in enumerate(devs):
        kind, name, pins, params, note = d
        x0 = 200 + (k % cols) * 500
        y0 = 100 + (k // cols) * 250
        # params: "w=.. l=.." and optionally "m=N" (a bank of N parallel units as one kit device)
        nm = '' if ' m=' in f' {params}' else ' m=1'
        if kind == 'nmos':
            attr = f"name={name} {params} ng=1{nm} model=sg13_lv_nmos spiceprefix=X"
        elif kind == 'pmos':
            attr = f"name={name} {params} ng=1{nm} model=sg13_lv_pmos spiceprefix=X"
        elif kind == 'npn':
            attr = f"name={name} model=npn13G2 spiceprefix=X Nx=1"
        else:
            attr = f"name={name} {params} model=rppd body=VSS spiceprefix=X b=0 m=1"
        out.append(f'C {{{SYM[kind]}}} {x0} {y0} 0 0 {{{attr}}}')
        for p, net in pins.items():
            dx, dy = OFF[kind][p]
            nl += 1
            out.append(f'C {{lab_pin.sym}} {x0+dx} {y0+dy} 0 0 {{name=l{nl} lab={net}}}')
        if note:
            out.append(f'T {{{note}}} {x0+40} {y0+40} 0 0 0.2 0.2 {{}}')
    yn = 100 + (len(devs) // cols + 1) * 250
    for t in notes:
        out.append(f'T {{{t}}} 200 {yn} 0 0 0.3 0.3 {{}}')
        yn += 40 * (t.count('\n') + 1)
    return '\n'.join(out) + '\n'
