import sys; sys.path.insert(0, 'xschem/draw')
from sch import Sch, attrs_of, rail_devices
# sizes come from the schematic itself: a sizing edit there survives a redraw
A = attrs_of('xschem/bias.sch')
s = Sch()
T1V, T1G = 0, 800          # tier 1 rails
T2V, T2G = 1100, 2300      # tier 2 rails
L = -300
taps = {T1V: [L], T1G: [L], T2V: [L], T2G: [L]}
pm, nm = rail_devices(s, A, taps)
def pm_bulk_up(x, y, name, vdd, rot=0):
    p = s.pmos(x, y, A[name], 0, rot)
    bx = p['B'][0] + (-20 if rot else 20)
    s.w(p['B'], (bx, y), (bx, vdd)); taps[vdd].append(bx)
    return p
def cap_down(x, node_y, name, vss, sym='cap_cpara.sym'):
    c = s.two(sym, x, vss - 30, A[name]); taps[vss].append(x)
    s.w((x, node_y), c['P'])
    return c

# PORTS
s.port('iopin.sym', L, T1V, 'p1', 'VDD', 1)
s.port('iopin.sym', L, T1G, 'p2', 'VSS', 1)
s.label(L, T2V, 'VDD', 0); s.label(L, T2G, 'VSS', 0)

# POWER-DOWN INVERTER
mip = pm(-100, 100, 'MIP', T1V); mn = nm(-100, 700, 'MIN', T1G)
s.w(mip['G'], mn['G']); s.w(mip['D'], mn['D'])
s.port('ipin.sym', -200, 400, 'p3', 'PD'); s.w((-200, 400), (-120, 400))
s.w((-80, 400), (0, 400)); s.label(0, 400, 'pdb', 1)
s.text(-160, -90, 'PD INVERTER', 0.3); s.text(-160, 860, 'pdb for the park switches')

# CORE
m3 = pm(480, 100, 'M3', T1V, 1)
m4 = pm(2800, 100, 'M4', T1V)
s.w(m3['G'], (2740, 100), m4['G']); s.w((2740, 100), (2740, 170), (2820, 170))
s.w(m4['D'], (2820, 190), (2820, 340)); s.wlabel(2820, 260, 'vgp')
s.text(300, -70, 'unit 0.5u/10u, strong inversion'); s.text(2700, -40, 'diode; VSG near 0.55 V')
mpp = pm(2960, 100, 'MPP', T1V); s.label(*mpp['G'], 'pdb'); s.w(mpp['D'], (2980, 190))
s.text(2960, 30, 'park')
mnp = nm(160, 700, 'MNP', T1G); s.label(*mnp['G'], 'PD')
s.text(120, 770, 'park')
m1b = nm(300, 700, 'M1B', T1G)
m1a = nm(440, 700, 'M1A', T1G)
s.w(mnp['D'], (180, 610), (280, 610), (320, 610), (420, 610), (460, 610), (600, 610))
s.w(m1b['G'], (280, 610)); s.w(m1b['D'], (320, 610)); s.w(m1a['G'], (420, 610))
s.w(m3['D'], (460, 280), (460, 610), m1a['D']); s.wlabel(460, 500, 'vgn')
cap_down(600, 610, 'CW2', T1G)
s.text(540, 690, 'wire')
s.text(200, 860, 'diode, unit 2u/1u, weak inversion: two units')
m2_gates = []
for k in range(16):
    x = 880 + 120 * k
    m = nm(x, 400, 'M2_%d' % (k + 1), T1G, source=0)
    s.w(m['D'], (x + 20, 340)); s.w(m['S'], (x + 20, 460)); s.w(m['G'], (x - 20, 280))
    m2_gates.append(x - 20)
s.w((900, 340), (2820, 340))
s.w((900, 460), (2820, 460)); s.wlabel(2760, 460, 'vr')
s.w((460, 280), *[(g, 280) for g in m2_gates])
s.text(880, 200, 'M2, K = 8: 16 units')
RX = 2820
r1a = s.two('rhigh.sym', RX, 520, A['R1A']); s.w((RX, 460), r1a['P'])
r1b = s.two('rhigh.sym', RX, 610, A['R1B']); s.w(r1a['M'], r1b['P']); s.wlabel(RX, 565, 'vrm')
mpr = nm(RX - 20, 720, 'MPR', T1G); s.label(*mpr['G'], 'pdb')
s.w(r1b['M'], mpr['D']); s.wlabel(RX, 670, 'vrs')
s.text(RX + 140, 460, 'R = 2 units, about 700k')
s.text(RX + 100, 760, 'opens R in PD: M2 leaks at VGS = 0')
s.w((2820, 190), (2980, 190), (3080, 190))
cw1 = s.two('cap_cpara.sym', 3080, 250, A['CW1']); s.w((3080, 190), cw1['P']); s.vss(*cw1['M'])
s.text(3120, 290, 'wire')

# OUTPUTS
ox = 3300
outs = ['DET', 'AMP', 'CMP', 'DLS', 'DLL']
gates = []
for k, o in enumerate(outs):
    x = ox + 220 * k
    m = pm(x, 100, 'MO_' + o, T1V)
    s.w(m['G'], (x - 20, 190)); gates.append(x - 20)
    s.w(m['D'], (x + 20, 400), (x + 20, 740))
    cap_down(x + 20, 400, 'CW%d' % (k + 3), T1G)
    s.w((x + 20, 400), (x + 100, 400))
    s.port('opin.sym', x + 100, 400, 'p%d' % (k + 4), 'IB_' + o)
s.w((3080, 190), *[(g, 190) for g in gates])
s.text(ox - 60, -90, 'OUTPUTS', 0.3)
s.text(ox - 60, -50, 'one unit each, 100 nA; L=10u holds it within 1.5%')
s.text(ox + 60, 860, 'long lines to the blocks')
s.text(100, -120, 'CORE', 0.3)

# DETECTOR
DX = 100
mpd = pm(DX, 1200, 'MPD', T2V); s.label(*mpd['G'], 'vgp')
prev = mpd
for k in range(1, 6):
    y = 1200 + 100 * k
    m = pm_bulk_up(DX, y, 'MPC%d' % k, T2V)
    s.w(prev['D'], m['S']); s.wlabel(DX + 20, y - 50, 'dc%d' % (k - 1))
    s.w(m['G'], (DX - 40, y)); prev = m
s.w((DX - 40, 1300), (DX - 40, 1700)); s.vss(DX - 40, 1700)
mnd = s.nmos(DX + 40, 1820, A['MND'], 1); s.label(*mnd['G'], 'vgn', 1)
s.w(mnd['B'], (DX, 1820), (DX, T2G)); taps[T2G].append(DX)
s.w(prev['D'], (DX + 20, 1760), mnd['D'])
s.w((DX + 20, 1760), (DX + 220, 1760), (DX + 400, 1760)); s.wlabel(DX + 120, 1760, 'd')
cd = s.two('cap_cmim.sym', DX + 220, 1820, A['CD']); s.w((DX + 220, 1760), cd['P']); s.vss(*cd['M'])
mndp = s.nmos(DX + 380, 1820, A['MNDP']); s.label(*mndp['G'], 'PD'); s.w((DX + 400, 1760), mndp['D'])
s.w(mndp['B'], (DX + 420, 1820), (DX + 420, 1850), mndp['S']); s.vss(*mndp['S'])
RX2 = DX + 520
s.w(mnd['S'], (DX + 20, 1950), (RX2 - 60, 1950), (RX2 - 60, 1260), (RX2, 1260)); s.wlabel(RX2 - 60, 1600, 'vd')
prev = (RX2, 1260)
for k in range(1, 7):
    r = s.two('rhigh.sym', RX2, 1230 + 90 * k, A['RD%d' % k])
    s.w(prev, r['P']); prev = r['M']
    if k > 1: s.wlabel(RX2, 1230 + 90 * k - 45, 'vd%d' % (k - 1))
s.w(prev, (RX2, T2G)); taps[T2G].append(RX2)
s.text(DX - 60, 1010, 'DETECTOR', 0.3)
s.text(DX + 140, 1180, 'copy, 0.3 unit')
s.text(DX + 140, 1480, 'throttles the copy'); s.text(DX + 140, 1500, 'below about 0.8 V')
s.text(DX + 140, 1980, 'MND: replica of M2, half the diode width')
s.text(DX + 160, 1700, 'holds d low'); s.text(DX + 160, 1720, 'on fast ramps')
s.text(DX + 440, 1700, 'park')
s.text(RX2 + 120, 1210, 'RD = 3R: the copy wins above about 0.3 IREF')

# START-UP (a chain of 15 long PMOS drawn down and up in columns)
SX = 1500
msp = pm(SX, 1200, 'MSP', T2V); s.label(*msp['G'], 'PD')
s.text(SX - 100, 1010, 'START-UP', 0.3)
s.text(SX - 100, 1040, '150u in series: about 30 nA into vgn')
s.text(SX - 100, 1060, 'MSP: no gate leakage in the chain in PD')
prev = msp['D']
order = [(SX, 0, [1, 2, 3, 4]), (SX + 280, 2, [5, 6, 7, 8, 9]),
         (SX + 440, 0, [10, 11, 12, 13, 14]), (SX + 720, 2, [15])]
for col, (x, rot, units) in enumerate(order):
    ys = [1200 + 100 * i for i in range(5)]
    if col == 0: ys = ys[1:]
    if rot: ys = ys[::-1]
    for u, y in zip(units, ys):
        m = pm_bulk_up(x, y, 'MS%d' % u, T2V, rot)
        gx = m['G'][0] + (20 if rot else -20)
        s.w(m['G'], (gx, y))
        s.w(prev, m['S'])
        s.wlabel((prev[0] + m['S'][0]) // 2, (prev[1] + m['S'][1]) // 2, 's%d' % (99 + u))
        prev = m['D']
    s.w((gx, min(ys)), (gx, T2G)); taps[T2G].append(gx)
MX = SX + 720
msw = pm_bulk_up(MX, 1500, 'MSW', T2V, 2)
s.label(*msw['G'], 'sun', 1)
s.w(prev, msw['S']); s.wlabel(MX - 20, 1550, 's1')
s.w(msw['D'], (MX - 20, 1420), (MX + 120, 1420)); s.label(MX + 120, 1420, 'vgn', 1)
s.text(MX + 40, 1360, 'switch at vgn:'); s.text(MX + 40, 1380, 'no channel charge kick')
cap_down(MX + 160, 1550, 'CW9', T2G)
s.w((MX - 20, 1550), (MX + 160, 1550))

# OK INVERTER
KX = 2600
mt1p = pm(KX, 1200, 'MT1P', T2V); mt1n = nm(KX, 2000, 'MT1N', T2G)
s.w(mt1p['G'], mt1n['G']); s.w(mt1p['D'], mt1n['D'])
s.w((KX - 100, 1600), (KX - 20, 1600)); s.label(KX - 100, 1600, 'd')
cnok = s.two('cap_cmim.sym', KX + 140, 1300, A['CNOK'])
s.w(cnok['P'], (KX + 140, T2V)); taps[T2V].append(KX + 140)
s.w(cnok['M'], (KX + 140, 1500), (KX + 20, 1500))
s.w((KX + 140, 1500), (KX + 380, 1500)); s.wlabel(KX + 260, 1500, 'nok')
s.text(KX - 60, 1010, 'OK INVERTER', 0.3)
s.text(KX + 60, 1110, 'long: d may sit 0.3 V below VDD')
s.text(KX + 60, 2060, 'the start-up loop gives the hysteresis')
s.text(KX + 180, 1280, 'nok follows VDD up:'); s.text(KX + 180, 1300, 'BIAS_OK low on ramps')

# GATES
NX = 3200
ma1p = pm(NX, 1200, 'MA1P', T2V); ma2p = pm(NX + 160, 1200, 'MA2P', T2V); s.label(*ma2p['G'], 'pdb')
ma1n = nm(NX, 1920, 'MA1N', T2G, source=0); ma2n = nm(NX, 2040, 'MA2N', T2G); s.label(*ma2n['G'], 'pdb')
s.w(ma1p['G'], (NX - 20, 1500), ma1n['G']); s.w((KX + 380, 1500), (NX - 20, 1500))
s.w(ma1p['D'], (NX + 20, 1300), (NX + 180, 1300), ma2p['D'])
s.w((NX + 20, 1300), ma1n['D'])
s.w(ma1n['S'], ma2n['D']); s.wlabel(NX + 20, 1990, 'a1')
s.w((NX + 20, 1700), (NX + 240, 1700)); s.label(NX + 240, 1700, 'sun', 1); s.wlabel(NX + 100, 1700, 'sun')
cap_down(NX + 120, 1700, 'CW8', T2G)
s.text(NX - 60, 1010, 'GATES', 0.3); s.text(NX - 40, 1060, 'sun = nok nand pdb')
BX = 3700
mb1p = pm(BX, 1200, 'MB1P', T2V); s.label(*mb1p['G'], 'nok')
mb2p = pm_bulk_up(BX, 1300, 'MB2P', T2V)
s.w(mb1p['D'], mb2p['S']); s.wlabel(BX + 20, 1250, 'b1')
mb2n = nm(BX, 2000, 'MB2N', T2G); mb1n = nm(BX + 200, 2000, 'MB1N', T2G); s.label(*mb1n['G'], 'nok')
s.w(mb2p['G'], (BX - 20, 1600), mb2n['G']); s.w((BX - 100, 1600), (BX - 20, 1600)); s.label(BX - 100, 1600, 'PD')
s.w(mb2p['D'], (BX + 20, 1700), mb2n['D']); s.w((BX + 20, 1700), (BX + 220, 1700), mb1n['D'])
s.w((BX + 220, 1700), (BX + 340, 1700), (BX + 460, 1700))
cap_down(BX + 340, 1700, 'CW10', T2G)
s.port('opin.sym', BX + 460, 1700, 'p9', 'BIAS_OK')
s.text(BX - 40, 1060, 'BIAS_OK = nok nor PD')
s.text(NX + 140, 2180, 'node'); s.text(BX + 360, 2180, 'node'); s.text(MX + 180, 2180, 'node')

R = 4500
for y, xs in taps.items():
    xs = sorted(set(xs + [R])); s.w(*[(x, y) for x in xs])
s.ports.sort(key=lambda l: int(l.split('name=p')[1].split()[0]))
s.write('xschem/bias.sch', spice='''* operating-point hint: the start-up loop misleads Newton from zero
.nodeset v(vgp)=0.55 v(vgn)=0.2 v(d)=0.9''')
