import sys; sys.path.insert(0, 'xschem/draw')
from sch import Sch, attrs_of
A = attrs_of('build/gen/delay_orig.sch')
s = Sch()
T1V, T1G = 0, 700          # tier 1 rails
T2V, T2G = 950, 1700       # tier 2 rails
L = -200
taps = {T1V: [L], T1G: [L], T2V: [L], T2G: [L]}
def pm(x, y, name, vdd, flip=0):
    p = s.pmos(x, y, A[name], flip)
    s.w(p['S'], (p['S'][0], vdd)); taps[vdd].append(p['S'][0])
    s.w(p['B'], (x + 40, y), (x + 40, vdd)); taps[vdd].append(x + 40)
    return p
def nm(x, y, name, vss, stacked=0):
    p = s.nmos(x, y, A[name])
    if not stacked:
        s.w(p['S'], (p['S'][0], vss)); taps[vss].append(p['S'][0])
    s.w(p['B'], (x + 40, y), (x + 40, vss)); taps[vss].append(x + 40)
    return p
def pm_bulk_up(x, y, name, vdd):
    p = s.pmos(x, y, A[name])
    s.w(p['B'], (x + 40, y), (x + 40, vdd)); taps[vdd].append(x + 40)
    return p
def cap_to(x, node_y, name, vss, sym='cap_cmim.sym'):
    c = s.two(sym, x, vss - 30, A[name]); taps[vss].append(x)
    if node_y is not None: s.w((x, node_y), c['P'])
    return c

# PORTS
s.port('iopin.sym', L, T1V, 'p1', 'VDD', 1)
s.port('iopin.sym', L, T1G, 'p2', 'VSS', 1)
PORTS = {}
def later_port(kind, name, lab): PORTS[lab] = (kind, name)
for kind, name, lab in (('ipin.sym', 'p3', 'PD'), ('ipin.sym', 'p4', 'DLY_RST'),
        ('ipin.sym', 'p5', 'WTRIM0'), ('ipin.sym', 'p6', 'WTRIM1'), ('ipin.sym', 'p7', 'WTRIM2'),
        ('ipin.sym', 'p8', 'WTRIM3'), ('ipin.sym', 'p9', 'WTRIM4'), ('opin.sym', 'p10', 'FIRE'),
        ('ipin.sym', 'p11', 'IB')):
    later_port(kind, name, lab)
POS = {}
# tier-2 rails have their own labels
s.label(L, T2V, 'VDD', 0); s.label(L, T2G, 'VSS', 0)

# BIAS INPUT
POS['IB'] = (0, 530)
mkn = nm(100, 600, 'MKN', T1G); s.label(*mkn['G'], 'PD')
s.w((0, 530), (120, 530)); s.w(mkn['D'], (120, 530))
prev = 120
for k in range(1, 15):
    x = 200 + 120 * (k - 1)
    m = nm(x, 600, 'MN0_%d' % k, T1G)
    s.w(m['D'], (x + 20, 530)); s.w(m['G'], (x - 20, 530))
    s.w((prev, 530), (x - 20, 530), (x + 20, 530)); prev = x + 20
s.text(200, 660, 'IB diode, 14 units: MN1 at its higher VDS takes 1/10')
s.text(60, 460, 'BIAS INPUT', 0.3)
xm = 1960
mn1 = s.nmos(xm, 480, A['MN1']); s.label(*mn1['B'], 'VSS', 1)
s.w((prev, 530), (xm - 20, 530), mn1['G'])
mn1s = nm(xm, 590, 'MN1S', T1G); s.label(*mn1s['G'], 'pdb')
s.w(mn1['S'], mn1s['D']); s.wlabel(xm + 20, 535, 'n1')
s.text(xm + 60, 420, '10 nA into the PMOS diode'); s.text(xm + 60, 660, 'cuts MN1 leakage in PD')

# PMOS STACKS
VGPY = 300
def stack(x, names, inner):
    ps = []
    for i, n in enumerate(names):
        y = 60 + 80 * i
        ps.append(pm_bulk_up(x, y, n, T1V) if i else pm(x, y, n, T1V))
    for i in range(len(ps) - 1):
        s.w(ps[i]['D'], ps[i + 1]['S']); s.wlabel(x + 20, 100 + 80 * i, inner[i])
    s.w(ps[0]['G'], ps[-1]['G']) if len(ps) > 1 else None
    s.w(ps[-1]['G'], (x - 20, VGPY))
    return ps[-1]['D']
d = stack(xm, ['MPDa', 'MPDb', 'MPDc'], ['mpda', 'mpdb'])
s.w(d, (xm + 20, VGPY), mn1['D']); s.wlabel(xm + 20, 400, 'vgp')
s.text(xm - 40, -60, 'PMOS DIODE', 0.3); s.text(xm - 40, -30, 'unit 0.45u/30u: 10 nA, strong inversion for matching')
mkp = pm(2100, 60, 'MKP', T1V); s.label(*mkp['G'], 'pdb'); s.w(mkp['D'], (2120, VGPY))
bus = [xm - 20, xm + 20, 2120]
x = 2240
d = stack(x, ['MPCa', 'MPCb', 'MPCc'], ['mpca', 'mpcb']); bus.append(x - 20)
s.w(d, (x + 20, 420)); s.label(x + 20, 420, 'ramp', 0, 'lab_pin.sym', 3)
s.text(x - 40, -60, 'CHARGE', 0.3); s.text(x - 40, 470, 'one unit charges C')
x = 2360
mps = pm(x, 60, 'MPS', T1V); s.w(mps['G'], (x - 20, VGPY)); bus.append(x - 20)
s.w(mps['D'], (x + 20, 420)); s.label(x + 20, 420, 'x2', 0, 'lab_pin.sym', 3)
s.text(x - 40, 490, 'second stage load, small: its gate charge moves with x2')
ends = []
for k in range(1, 11):
    x = 2520 + 120 * (k - 1)
    d = stack(x, ['MPT%d%s' % (k, c) for c in 'abc'], ['mpt%d%s' % (k, c) for c in 'ab']); bus.append(x - 20)
    s.w(d, (x + 20, 400)); ends.append(x + 20)
s.w(*[(e, 400) for e in ends]); s.w((ends[-1], 400), (ends[-1] + 60, 400)); s.label(ends[-1] + 60, 400, 'th', 1)
s.text(2480, -60, 'THRESHOLD COPIES', 0.3); s.text(2480, -30, 'ten units: t = 10 R C')
ends = []
for k in range(1, 5):
    x = 3800 + 120 * (k - 1)
    d = stack(x, ['MPL%d%s' % (k, c) for c in 'abc'], ['mpl%d%s' % (k, c) for c in 'ab']); bus.append(x - 20)
    s.w(d, (x + 20, 400)); ends.append(x + 20)
s.w(*[(e, 400) for e in ends]); s.w((ends[-1], 400), (ends[-1] + 60, 400)); s.label(ends[-1] + 60, 400, 'tail', 1)
s.text(3760, -60, 'TAIL', 0.3); s.text(3760, -30, '40 nA: comparator delay near 1 us')
s.w(*[(b, VGPY) for b in sorted(set(bus))])
R1 = 4300

# COMPARATOR
cx = 200
mpa = s.pmos(cx, 1200, A['MPA']); s.label(*mpa['G'], 'ramp'); s.label(*mpa['B'], 'VDD', 1)
mpb = s.pmos(cx + 200, 1200, A['MPB'], 1); s.label(*mpb['G'], 'th', 1); s.label(*mpb['B'], 'VDD')
s.w(mpa['S'], (cx + 20, 1140), (cx + 100, 1140), (cx + 180, 1140), mpb['S'])
s.w((cx + 100, 1140), (cx + 100, 1060)); s.label(cx + 100, 1060, 'tail', 0, 'lab_pin.sym', 1)
mna = nm(cx + 40, 1500, 'MNA', T2G) if False else None
mna = s.nmos(cx + 40, 1500, A['MNA'], 1)
s.w(mna['S'], (cx + 20, T2G)); taps[T2G].append(cx + 20)
s.w(mna['B'], (cx, 1500), (cx, T2G)); taps[T2G].append(cx)
mnb = nm(cx + 160, 1500, 'MNB', T2G)
s.w(mna['G'], (cx + 100, 1500), mnb['G']); s.w((cx + 100, 1500), (cx + 100, 1440), (cx + 20, 1440))
s.w(mpa['D'], (cx + 20, 1440), mna['D']); s.wlabel(cx + 20, 1380, 'xa')
s.w(mpb['D'], (cx + 180, 1350), mnb['D']); s.wlabel(cx + 180, 1400, 'x1')
mnc = nm(cx + 320, 1500, 'MNC', T2G)
s.w((cx + 180, 1350), (cx + 300, 1350), (cx + 460, 1350)); s.w((cx + 300, 1350), mnc['G'])
mkx1 = nm(cx + 440, 1500, 'MKX1', T2G); s.w(mkx1['D'], (cx + 460, 1350)); s.label(*mkx1['G'], 'PD')
s.w(mnc['D'], (cx + 340, 1280), (cx + 600, 1280)); s.wlabel(cx + 400, 1280, 'x2')
mkx2 = nm(cx + 580, 1500, 'MKX2', T2G); s.w(mkx2['D'], (cx + 600, 1280)); s.label(*mkx2['G'], 'PD')
s.w((cx + 600, 1280), (cx + 680, 1280)); s.label(cx + 680, 1280, 'x2', 1)
s.text(cx - 60, 1000, 'COMPARATOR', 0.3)
s.text(cx + 260, 1180, 'PMOS pair for inputs near ground, 12 um2')
s.text(cx - 160, 1580, 'long load: low gm,'); s.text(cx - 160, 1600, 'small offset')
s.text(cx + 280, 1560, 'half of MNA at'); s.text(cx + 280, 1580, 'half its current')
s.text(cx + 420, 1620, 'park x1, x2 in PD')

# TRIM SWITCHES (inverters)
for i in range(5):
    x = 1100 + 200 * i
    p = pm(x, 1080, 'MWP%d' % i, T2V); n = nm(x, 1560, 'MWN%d' % i, T2G)
    s.w(p['G'], n['G']); s.w(p['D'], n['D'])
    POS['WTRIM%d' % i] = (x - 80, 1440)
    s.w((x - 80, 1440), (x - 20, 1440))
    s.w((x + 20, 1320), (x + 60, 1320)); s.label(x + 60, 1320, 'wn%d' % i, 1)
s.text(1040, 1000, 'TRIM SWITCHES', 0.3); s.text(1040, 1640, 'closed for a zero bit')

# THRESHOLD R
lx = 2300
sw = lx - 120
nodes = [('th', 1060), ('s16', 1150), ('s8', 1240), ('s4', 1330), ('s2', 1420), ('s1', 1510), ('sh', 1600)]
rs = ['R0', 'R16', 'R8', 'R4', 'R2', 'R1', 'RH']
notes = ['22.5 units of 58k: x0.68 at code 0 with RH', '16 units, bit 4', '8 units, bit 3', '4 units, bit 2',
         '2 units, bit 1', '1 units, bit 0', 'half a unit: 1.5% hysteresis']
for i, r in enumerate(rs):
    y = nodes[i][1] + 45
    rr = s.two('rhigh.sym', lx, y, A[r])
    s.w((lx, nodes[i][1]), rr['P'])
    if i + 1 < len(nodes): s.w(rr['M'], (lx, nodes[i + 1][1]))
    else: s.w(rr['M'], (lx, T2G)); taps[T2G].append(lx)
    s.text(lx + 120, y - 30, notes[i])
s.w((lx, 1060), (lx, 1000)); s.label(lx, 1000, 'th', 0, 'lab_pin.sym', 1)
for i, (n, y) in enumerate(nodes[1:]):
    s.w((lx, y), (sw, y)); s.wlabel(lx - 40, y, n)
for i, b in enumerate((4, 3, 2, 1, 0)):
    y = nodes[1 + i][1] + 45
    m = s.nmos(sw - 20, y, A['MSW%d' % b]); s.label(*m['G'], 'wn%d' % b); s.label(*m['B'], 'VSS', 1)
    s.w((sw, y - 45), m['D']); s.w(m['S'], (sw, y + 45))
mhy = nm(sw - 20, 1650, 'MHY', T2G); s.w((sw, 1600), mhy['D']); s.label(*mhy['G'], 'FIRE')
s.text(sw - 300, 1720, 'shorts RH once fired: no chatter')
cth = s.two('cap_cmim.sym', sw - 100, 1090, A['CTH'])
s.w((lx, 1060), (sw - 100, 1060)); s.label(*cth['M'], 'VSS', 0, 'lab_pin.sym', 3)
s.text(lx - 330, 990, 'holds th against the kickback of MPB')
s.text(lx - 200, 900, 'THRESHOLD R', 0.3)

# RAMP
rx = 3300
s.w((rx - 80, 1600), (rx - 80, 1560)); s.label(rx - 80, 1560, 'ramp', 0, 'lab_pin.sym', 1)
pts = [rx - 80]
for k in range(1, 9):
    x = rx + 160 * (k - 1)
    cap_to(x, 1600, 'C%d' % k, T2G); pts.append(x)
mrs = nm(rx + 1300, 1600, 'MRS', T2G); s.label(*mrs['G'], 'rst')
s.w(mrs['D'], (rx + 1320, 1560)); s.w(*[(p, 1600) for p in pts]); s.w((pts[-1], 1600), (rx + 1260, 1600), (rx + 1260, 1560), (rx + 1320, 1560))
s.text(rx - 80, 1500, 'RAMP', 0.3); s.text(rx - 80, 1530, 'eight units of side cunit_l')
s.text(rx + 1300, 1660, 'short L, high VT: 0.1 nA at 85 C')

# RESET and OUTPUT (two-input NOR each, then for RESET an inverter)
def nor(xb, top, stk, n1, n2, top_lab, wired_in, out_lab, inner, top_label=True):
    ma = pm(xb, 1080, top, T2V)
    if top_label: s.label(*ma['G'], top_lab)
    mb = pm_bulk_up(xb, 1180, stk, T2V)
    mc = nm(xb, 1560, n1, T2G)
    md = nm(xb + 200, 1560, n2, T2G); s.label(*md['G'], top_lab)
    s.w(ma['D'], mb['S']); s.wlabel(xb + 20, 1130, inner)
    s.w(mb['D'], (xb + 20, 1380), mc['D']); s.w((xb + 20, 1380), (xb + 220, 1380), md['D'])
    s.w(mb['G'], (xb - 20, 1380), mc['G'])
    return (xb - 20, 1380), (xb + 220, 1380)
XB = 4940
rin, rout = nor(XB, 'MO1P', 'MO2P', 'MO2N', 'MO1N', 'DLY_RST', 'PD', 'rstn', 'o1', False)
POS['PD'] = (rin[0] - 80, rin[1]); s.w(POS['PD'], rin)
s.wlabel(XB + 120, 1380, 'rstn')
p = pm(XB + 360, 1080, 'MRIP', T2V); n = nm(XB + 360, 1560, 'MRIN', T2G)
s.w(p['G'], n['G']); s.w(p['D'], n['D']); s.w(rout, (XB + 340, 1380))
s.w((XB + 380, 1300), (XB + 460, 1300)); s.label(XB + 460, 1300, 'rst', 1)
POS['DLY_RST'] = (XB - 100, 1080)
s.text(XB - 60, 1000, 'RESET', 0.3); s.text(XB - 60, 1640, 'rst = DLY_RST or PD')
oin, oout = nor(5580, 'MF1P', 'MF2P', 'MF1N', 'MF2N', 'rst', 'x2', 'FIRE', 'f1')
s.w((oin[0] - 60, oin[1]), oin); s.label(oin[0] - 60, oin[1], 'x2')
s.w(oout, (5880, 1380)); POS['FIRE'] = (5880, 1380)
s.text(5520, 1000, 'OUTPUT', 0.3); s.text(5520, 1640, 'FIRE = not (x2 or rst)')

# PARK
p = pm(6140, 1080, 'MIP', T2V); n = nm(6140, 1560, 'MIN', T2G)
s.w(p['G'], n['G']); s.w(p['D'], n['D'])
s.w((6060, 1320), (6120, 1320)); s.label(6060, 1320, 'PD')
s.w((6160, 1320), (6220, 1320)); s.label(6220, 1320, 'pdb', 1)
s.text(6080, 1000, 'PARK', 0.3); s.text(6080, 1640, 'pdb for the park switches')
s.w((XB - 100, 1080), (XB - 20, 1080))

# WIRES
wx = 4600
for k, net in enumerate(['ramp', 'th', 'vgp', 'IB', 'x1', 'x2', 'xa', 'tail', 'rst', 'FIRE']):
    x = wx + 120 * k
    c = cap_to(x, None, 'CW%d' % (k + 1), T1G, 'cap_cpara.sym')
    s.w(c['P'], (x, 600)); s.label(x, 600, net, 0, 'lab_pin.sym', 1)
s.text(wx - 60, 520, 'WIRES', 0.3)

# PORTS placed
for lab, (kind, name) in PORTS.items():
    x, y = POS[lab]
    s.port(kind, x, y, name, lab)
s.ports.sort(key=lambda l: int(l.split('name=p')[1].split()[0]))
R = 6300
for y, xs in taps.items():
    xs = sorted(set(xs + [R])); s.w(*[(x, y) for x in xs])
s.write('xschem/delay_cell.sch')
