import sys; sys.path.insert(0, 'xschem/draw')
from sch import Sch, attrs_of, PR, rail_devices
# sizes come from the schematic itself: a sizing edit there survives a redraw
A = attrs_of('xschem/bbamp.sch')
s = Sch()
T1V, T1G = 0, 900          # tier 1 rails
T2V, T2G = 1200, 2300      # tier 2 rails
L = -300
taps = {T1V: [L], T1G: [L], T2V: [L], T2G: [L]}
pm, nm = rail_devices(s, A, taps)
def cap_down(x, node_y, name, vss):
    c = s.two('cap_cmim.sym', x, vss - 30, A[name]); taps[vss].append(x)
    s.w((x, node_y), c['P'])
    return c

# PORTS
s.port('iopin.sym', L, T1V, 'p1', 'VDD', 1)
s.port('iopin.sym', L, T1G, 'p2', 'VSS', 1)
s.label(L, T2V, 'VDD', 0); s.label(L, T2G, 'VSS', 0)

# CONTROL
def inverter(x, pn, nn, port, name, inp, out):
    p = pm(x, 100, pn, T1V); n = nm(x, 800, nn, T1G)
    s.w(p['G'], n['G']); s.w(p['D'], n['D'])
    s.port('ipin.sym', x - 100, 450, port, inp); s.w((x - 100, 450), (x - 20, 450))
    s.w((x + 20, 450), (x + 100, 450)); s.label(x + 100, 450, out, 1)
inverter(-100, 'M1', 'M2', 'p3', 'PD', 'PD', 'PDB')
inverter(250, 'M3', 'M4', 'p4', 'SETTLE', 'SETTLE', 'SETTLEB')
s.text(-160, -110, 'CONTROL', 0.3)
s.text(-160, -70, 'power-down inverter, 1u PMOS leaks 20x less at 85 C;')
s.text(-160, -50, 'shortest NMOS leaks least')
s.text(190, 860, 'settle inverter')

# BIAS
s.port('ipin.sym', 500, 500, 'p9', 'IB')
m5 = nm(600, 800, 'M5', T1G)
s.w(m5['G'], (580, 700), (620, 700)); s.w(m5['D'], (620, 500))
m6 = nm(740, 800, 'M6', T1G); s.label(*m6['G'], 'PD'); s.w(m6['D'], (760, 500))
m7 = nm(960, 800, 'M7', T1G)
s.w((500, 500), (620, 500), (760, 500), (860, 500), (860, 800), m7['G'])
m30 = nm(960, 650, 'M30', T1G, source=0); s.label(*m30['G'], 'PDB')
s.w(m7['D'], m30['S']); s.wlabel(980, 725, 'PBN')
m8 = pm(960, 100, 'M8', T1V)
s.w(m8['G'], (940, 170), (980, 170))
s.w(m8['D'], (980, 300), (980, 400), m30['D'])
m9 = pm(1100, 100, 'M9', T1V); s.label(*m9['G'], 'PDB')
s.w(m9['D'], (1120, 300), (980, 300))
s.w((980, 400), (1200, 400)); s.label(1200, 400, 'PB', 1); s.wlabel(1100, 400, 'PB')
s.text(460, -110, 'BIAS', 0.3)
s.text(480, 880, 'IB sink, 100 nA'); s.text(700, 560, 'parks IB low')
s.text(1040, 840, '100 nA to the PMOS diode')
s.text(1040, 600, 'opens in power-down,'); s.text(1040, 620, 'M7 leaks 10 nA at 85 C')
s.text(900, -60, 'PMOS bias diode'); s.text(1060, -30, 'parks PMOS gates high')

# PSEUDO-RESISTOR GATES
GX = 1600
m15 = pm(GX, 100, 'M15', T1V); s.label(*m15['G'], 'PB')
m16 = s.nmos(GX, 300, A['M16'])
s.w(m15['D'], m16['D']); s.w(m16['G'], (GX - 20, 220), (GX + 20, 220))
s.w(m16['B'], (GX + 100, 300), (GX + 100, T1G)); taps[T1G].append(GX + 100)
s.w((GX + 20, 200), (GX - 120, 200)); s.label(GX - 120, 200, 'GN'); s.wlabel(GX - 60, 200, 'GN')
m17 = s.pmos(GX, 480, A['M17'])
s.w(m16['S'], (GX + 20, 390), m17['S'])
s.w(m17['B'], (GX + 40, 480), (GX + 40, 400), (GX + 20, 400))
s.w((GX + 20, 390), (GX - 120, 390)); s.label(GX - 120, 390, 'VREF')
s.w(m17['G'], (GX - 20, 560), (GX + 20, 560))
m18 = nm(GX, 680, 'M18', T1G); s.label(*m18['G'], 'IB')
s.w(m17['D'], m18['D'])
s.w((GX + 20, 600), (GX - 120, 600)); s.label(GX - 120, 600, 'GP'); s.wlabel(GX - 60, 600, 'GP')
s.text(GX - 140, -110, 'PSEUDO-RESISTOR GATES', 0.3)
s.text(GX + 140, 60, 'IF, 8-10 nA')
s.text(GX + 140, 280, 'gate replicas at VREF:'); s.text(GX + 140, 300, 'their currents cancel in VREF')
s.text(GX + 140, 760, 'IF, 8-10 nA')

# REFERENCE
RX = 2100
m10 = pm(RX, 100, 'M10', T1V); s.label(*m10['G'], 'PD')
nodes = ['RT', 'RD1', 'RD2', 'RD3', 'RD4', 'VREF', 'RD5', 'RD6']
prev = m10['D']
for k in range(1, 9):
    r = s.two('rhigh.sym', RX + 20, 100 + 90 * k, A['R%d' % k])
    s.w(prev, r['P']); s.wlabel(RX + 20, 100 + 90 * k - 45, nodes[k - 1])
    prev = r['M']
s.w(prev, (RX + 20, T1G)); taps[T1G].append(RX + 20)
s.w((RX + 20, 595), (2900, 595), (3000, 595))
cap_down(2900, 595, 'C1', T1G)
s.port('opin.sym', 3000, 595, 'p8', 'VREF')
s.text(RX - 60, -110, 'REFERENCE', 0.3)
s.text(RX + 80, 10, 'divider header')
s.text(RX + 140, 110, 'VREF = 3/8 VDD; 1.5M recharges INP in SETTLE')
s.text(2940, 660, 'VREF decoupling, 1 pF')

# INPUT AND FEEDBACK, on both sides (the replica side ends at VREF instead of VAMP)
def side(x0, cin, inp_port, inp_name, node, fb_cap, pr_p, pr_n, mid, sw, out):
    s.port('ipin.sym', x0 - 250, 1440, inp_port, inp_name)
    xs = [x0 + 240 * k for k in range(5)]
    for x, c in zip(xs, cin):
        cc = s.two('cap_cmim.sym', x, 1500, A[c], 2)
        s.w((x, 1440), cc['M']); s.w(cc['P'], (x, 1560))
    s.w((x0 - 250, 1440), *[(x, 1440) for x in xs])
    cf = s.two('cap_cmim.sym', x0, 1620, A[fb_cap]); s.w((x0, 1560), cf['P'])
    s.w(cf['M'], (x0, 1800))
    p = s.pmos(x0 + 180, 1620, A[pr_p]); s.label(*p['G'], 'GP')
    s.w(p['B'], (x0 + 220, 1620), (x0 + 220, 1670), (x0 + 280, 1670)); s.label(x0 + 280, 1670, 'VREF', 1)
    s.w((x0 + 200, 1560), p['S'])
    n = s.dev(PR + 'sg13_lv_nmos.sym', 'nmos', x0 + 220, 1740, 0, A[pr_n], 2)
    s.label(*n['G'], 'GN', 1)
    s.w(n['B'], (x0 + 180, 1740), (x0 + 180, 1785), (x0 + 130, 1785)); s.label(x0 + 130, 1785, 'VSS')
    s.w(p['D'], n['S']); s.wlabel(x0 + 200, 1690, mid, 0, 1)
    s.w(n['D'], (x0 + 200, 1800))
    w = s.pmos(x0 + 440, 1620, A[sw]); s.label(*w['G'], 'SETTLEB')
    s.w((x0 + 460, 1560), w['S'])
    return xs, w
xs, m19 = side(100, ['C2', 'C3', 'C4', 'C5', 'C6'], 'p5', 'VDET', 'INN', 'C7', 'M11', 'M12', 'MIDN', 'M19', 'VAMP')
s.w(m19['B'], (580, 1620), (580, 1670), (560, 1670)); s.w(m19['D'], (560, 1680))
r9 = s.two('rhigh.sym', 560, 1740, A['R9']); s.w((560, 1680), r9['P']); s.wlabel(560, 1695, 'XN')
s.w(r9['M'], (560, 1800))
s.w((100, 1800), (300, 1800), (560, 1800), (700, 1800)); s.label(700, 1800, 'VAMP', 1)
s.w(*[(x, 1560) for x in sorted({100, 300, 560, 1420} | set(xs))]); s.wlabel(1300, 1560, 'INN')
s.text(-100, 1340, 'INPUT AND FEEDBACK', 0.3)
s.text(200, 1380, 'Cin 5 units, bottom plates on the driven side')
s.text(-40, 1680, 'Cf, gain 5')
s.text(0, 1880, 'M11: PMOS half, IF/89 when VAMP is low (replica: 38 fingers of 8.5u); f_hp <= 2 kHz at fast_hot')
s.text(0, 1900, 'M12: NMOS half, IF/89 when VAMP is high (replica 42.5u); 100u so its replica saturates at 85 C')
s.text(0, 1940, 'M19: only PMOS diffusion on INN, well on the far side')
s.text(0, 1960, 'R9: 11M across Cf in SETTLE, 4.5 us; the loop keeps its listening beta')

# OTA
m21 = pm(1560, 1400, 'M21', T2V); s.label(*m21['G'], 'PB')
m22 = s.pmos(1440, 1560, A['M22'])
m23 = s.pmos(1720, 1560, A['M23'], 1); s.label(*m23['G'], 'INP', 1)
s.w(m22['S'], (1460, 1500), (1480, 1500), (1580, 1500), (1680, 1500), (1700, 1500), m23['S']); s.w(m21['D'], (1580, 1500))
s.w(m22['B'], (1480, 1560), (1480, 1500)); s.w(m23['B'], (1680, 1560), (1680, 1500)); s.wlabel(1620, 1500, 'TAIL')
m24 = nm(1480, 1960, 'M24', T2G, 1)
m25 = nm(1680, 1960, 'M25', T2G)
s.w(m24['G'], (1580, 1960), m25['G']); s.w((1580, 1960), (1580, 1880), (1460, 1880))
s.w(m22['D'], (1460, 1880), m24['D']); s.wlabel(1460, 1760, 'D1')
s.w(m23['D'], (1700, 1640), (1700, 1840), m25['D']); s.wlabel(1700, 1760, 'O1')
s.w((1700, 1640), (1800, 1640))
c16 = s.two('cap_cmim.sym', 1800, 1670, A['C16'])
s.w((1800, 1640), c16['P']); s.w(c16['M'], (1800, 1720), (1920, 1720))
s.w((1700, 1840), (1840, 1840), (1840, 1960), (1840, 2000), (1780, 2000))
m27 = pm(1900, 1400, 'M27', T2V); s.label(*m27['G'], 'PB')
m26 = nm(1900, 1960, 'M26', T2G)
s.w((1840, 1960), m26['G'])
s.w(m27['D'], (1920, 1720), (1920, 1800), m26['D'])
m28 = nm(1760, 2060, 'M28', T2G); s.label(*m28['G'], 'PD'); s.w(m28['D'], (1780, 2000))
m29 = nm(2060, 2060, 'M29', T2G); s.label(*m29['G'], 'PD')
s.w((1920, 1800), (2080, 1800), (2200, 1800)); s.w((2080, 1800), m29['D'])
s.port('opin.sym', 2200, 1800, 'p7', 'VAMP')
s.text(1400, 1300, 'OTA', 0.3)
s.text(1620, 1330, 'tail 450 nA: recovery from overload'); s.text(1620, 1350, 'within 5 us at slow_cold')
s.text(1480, 1620, 'input pair,'); s.text(1480, 1640, 'large area'); s.text(1480, 1660, 'for offset')
s.text(1380, 2060, 'load mirror,'); s.text(1380, 2080, 'long for offset')
s.text(1960, 1620, 'Miller 1 pF, loop crossover'); s.text(1960, 1640, '120-160 kHz')
s.text(1980, 1900, 'second stage 600 nA,'); s.text(1980, 1920, 'ratio 2.67 to M25')
s.text(1960, 1330, 'output source 600 nA')
s.text(1730, 2160, 'parks the second'); s.text(1730, 2180, 'stage off'); s.text(2000, 2160, 'parks VAMP low')

# REPLICA INPUT
X2 = 2700
xs, m20 = side(X2, ['C8', 'C9', 'C10', 'C11', 'C12'], 'p6', 'VREP', 'INP', 'C13', 'M13', 'M14', 'MIDP', 'M20', 'VREF')
s.w(m20['B'], (X2 + 480, 1620), (X2 + 480, 1800)); s.w(m20['D'], (X2 + 460, 1800))
s.w((X2, 1800), (X2 + 200, 1800), (X2 + 460, 1800), (X2 + 480, 1800), (X2 + 600, 1800)); s.label(X2 + 600, 1800, 'VREF', 1)
s.w(*[(x, 1560) for x in sorted({X2, X2 + 200, X2 + 460, X2 + 1060} | set(xs))])
s.label(X2 + 1060, 1560, 'INP', 1); s.wlabel(X2 + 1000, 1560, 'INP')
s.text(X2 - 200, 1340, 'REPLICA INPUT', 0.3)
s.text(X2 + 100, 1380, 'the replica side matches the input side')
s.text(X2 - 40, 1680, 'to VREF')
s.text(X2, 1880, 'M13, M14: the same pseudo-resistor on the replica side')
s.text(X2, 1900, 'M20: holds INP at VREF, matches M19 so injection cancels;')
s.text(X2, 1920, 'well at VREF conducts from below ground')

R = 3900
for y, xs in taps.items():
    xs = sorted(set(xs + [R])); s.w(*[(x, y) for x in xs])
s.ports.sort(key=lambda l: int(l.split('name=p')[1].split()[0]))
s.write('xschem/bbamp.sch')
