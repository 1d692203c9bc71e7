import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import Sch, symbol
# unit (one 50 uA slice unit) sizes; slice k has 2^k units, made by ng (equal fingers), never by m
U = dict(ws='1.2', ngs=1,      # signal and dummy device, per unit: 1.2 um / 0.13 um, 25 uA a side
         wt='16', ngt=8, lt='0.5',  # tail source per unit: 16 um / 0.5 um, 8 fingers
         wsw='3', ngsw=2,      # steering switch per unit
         wc='1.5', ngc=1)      # sign-quad cascode per unit
ports = [('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'outp'), ('opin', 'outn'), ('ipin', 'sign')] + \
        [('ipin', 'mag%d' % k) for k in range(5, -1, -1)] + [('ipin', 'en'), ('iopin', 'ibn'), ('iopin', 'vdd'), ('iopin', 'vss')]
def um(x, n):
    v = float(x) * n
    return ('%gu' % v)
def inv(s, name, a, y, wn='1u', wp='2u', note=None):
    s.dev('pmos', name + 'p', {'s': 'vdd', 'g': a, 'd': y, 'b': 'vdd'}, note, w=wp, l='0.13u', ng=1)
    s.dev('nmos', name + 'n', {'d': y, 'g': a, 's': 'vss', 'b': 'vss'}, None, w=wn, l='0.13u', ng=1)
def nor2(s, name, a, b, y, wn='1u', wp='4u', note=None):
    s.dev('pmos', name + 'pa', {'s': 'vdd', 'g': a, 'd': name + '_x', 'b': 'vdd'}, note, w=wp, l='0.13u', ng=2)
    s.dev('pmos', name + 'pb', {'s': name + '_x', 'g': b, 'd': y, 'b': 'vdd'}, None, w=wp, l='0.13u', ng=2)
    s.dev('nmos', name + 'na', {'d': y, 'g': a, 's': 'vss', 'b': 'vss'}, None, w=wn, l='0.13u', ng=1)
    s.dev('nmos', name + 'nb', {'d': y, 'g': b, 's': 'vss', 'b': 'vss'}, None, w=wn, l='0.13u', ng=1)
def build(out):
    s = Sch()
    s.pins(ports)
    T = s.text
    T('vga: six binary slices (1,2,4,8,16,32 units of 50 uA), weights by w and ng of each device. Slice k: tail t<k>, steering pair,', -400, -900, 0.25)
    T('signal pair (common source s<k>, drains dp<k> dn<k>) under a sign quad of four NMOS cascodes, and a dummy pair on the same gates with drains on vdd.', -400, -870, 0.25)
    T('The tail is steered to the signal pair (mag<k> = 1) or to the dummy pair (mag<k> = 0): the PPF load and the summing-node devices are the same in every state (R9).', -400, -840, 0.25)
    T('sign = 0: qs high, dp<k> to outp, dn<k> to outn; sign = 1: qx high, crossed (negative gain). en = 0: ibn pulled to vss (all tails off), qs = qx = 0 (quads off).', -400, -810, 0.25)
    # enable, bias diode
    inv(s, 'Ien', 'en', 'en_b', note='local inverter: en_b')
    s.dev('nmos', 'Mpd', {'d': 'ibn', 'g': 'en_b', 's': 'vss', 'b': 'vss'}, 'en = 0: ibn pulled to vss, every tail off', w='2u', l='0.13u', ng=1)
    s.dev('nmos', 'Mdio', {'d': 'ibn', 'g': 'ibn', 's': 'vss', 'b': 'vss'},
          'ibn diode, same as one unit tail (16/0.5, 8 fingers): 50 uA in, 50 uA a unit out (1:1)', w=U['wt'] + 'u', l=U['lt'] + 'u', ng=U['ngt'])
    inv(s, 'Isg', 'sign', 'sign_b', note='local inverter: sign_b')
    nor2(s, 'Nqs', 'sign', 'en_b', 'qs', note='qs = en and not sign: straight cascode gates (vdd or vss)')
    nor2(s, 'Nqx', 'sign_b', 'en_b', 'qx', note='qx = en and sign: crossed cascode gates')
    for k in range(6):
        n = 2 ** k
        inv(s, 'Imag%d' % k, 'mag%d' % k, 'magb%d' % k, wn='%gu' % max(1, n / 8), wp='%gu' % max(2, n / 4), note='local inverter: magb%d' % k)
        nt = 'tail source, %d unit(s) of 50 uA: 16/0.5 um a unit, Vdsat about 0.115 V at slow_cold (budget 0.12 V)' % n if k == 0 else None
        s.dev('nmos', 'MT%d' % k, {'d': 't%d' % k, 'g': 'ibn', 's': 'vss', 'b': 'vss'}, nt or 'tail x%d' % n, w=um(U['wt'], n), l=U['lt'] + 'u', ng=U['ngt'] * n)
        s.dev('nmos', 'MW%d' % k, {'d': 's%d' % k, 'g': 'mag%d' % k, 's': 't%d' % k, 'b': 'vss'},
              'steering switch to the signal pair, 3/0.13 um a unit: about 20 mV at 50 uA' if k == 0 else None, w=um(U['wsw'], n), l='0.13u', ng=U['ngsw'] * n)
        s.dev('nmos', 'MWD%d' % k, {'d': 'ds%d' % k, 'g': 'magb%d' % k, 's': 't%d' % k, 'b': 'vss'},
              'steering switch to the dummy pair, same as the signal one' if k == 0 else None, w=um(U['wsw'], n), l='0.13u', ng=U['ngsw'] * n)
        s.dev('nmos', 'MP%d' % k, {'d': 'dp%d' % k, 'g': 'inp', 's': 's%d' % k, 'b': 'vss'},
              'signal device, 1.2/0.13 um a unit at 25 uA: gate load (signal + dummy, 63 units) about 0.19 pF an input' if k == 0 else None, w=um(U['ws'], n), l='0.13u', ng=U['ngs'] * n)
        s.dev('nmos', 'MN%d' % k, {'d': 'dn%d' % k, 'g': 'inn', 's': 's%d' % k, 'b': 'vss'}, None, w=um(U['ws'], n), l='0.13u', ng=U['ngs'] * n)
        s.dev('nmos', 'MDP%d' % k, {'d': 'vdd', 'g': 'inp', 's': 'ds%d' % k, 'b': 'vss'},
              'dummy pair: same device and gates as the signal pair, drains on vdd (off the summing node, R9)' if k == 0 else None, w=um(U['ws'], n), l='0.13u', ng=U['ngs'] * n)
        s.dev('nmos', 'MDN%d' % k, {'d': 'vdd', 'g': 'inn', 's': 'ds%d' % k, 'b': 'vss'}, None, w=um(U['ws'], n), l='0.13u', ng=U['ngs'] * n)
        nc = 'sign quad cascode, 1.5/0.13 um a unit: about 0.13 pF a side for the whole VGA on the summing node (budget 0.5 pF a side in all); dp about 0.38 V at slow_cold' if k == 0 else None
        s.dev('nmos', 'MC%da' % k, {'d': 'outp', 'g': 'qs', 's': 'dp%d' % k, 'b': 'vss'}, nc, w=um(U['wc'], n), l='0.13u', ng=U['ngc'] * n)
        s.dev('nmos', 'MC%db' % k, {'d': 'outn', 'g': 'qs', 's': 'dn%d' % k, 'b': 'vss'}, None, w=um(U['wc'], n), l='0.13u', ng=U['ngc'] * n)
        s.dev('nmos', 'MC%dc' % k, {'d': 'outn', 'g': 'qx', 's': 'dp%d' % k, 'b': 'vss'}, None, w=um(U['wc'], n), l='0.13u', ng=U['ngc'] * n)
        s.dev('nmos', 'MC%dd' % k, {'d': 'outp', 'g': 'qx', 's': 'dn%d' % k, 'b': 'vss'}, None, w=um(U['wc'], n), l='0.13u', ng=U['ngc'] * n)
    s.write(out + '/vga.sch')
    symbol(out + '/vga.sym', 'vga', ports)
if __name__ == '__main__':
    build(sys.argv[1])
