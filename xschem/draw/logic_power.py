import sys; sys.path.insert(0, 'xschem/draw')
from sch import Sch, attrs_of
A = attrs_of('build/gen/logic_power_orig.sch')
s = Sch()
VDDY, VSSY = -300, 200
L, R = -1100, 1780
top, bot = [L], [L]
def pm_rail(x, y, name, flip=0):
    p = s.pmos(x, y, A[name], flip)
    s.w(p['S'], (p['S'][0], VDDY)); top.append(p['S'][0])
    s.w(p['B'], (x + 40, y), (x + 40, VDDY)); top.append(x + 40)
    return p
def nm_rail(x, y, name, stacked=0):
    p = s.nmos(x, y, A[name])
    if not stacked:
        s.w(p['S'], (p['S'][0], VSSY)); bot.append(p['S'][0])
    s.w(p['B'], (x + 40, y), (x + 40, VSSY)); bot.append(x + 40)
    return p
def pm_stacked(x, y, name):
    p = s.pmos(x, y, A[name])
    s.w(p['B'], (x + 40, y), (x + 40, VDDY)); top.append(x + 40)
    return p
def inverter(x, pn, nn, ytap_in, ytap_out):
    p = pm_rail(x, -200, pn); n = nm_rail(x, 120, nn)
    s.w(p['G'], n['G']); s.w(p['D'], n['D'])
    return (x - 20, ytap_in), (x + 20, ytap_out)

s.port('iopin.sym', L, VDDY, 'p1', 'VDD', 1)
s.port('iopin.sym', L, VSSY, 'p2', 'VSS', 1)
s.port('ipin.sym', -1000, -75, 'p3', 'PD')
s.port('opin.sym', -300, -75, 'p10', 'VDD_LOGIC')

# POWER SWITCH
m1 = pm_rail(-520, -200, 'M1')
m22 = nm_rail(-520, 120, 'M22')
s.w(m1['G'], m22['G']); s.w(m1['D'], m22['D'])
c1 = s.two('cap_cmim.sym', -400, 170, A['C1']); bot.append(-400)
s.w((-500, -75), (-400, -75), (-300, -75)); s.w((-400, -75), c1['P'])
i2in, i2out = inverter(-720, 'M24', 'M25', -75, -75)
i1in, i1out = inverter(-900, 'M2', 'M3', -75, -75)
s.w((-1000, -75), i1in); s.w(i1out, i2in); s.w(i2out, (-540, -75))
s.wlabel(-800, -75, 'PD_N'); s.wlabel(-620, -75, 'PD_B')
s.w((-960, -75), (-960, -20)); s.label(-960, -20, 'PD', 0, 'lab_pin.sym', 3)
s.w((-800, -75), (-800, -20)); s.label(-800, -20, 'PD_N', 0, 'lab_pin.sym', 3)
s.text(-560, -360, 'header, opened by PD through two inverters')
s.text(-560, -340, '0.5u: 12x less leakage than 0.13u')
s.text(-560, 230, 'rail clamp: the unpowered'); s.text(-560, 250, 'logic rests at VSS, not floating')
s.text(-760, 270, "header driver: the host's PD pin"); s.text(-760, 290, 'carries no header gate')
s.text(-360, 100, '2 pF rail reservoir:'); s.text(-360, 120, 'clock edges draw faster'); s.text(-360, 140, 'than the header')
s.text(-960, 230, 'power-down inverter')

# ISOLATION
xa = -100
m4 = pm_rail(xa, -200, 'M4')
m5 = pm_rail(xa + 200, -200, 'M5'); s.label(*m5['G'], 'PD_N')
m6 = nm_rail(xa + 200, 20, 'M6', 1)
m7 = nm_rail(xa + 200, 120, 'M7'); s.label(*m7['G'], 'PD_N')
s.w(m4['D'], (xa + 20, -130), (xa + 220, -130)); s.w(m5['D'], (xa + 220, -130), m6['D'])
s.w(m6['S'], m7['D'])
s.w((xa - 100, 20), (xa - 20, 20), m6['G']); s.w((xa - 20, 20), m4['G'])
s.w((xa + 220, -60), (xa + 380, -60))
m8 = pm_rail(xa + 400, -200, 'M8'); m9 = nm_rail(xa + 400, 120, 'M9')
s.w(m8['G'], m9['G']); s.w(m8['D'], m9['D']); s.w((xa + 420, -60), (xa + 500, -60))
s.text(xa - 20, 230, 'NAND'); s.text(xa + 380, 230, 'driver, 0.5u PMOS for leakage')
s.port('ipin.sym', xa - 100, 20, 'p4', 'LOGIC_WAKE')
s.port('opin.sym', xa + 500, -60, 'p5', 'WAKE')

def nor(xb, pa, pb, na, nb, pi, po, inv_p, inv_n, iname, oname, ilab, olab):
    ma = pm_rail(xb, -200, pa); s.label(*ma['G'], 'PD')
    mb = pm_stacked(xb, -90, pb)
    mc = nm_rail(xb, 120, na)
    md = nm_rail(xb + 200, 120, nb); s.label(*md['G'], 'PD')
    s.w(ma['D'], mb['S'])
    s.w(mb['D'], (xb + 20, 60), mc['D']); s.w((xb + 20, 60), (xb + 220, 60), md['D'])
    s.w((xb - 100, 20), (xb - 20, 20)); s.w(mb['G'], (xb - 20, 20), mc['G'])
    xi = xb + 400
    s.w((xb + 220, 60), (xi - 20, 60))
    p = pm_rail(xi, -200, inv_p); n = nm_rail(xi, 120, inv_n)
    s.w(p['G'], n['G']); s.w(p['D'], n['D']); s.w((xi + 20, 60), (xi + 100, 60))
    s.port('ipin.sym', xb - 100, 20, pi, ilab)
    s.port('opin.sym', xi + 100, 60, po, olab)
    s.text(xb - 20, 230, 'NOR')
nor(620, 'M10', 'M11', 'M12', 'M13', 'p6', 'p7', 'M14', 'M15', 0, 0, 'LOGIC_SETTLE', 'SETTLE')
nor(1320, 'M16', 'M17', 'M18', 'M19', 'p8', 'p9', 'M20', 'M21', 0, 0, 'LOGIC_DLY_RST', 'DLY_RST')

for y, xs in ((VDDY, top), (VSSY, bot)):
    xs = sorted(set(xs + [R])); s.w(*[(x, y) for x in xs])
s.text(-1000, -460, 'POWER SWITCH', 0.4)
s.text(-120, -460, 'ISOLATION', 0.4)
s.texts.append("""T {WAKE is the logic's AND not PD, low in power-down; SETTLE and DLY_RST its OR with PD, high there,
as in reset, so the amplifier and the ramps stay parked. All on VDD: with PD high no stack conducts,
so an input floating from the unpowered logic draws nothing.} -120 -420 0 0 0.2 0.2 {}""")
s.write('xschem/logic_power.sch')
