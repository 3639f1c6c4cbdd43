# helper to write xschem schematics from placed devices and wires (not committed)
PR = 'sg13g2_pr/'
PINS = {
 'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
 'pmos': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
 'two': {'P': (0, -30), 'M': (0, 30)},
}
class Sch:
    def __init__(s):
        s.head = []; s.inst = []; s.wires = []; s.texts = []; s.pins = []; s.n = 0
    def dev(s, sym, kind, x, y, flip, attrs, rot=0):
        # rot 2 turns the symbol upside down: every pin offset changes sign
        assert rot in (0, 2)
        s.inst.append('C {%s} %d %d %d %d {%s}' % (sym, x, y, rot, flip, attrs))
        p = {}
        for k, (dx, dy) in PINS[kind].items():
            if rot == 2: dx, dy = -dx, -dy
            p[k] = (x - dx if flip else x + dx, y + dy)
            s.pins.append(p[k])
        return p
    def nmos(s, x, y, attrs, flip=0):
        return s.dev(PR + 'sg13_lv_nmos.sym', 'nmos', x, y, flip, attrs)
    def pmos(s, x, y, attrs, flip=0, rot=0):
        return s.dev(PR + 'sg13_lv_pmos.sym', 'pmos', x, y, flip, attrs, rot)
    def two(s, sym, x, y, attrs, rot=0):
        return s.dev(PR + sym, 'two', x, y, 0, attrs, rot)
    def raw(s, line):
        s.inst.append(line)
    def label(s, x, y, lab, right=0, sym='lab_pin.sym', rot=0):
        s.n += 1
        s.inst.append('C {%s} %d %d %d %d {name=l%d lab=%s}' % (sym, x, y, rot, right, s.n, lab))
        s.pins.append((x, y))
    def wlabel(s, x, y, lab, rot=0, flip=0):
        s.label(x, y, lab, flip, 'lab_wire.sym', rot)
    def vdd(s, x, y):
        s.n += 1; s.inst.append('C {vdd.sym} %d %d 0 0 {name=l%d lab=VDD}' % (x, y, s.n)); s.pins.append((x, y))
    def vss(s, x, y):
        s.n += 1; s.inst.append('C {lab_pin.sym} %d %d 3 0 {name=l%d lab=VSS}' % (x, y, s.n)); s.pins.append((x, y))
    def w(s, *pts):
        for a, b in zip(pts, pts[1:]):
            assert a[0] == b[0] or a[1] == b[1], (a, b)
            s.wires.append((a, b))
    def text(s, x, y, t, size=0.2):
        s.texts.append('T {%s} %d %d 0 0 %s %s {}' % (t, x, y, size, size))
    def split(s):
        pts = set(s.pins)
        for a, b in s.wires: pts.add(a); pts.add(b)
        out = []
        for a, b in s.wires:
            cut = [a, b]
            for p in pts:
                if p in (a, b): continue
                if a[0] == b[0] == p[0] and min(a[1], b[1]) < p[1] < max(a[1], b[1]): cut.append(p)
                if a[1] == b[1] == p[1] and min(a[0], b[0]) < p[0] < max(a[0], b[0]): cut.append(p)
            cut.sort()
            for u, v in zip(cut, cut[1:]):
                if u != v: out.append((u, v))
        return sorted(set(out))
    def write(s, path, ports, tail='', spice=''):
        lines = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {%s}' % spice, 'E {}']
        for a, b in s.split():
            lines.append('N %d %d %d %d {}' % (a[0], a[1], b[0], b[1]))
        lines += ports + s.inst + s.texts
        open(path, 'w').write('\n'.join(lines) + '\n' + tail)

import re
def attrs_of(path):
    d = {}
    for l in open(path):
        m = re.match(r'C \{(sg13g2_pr/[^}]*)\} \S+ \S+ \S+ \S+ \{(.*)\}\s*$', l)
        if m:
            name = re.search(r'name=(\S+)', m.group(2)).group(1)
            d[name] = m.group(2)
    return d
def port(s, sym, x, y, name, lab, flip=0):
    s.ports.append('C {%s} %d %d 0 %d {name=%s lab=%s}' % (sym, x, y, flip, name, lab))
    s.pins.append((x, y))
Sch.port = port
_init = Sch.__init__
def init2(s):
    _init(s); s.ports = []
Sch.__init__ = init2
_write = Sch.write
def write2(s, path, tail='', spice=''):
    _write(s, path, s.ports, tail, spice)
Sch.write = write2


def rail_devices(s, attrs, taps):
    """pm and nm: a transistor whose source (unless source=0) and body are wired to a rail, tapped there."""
    def pm(x, y, name, vdd, flip=0):
        p = s.pmos(x, y, attrs[name], flip)
        s.w(p['S'], (p['S'][0], vdd)); taps[vdd].append(p['S'][0])
        bx = p['B'][0] + (-20 if flip else 20)
        s.w(p['B'], (bx, y), (bx, vdd)); taps[vdd].append(bx)
        return p
    def nm(x, y, name, vss, flip=0, source=1):
        p = s.nmos(x, y, attrs[name], flip)
        if source:
            s.w(p['S'], (p['S'][0], vss)); taps[vss].append(p['S'][0])
        bx = p['B'][0] + (-20 if flip else 20)
        s.w(p['B'], (bx, y), (bx, vss)); taps[vss].append(bx)
        return p
    return pm, nm
