import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import Sch, symbol
import os
P = dict(R1w='4e-6', R1l='1.28e-6', R2w='4e-6', R2l='2.05e-6', C1='20.3e-6', C2='14.1e-6', Cw='20f')
ports = [('ipin', 'rfin'), ('opin', 'ip'), ('opin', 'in'), ('opin', 'qp'), ('opin', 'qn'), ('iopin', 'vcm'), ('iopin', 'vss')]
def build(out):
    s = Sch()
    s.pins(ports)
    s.text('ppf: input coupling and two-stage RC polyphase filter, driven single-ended at in0 (in1..in3 on vcm).', -400, -700, 0.3)
    s.text('Poles 1/(2 pi R C): stage 1 100 ohm x 620 fF = 2.57 GHz, stage 2 150 ohm x 300 fF = 3.54 GHz (staggered for a flat I/Q ratio over 2.8-3.2 GHz).', -400, -650, 0.2)
    s.text('C2 stays at its pole value: the VGA gate load (about 0.2 pF an output) costs loss only, it does not move quadrature (design review R7).', -400, -620, 0.2)
    s.text('Output naming: dQ = v(qp)-v(qn) leads dI = v(ip)-v(in) by +90 deg.', -400, -590, 0.2)
    s.dev('cmim', 'Cin', {'p': 'rfin', 'm': 'in0'}, 'Cin 51.6 um square, about 4 pF: with Rb, tau 4 ns; 13 ohm at 3 GHz', w='51.6e-6', l='51.6e-6')
    s.dev('rppd', 'Rb', {'p': 'in0', 'm': 'vcm'}, 'Rb about 1 kohm: the only DC path of the rfin island (tau 4 ns)', w='1e-6', l='3.6e-6')
    x = ['in0', 'vcm', 'vcm', 'vcm']
    m = ['m0', 'm1', 'm2', 'm3']
    o = ['ip', 'qn', 'in', 'qp']
    for i in range(4):
        s.dev('rppd', 'R1_%d' % i, {'p': x[i], 'm': m[i]}, 'R1 about 100 ohm (rppd 4 um wide)', w=P['R1w'], l=P['R1l'])
        s.dev('cmim', 'C1_%d' % i, {'p': x[(i + 1) % 4], 'm': m[i]}, 'C1 about 620 fF: pole 2.57 GHz with R1', w=P['C1'], l=P['C1'])
    for i in range(4):
        s.dev('rppd', 'R2_%d' % i, {'p': m[i], 'm': o[i]}, 'R2 about 150 ohm', w=P['R2w'], l=P['R2l'])
        s.dev('cmim', 'C2_%d' % i, {'p': m[(i + 1) % 4], 'm': o[i]}, 'C2 about 300 fF: pole 3.54 GHz with R2', w=P['C2'], l=P['C2'])
    for i in range(4):
        s.dev('cpara', 'Cw%d' % i, {'p': o[i], 'm': 'vss'}, 'pre-layout wire load, same on all four outputs', C=P['Cw'])
    s.dev('cmim', 'Cdec', {'p': 'vcm', 'm': 'vss'}, 'vcm decoupling 10 pF (81.6 um square): AC ground for in1..in3 and Rb', w='81.6e-6', l='81.6e-6')
    s.write(out + '/ppf.sch')
    symbol(out + '/ppf.sym', 'ppf', ports)
if __name__ == '__main__':
    build(sys.argv[1])
