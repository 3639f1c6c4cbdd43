import sys; sys.path.insert(0, 'xschem/draw')
from sch import Sch, attrs_of, PR
# sizes come from the schematic itself: a sizing edit there survives a redraw
A = attrs_of('xschem/envdet.sch')
s = Sch()
VDDY, VSSY = 0, 1100
L = -250
top, bot = [L], [L]
def nm(x, y, name, flip=0, rf=0):
    sym = PR + ('sg13_lv_rf_nmos.sym' if rf else 'sg13_lv_nmos.sym')
    p = s.dev(sym, 'nmos', x, y, flip, A[name])
    s.w(p['S'], (p['S'][0], VSSY)); bot.append(p['S'][0])
    bx = p['B'][0] + (-20 if flip else 20)
    s.w(p['B'], (bx, y), (bx, VSSY)); bot.append(bx)
    return p
def pm_up(x, y, name, flip=0):
    p = s.pmos(x, y, A[name], flip)
    bx = p['B'][0] + (-20 if flip else 20)
    s.w(p['B'], (bx, y), (bx, VDDY)); top.append(bx)
    return p
def cap_to_vdd(x, node_y, name):
    c = s.two('cap_cmim.sym', x, node_y + 60, A[name])
    s.w((x, node_y), c['P']); s.label(*c['M'], 'VDD', 0, 'lab_pin.sym', 3)
    return c
def vdds(x, y):
    s.label(x, y, 'VDDS')

# PORTS
s.port('iopin.sym', L, VDDY, 'p_VDD', 'VDD', 1)
s.port('iopin.sym', L, VSSY, 'p_VSS', 'VSS', 1)

# POWER SWITCH
msw = s.pmos(100, 100, A['Msw'])
s.w(msw['S'], (120, VDDY)); top.append(120)
s.w(msw['B'], (140, 100), (140, VDDY)); top.append(140)
s.port('ipin.sym', 0, 100, 'p_PD', 'PD'); s.w((0, 100), msw['G'])
s.w(msw['D'], (120, 160), (240, 160)); s.label(240, 160, 'VDDS', 1)
s.text(180, 40, 'load switch, opened by PD;'); s.text(180, 60, 'both sides share its drop')

# BIAS AND GATE
s.port('ipin.sym', L, 740, 'p_IB', 'IB')
mb = nm(0, 860, 'Mb', rf=1)
s.w(mb['G'], (-20, 800), (20, 800))
s.w(mb['D'], (20, 740))
mpd = nm(160, 860, 'Mpd'); s.label(*mpd['G'], 'PD')
s.w(mpd['D'], (180, 740))
cvg = s.two('cap_cmim.sym', 340, VSSY - 30, A['Cvg']); bot.append(340)
s.w((340, 740), cvg['P'])
rgb = s.two('rhigh.sym', 400, 700, A['Rgb'], 2)
s.w((L, 740), (-20, 740), (20, 740), (180, 740), (340, 740), (400, 740), rgb['P'])
s.w(rgb['M'], (400, 620), (860, 620)); s.wlabel(640, 620, 'GD')
s.port('ipin.sym', L, 500, 'p_RFIN', 'RFIN')
cc = s.two('cap_cmim.sym', 560, 560, A['Cc'])
s.w((L, 500), (560, 500), cc['P']); s.w(cc['M'], (560, 620))
s.text(-140, 1000, 'bias diode, one detector finger:'); s.text(-140, 1020, '100 nA sets 2 uA')
s.text(200, 770, 'power-down:'); s.text(200, 790, 'gates to VSS')
s.text(370, 900, '4 pF: holds VG against'); s.text(370, 920, 'the 2 MHz test carrier too')
s.text(-40, 560, '50 kOhm gate bias: noise budget')
s.text(600, 450, '0.1 pF DC block, 6x the gate')

# DETECTOR and REPLICA (the same circuit twice; the replica has no RF)
def half(x0, sides):
    mcl, rl, cd, r2, cv, mdet, dnode, out, port, gate = sides
    vdds(x0 - 240, 160)
    m = s.nmos(x0 - 160, 230, A[mcl])
    s.label(*m['G'], gate)
    s.w((x0 - 240, 160), (x0 - 140, 160), (x0, 160))
    s.w(m['D'], (x0 - 140, 160))
    s.w(m['S'], (x0 - 140, 360), (x0, 360))
    s.w(m['B'], (x0 - 120, 230), (x0 - 120, 280)); s.vss(x0 - 120, 280)
    r = s.two('rhigh.sym', x0, 230, A[rl]); s.w((x0, 160), r['P'])
    md = nm(x0 - 20, 620, mdet, rf=1)
    s.w(r['M'], (x0, 360), (x0, 460), md['D']); s.wlabel(x0, 410, dnode)
    s.w((x0, 460), (x0 + 300, 460), (x0 + 360, 460))
    cap_to_vdd(x0 + 300, 460, cd)
    r2r = s.two('rhigh.sym', x0 + 360, 700, A[r2]); s.w((x0 + 360, 460), r2r['P'])
    s.w(r2r['M'], (x0 + 360, 780), (x0 + 560, 780), (x0 + 660, 780))
    cap_to_vdd(x0 + 560, 780, cv)
    s.port('opin.sym', x0 + 660, 780, port, out)
    return md
md = half(900, ('Mcl', 'RL', 'CD', 'R2', 'CV', 'Mdet', 'D', 'VDET', 'p_VDET', 'CLAMP'))
mr = half(1900, ('Mclr', 'RLr', 'CDr', 'R2r', 'CVr', 'Mrep', 'DR', 'VREP', 'p_VREP', 'VSS'))
s.label(*mr['G'], 'IB')
s.text(560, 320, 'limiter follower, driven'); s.text(560, 340, 'by the clamp amplifier')
s.text(1560, 320, 'limiter dummy: same'); s.text(1560, 340, 'junction on DR, gate off')
s.text(1000, 140, '200 kOhm load: 0.4 V drop, PTAT with IREF'); s.text(2000, 140, 'replica load')
s.text(1040, 400, '16 units, 10 pF to VDD:'); s.text(1040, 420, 'first pole 80 kHz'); s.text(2040, 410, 'replica pole')
s.text(1300, 600, '400 kOhm: second pole'); s.text(1300, 620, 'with the amplifier input')
s.text(2300, 610, 'replica second pole')
s.text(1200, 960, 'two units of the pole array, 1.2 pF;'); s.text(1200, 980, 'the amplifier input adds about 2 pF')
s.text(2400, 960, 'replica')
s.text(700, 1000, '2 uA subthreshold'); s.text(700, 1020, 'square-law detector')
s.text(1700, 1000, 'replica of Mdet, no RF')

# CLAMP AMPLIFIER
c0 = 2700
mco = pm_up(c0 + 40, 400, 'Mco', 1)
mcm = pm_up(c0 + 160, 400, 'Mcm')
s.w(mco['G'], (c0 + 100, 400), mcm['G']); s.w((c0 + 100, 400), (c0 + 100, 470), (c0 + 180, 470))
s.w(mco['S'], (c0 + 20, 300), (c0 + 100, 300), (c0 + 180, 300), mcm['S'])
s.w((c0 + 100, 300), (c0 + 100, 240)); s.label(c0 + 100, 240, 'VDDS', 0, 'lab_pin.sym', 1)
mca = s.nmos(c0 + 40, 800, A['Mca'], 1); s.label(*mca['G'], 'D', 1)
s.w(mca['B'], (c0, 800), (c0, VSSY)); bot.append(c0)
mcb = s.nmos(c0 + 160, 800, A['Mcb']); s.label(*mcb['G'], 'DR')
s.w(mcb['B'], (c0 + 200, 800), (c0 + 200, VSSY)); bot.append(c0 + 200)
s.w(mco['D'], (c0 + 20, 650), mca['D']); s.w(mcm['D'], mcb['D']); s.wlabel(c0 + 180, 650, 'CM')
s.w((c0 + 20, 650), (c0 - 80, 650)); s.label(c0 - 80, 650, 'CLAMP')
s.w(mca['S'], (c0 + 20, 860), (c0 + 100, 860), (c0 + 180, 860), mcb['S']); s.wlabel(c0 + 60, 860, 'CS')
mct = nm(c0 + 80, 960, 'Mct'); s.label(*mct['G'], 'IB')
s.w((c0 + 100, 860), mct['D'])
s.text(c0 - 100, 520, 'pull-up, 1:1'); s.text(c0 + 220, 460, 'mirror diode')
s.text(c0 - 160, 1040, '20 units: trip at ln(20) nUT'); s.text(c0 + 230, 880, 'one unit')
s.text(c0 + 140, 1000, 'tail, a copy of the bias diode')

for y, xs in ((VDDY, top), (VSSY, bot)):
    xs = sorted(set(xs + [3100])); s.w(*[(x, y) for x in xs])
# TITLES
s.text(-200, -160, 'PSEUDO-DIFFERENTIAL ENVELOPE DETECTOR', 0.4)
s.text(-200, -110, 'VDET - VREP carries only the rectified envelope')
s.text(-200, 400, 'BIAS AND GATE', 0.3); s.text(700, -60, 'DETECTOR', 0.3); s.text(1700, -60, 'REPLICA', 0.3)
s.text(c0 - 100, -60, 'CLAMP AMPLIFIER', 0.3)
s.text(c0 - 100, -30, 'pulls CLAMP up once D is about 3 nUT below DR')
order = ['p_VDD', 'p_VSS', 'p_PD', 'p_RFIN', 'p_VDET', 'p_VREP', 'p_IB']
s.ports.sort(key=lambda l: order.index(l.split('name=')[1].split()[0]))
s.write('xschem/envdet.sch')
