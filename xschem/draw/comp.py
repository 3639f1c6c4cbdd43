import sys; sys.path.insert(0, 'xschem/draw')
from sch import Sch, attrs_of
A = attrs_of('build/gen/comp_orig.sch')
s = Sch()
VDDY, VSSY = -300, 400
L = -1100
top, bot = [L], [L]
s.port('iopin.sym', L, VDDY, 'p1', 'VDD', 1)
s.port('iopin.sym', L, VSSY, 'p2', 'VSS', 1)
s.port('ipin.sym', -980, -180, 'p3', 'PD')
s.port('ipin.sym', -620, -180, 'p4', 'SETTLE')
s.port('ipin.sym', L, 100, 'p5', 'VAMP')
s.port('opin.sym', 2900, 65, 'p6', 'COMP')
s.port('ipin.sym', 400, 260, 'p7', 'IB')

def pm_rail(x, y, name, flip=0):
    p = s.pmos(x, y, A[name], flip)
    s.w(p['S'], (p['S'][0], VDDY)); top.append(p['S'][0])
    bx = p['B'][0] + (-20 if flip else 20)
    s.w(p['B'], (bx, y), (bx, VDDY)); top.append(bx)
    return p
def nm_rail(x, y, name, flip=0):
    p = s.nmos(x, y, A[name], flip)
    s.w(p['S'], (p['S'][0], VSSY)); bot.append(p['S'][0])
    bx = p['B'][0] + (-20 if flip else 20)
    s.w(p['B'], (bx, y), (bx, VSSY)); bot.append(bx)
    return p

# CONTROL
def ctl_inv(x, pn, nn, out):
    p = pm_rail(x, -230, pn)
    n = s.nmos(x, -130, A[nn])
    s.w(n['S'], (n['S'][0], -80)); s.vss(n['S'][0], -80)
    s.w(n['B'], (x + 40, -130), (x + 40, -80), (n['S'][0], -80))
    s.w(p['D'], n['D']); s.w(p['G'], n['G'])
    s.w((x - 100, -180), (x - 20, -180)); s.w((x + 20, -180), (x + 100, -180)); s.label(x + 100, -180, out, 1)
ctl_inv(-880, 'M1', 'M2', 'PDB')
ctl_inv(-520, 'M3', 'M4', 'SETTLEB')
s.text(-1000, 0, 'power-down inverter, 1u PMOS leaks 20x less at 85 C;')
s.text(-1000, 20, 'shortest NMOS leaks least')
s.text(-640, 0, 'settle inverter')

# DYNAMIC REFERENCE
s.w((L, 100), (740, 100))
m5 = s.nmos(-1000, 170, A['M5'])
s.label(*m5['G'], 'SETTLE'); s.label(*m5['B'], 'VSS', 1)
m6 = s.pmos(-700, 170, A['M6'], 1)
s.label(*m6['G'], 'SETTLEB', 1); s.label(*m6['B'], 'VDD')
s.w(m5['D'], (-980, 100)); s.w(m6['S'], (-720, 100))
s.w(m5['S'], (-980, 215), (-860, 215), (-720, 215), m6['D'])
s.wlabel(-790, 215, 'PRE')
s.text(-1090, 240, 'precharge during SETTLE')
r2 = s.two('rhigh.sym', -860, 250, A['R2'])
s.w((-860, 215), r2['P']); s.w(r2['M'], (-860, 320))
s.text(-640, 250, '1.1M: tau 9 us, and 8 pF hidden from the amplifier')
r1 = s.two('rhigh.sym', 80, 170, A['R1'])
s.w(r1['P'], (80, 100)); s.w(r1['M'], (80, 320))
s.text(140, 140, '25M with 8 pF, tau 200 us')
s.w((-860, 320), (200, 320)); s.label(200, 320, 'REF', 1); s.wlabel(140, 320, 'REF')
for i, x in enumerate((-800, -600, -400, -200)):
    c = s.two('cap_cmim.sym', x, 370, A['C%d' % (i + 1)])
    s.w((x, 320), c['P']); bot.append(x)
s.text(-840, 420, '2 pF units')
c5 = s.two('cap_cpara.sym', -20, 370, A['C5'])
s.w((-20, 320), c5['P']); bot.append(-20)
s.text(-40, 420, 'wire')

# INPUT PAIR
m10 = s.nmos(760, 100, A['M10'])
s.label(*m10['B'], 'VSS', 1)
m11 = s.nmos(1000, 100, A['M11'], 1)
s.label(*m11['G'], 'REF', 1); s.label(*m11['B'], 'VSS')
s.text(1060, 140, 'subthreshold, 30 um2 for offset')
s.w(m10['S'], (780, 160), (980, 160), m11['S']); s.wlabel(830, 160, 'CS')
m28 = s.nmos(860, 210, A['M28'])
s.w((880, 160), m28['D']); s.label(*m28['G'], 'PDB'); s.label(*m28['B'], 'VSS', 1)
s.text(960, 215, 'opens in power-down,'); s.text(960, 235, 'M9 leaks 6 nA at 85 C')
m9 = nm_rail(860, 330, 'M9')
s.w(m28['S'], m9['D']); s.wlabel(880, 280, 'CT')
m7 = nm_rail(720, 330, 'M7', 1)
s.w(m7['G'], (780, 330), m9['G']); s.w((780, 330), (780, 260), (700, 260), m7['D'])
m8 = nm_rail(440, 330, 'M8')
s.w((400, 260), (460, 260), (700, 260)); s.w((460, 260), m8['D']); s.label(*m8['G'], 'PD')
s.text(620, 420, 'IB sink, 100 nA'); s.text(420, 420, 'parks IB low'); s.text(840, 420, 'tail 100 nA')

# HYSTERESIS LOAD
m16 = pm_rail(260, -200, 'M16'); s.label(*m16['G'], 'SETTLEB')
m17 = pm_rail(420, -200, 'M17'); s.label(*m17['G'], 'PDB')
m12 = pm_rail(580, -200, 'M12')
m13 = pm_rail(800, -200, 'M13', 1)
m14 = pm_rail(960, -200, 'M14')
m15 = pm_rail(1180, -200, 'M15', 1)
m18 = pm_rail(1360, -200, 'M18', 1); s.label(*m18['G'], 'PDB', 1)
s.w(m16['D'], (280, -140), (440, -140), (560, -140), (600, -140), (780, -140))
s.w(m17['D'], (440, -140)); s.w(m12['G'], (560, -140)); s.w(m12['D'], (600, -140))
s.w(m13['D'], (780, 70))
s.w(m14['D'], (980, 70))
s.w((980, -140), (1160, -140), (1200, -140), (1340, -140), (1480, -140), (1480, -200))
s.w(m15['D'], (1160, -140)); s.w(m15['G'], (1200, -140)); s.w(m18['D'], (1340, -140))
s.w(m13['G'], (850, -200), (850, -120), (980, -120))
s.w(m14['G'], (870, -200), (870, -110), (780, -110))
s.wlabel(700, -140, 'A'); s.wlabel(1100, -140, 'B')
c7 = s.two('cap_cpara.sym', 680, 30, A['C7'])
s.w(c7['P'], (680, -20), (780, -20)); s.vss(*c7['M'])
c8 = s.two('cap_cpara.sym', 1080, 30, A['C8'])
s.w(c8['P'], (1080, -20), (980, -20)); s.vss(*c8['M'])
s.text(620, 20, 'wire'); s.text(1140, 20, 'wire')
s.text(200, -340, 'holds the latch low'); s.text(400, -320, 'park'); s.text(560, -320, 'diode')
s.text(640, -350, 'cross, 1.6x the diode: 20 mV static hysteresis'); s.text(1160, -320, 'diode')
s.text(1340, -320, 'park')

# OUTPUT
m20 = pm_rail(1520, -200, 'M20'); s.w((1480, -200), m20['G'])
m19 = pm_rail(1700, -200, 'M19'); s.label(*m19['G'], 'A')
s.text(1660, -340, 'pulls up when VAMP wins')
m21 = nm_rail(1560, 330, 'M21', 1)
m22 = nm_rail(1700, 330, 'M22')
s.w(m20['D'], m21['D']); s.wlabel(1540, 150, 'OM')
s.w(m21['G'], (1620, 330), m22['G']); s.w((1620, 330), (1620, 280), (1540, 280))
s.w(m19['D'], m22['D'])
s.text(1640, 430, 'pulls down when REF wins')
m23 = nm_rail(1900, 330, 'M23'); s.label(*m23['G'], 'PD')
c6 = s.two('cap_cpara.sym', 2020, 370, A['C6']); bot.append(2020)
s.w(m23['D'], (1920, 260), (1720, 260)); s.w(c6['P'], (2020, 260), (1920, 260))
s.text(1880, 450, 'parks COMP low'); s.text(2040, 420, 'wire')
s.w((1720, 65), (2120, 65)); s.wlabel(1900, 65, 'OUT')
x0 = 2140
for i, (pn, nn, out) in enumerate((('M24', 'M25', 'OUTB'), ('M29', 'M30', 'OUTC'),
                                   ('M31', 'M32', 'OUTD'), ('M26', 'M27', None))):
    x = x0 + 200 * i
    p = pm_rail(x, -200, pn); n = nm_rail(x, 330, nn)
    s.w(p['G'], n['G']); s.w(p['D'], n['D'])
    s.w((x + 20, 65), (x + 180 if out else 2900, 65))
    if out: s.wlabel(x + 110, 65, out)
s.text(2120, -340, 'buffer')
s.text(2140, 430, 'output chain, each stage about twice the last: OUT slews at the mirror current')
# RAILS
for y, xs in ((VDDY, top), (VSSY, bot)):
    xs = sorted(set(xs)); s.w(*[(x, y) for x in xs])
# TITLES
s.text(-1000, -380, 'CONTROL', 0.4); s.text(-1100, 45, 'DYNAMIC REFERENCE', 0.4)
s.text(420, 40, 'INPUT PAIR', 0.4); s.text(200, -420, 'HYSTERESIS LOAD', 0.4)
s.text(1500, -420, 'OUTPUT', 0.4)
s.write('xschem/comp.sch')
