import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import Sch, symbol
NREP = 8          # VCM replica: 8 units (400 uA) at the VGA unit density
RREP_L = '4.4e-6' # rppd 2 um wide: about 600 ohm, tail drop about 0.24 V at 400 uA
ports = [('ipin', 'ibias'), ('ipin', 'en'), ('opin', 'vcm'), ('opin', 'ibn_i'), ('opin', 'ibn_q'), ('opin', 'ibn_l'),
         ('opin', 'ibn_d'), ('opin', 'ibn_s'), ('iopin', 'vdd'), ('iopin', 'vss')]
def build(out):
    s = Sch()
    s.pins(ports)
    T = s.text
    T('bias: IBIAS (50 uA from the bench) into an NMOS diode, one NMOS leg into a PMOS diode, a PMOS mirror leg of 50 uA out of each ibn pin,', -400, -900, 0.25)
    T('and VCM from a replica of the VGA slice stack: signal device diode-connected at unit density, on a copy of the on-switch and a resistor tail drop.', -400, -870, 0.25)
    T('en = 0: ibias node to vss, PMOS mirror gate to vdd, replica switch off and vcm pulled to vss. No self-biased loop: no start-up.', -400, -840, 0.25)
    s.dev('pmos', 'Ienp', {'s': 'vdd', 'g': 'en', 'd': 'en_b', 'b': 'vdd'}, 'local inverter: en_b', w='2u', l='0.13u', ng=1)
    s.dev('nmos', 'Ienn', {'d': 'en_b', 'g': 'en', 's': 'vss', 'b': 'vss'}, None, w='1u', l='0.13u', ng=1)
    s.dev('nmos', 'MN0', {'d': 'ibias', 'g': 'ibias', 's': 'vss', 'b': 'vss'}, 'IBIAS diode 4/2 um: strong inversion and long L, so that the legs copy 50 uA within 2% at a drain of 0.75 V', w='4u', l='2u', ng=2)
    s.dev('nmos', 'MNpd', {'d': 'ibias', 'g': 'en_b', 's': 'vss', 'b': 'vss'}, 'en = 0: NMOS mirror gate to vss', w='2u', l='0.13u', ng=1)
    s.dev('nmos', 'MN1', {'d': 'pg', 'g': 'ibias', 's': 'vss', 'b': 'vss'}, '1:1 leg, 50 uA into the PMOS diode', w='4u', l='2u', ng=2)
    s.dev('nmos', 'MN2', {'d': 'pgv', 'g': 'ibias', 's': 'vss', 'b': 'vss'}, '1:1 leg, 50 uA into the low-density PMOS diode of the VCM feed', w='4u', l='2u', ng=2)
    s.dev('pmos', 'MP0v', {'s': 'vdd', 'g': 'pgv', 'd': 'pgv', 'b': 'vdd'}, 'PMOS diode of the VCM feed, 128/0.5 um a 50 uA: Vdsat about 0.09 V, vcm sits 0.13 V below vdd at slow_cold', w='128u', l='0.5u', ng=16)
    s.dev('pmos', 'MPpuv', {'s': 'vdd', 'g': 'en', 'd': 'pgv', 'b': 'vdd'}, 'en = 0: VCM feed gate to vdd', w='2u', l='0.13u', ng=1)
    s.dev('pmos', 'MP0', {'s': 'vdd', 'g': 'pg', 'd': 'pg', 'b': 'vdd'}, 'PMOS diode, 64/0.5 um a 50 uA: L for the copy at the ibn pins (about one Vgs above vss)', w='64u', l='0.5u', ng=16)
    s.dev('pmos', 'MPpu', {'s': 'vdd', 'g': 'en', 'd': 'pg', 'b': 'vdd'}, 'en = 0: PMOS mirror gate to vdd', w='2u', l='0.13u', ng=1)
    for i, p in enumerate(['ibn_i', 'ibn_q', 'ibn_l', 'ibn_d', 'ibn_s']):
        s.dev('pmos', 'MP%d' % (i + 1), {'s': 'vdd', 'g': 'pg', 'd': p, 'b': 'vdd'}, '50 uA out of %s (1:1)' % p, w='64u', l='0.5u', ng=16)
    s.dev('pmos', 'MPV', {'s': 'vdd', 'g': 'pgv', 'd': 'vcm', 'b': 'vdd'}, 'replica feed, %d x 50 uA (128/0.5 um each)' % NREP, w='%du' % (128 * NREP), l='0.5u', ng=16 * NREP)
    s.dev('nmos', 'MRS', {'d': 'vcm', 'g': 'vcm', 's': 'rs', 'b': 'vss'},
          'replica signal device: %d x 2 fingers of the VGA 1.2/0.13 um unit device, 25 uA a finger (unit density), diode-connected' % NREP,
          w='%gu' % (1.2 * 2 * NREP), l='0.13u', ng=2 * NREP)
    s.dev('nmos', 'MRW', {'d': 'rs', 'g': 'en', 's': 'rt', 'b': 'vss'}, 'copy of the on steering switch (3/0.13 um a unit), gate en: replica off when en = 0',
          w='%du' % (3 * NREP), l='0.13u', ng=2 * NREP)
    s.dev('rppd', 'RT', {'p': 'rt', 'm': 'vss'}, 'tail drop: about 0.24 V at 400 uA (rppd 2 um x 4.4 um, about 600 ohm); 25 mV above the VGA tail target because the real signal device works at Vds 0.2-0.3 V (lower drain, higher Vgs than the diode)', w='2e-6', l=RREP_L)
    s.dev('nmos', 'MVpd', {'d': 'vcm', 'g': 'en_b', 's': 'vss', 'b': 'vss'}, 'en = 0: vcm pulled to vss', w='2u', l='0.13u', ng=1)
    s.write(out + '/bias.sch')
    symbol(out + '/bias.sym', 'bias', ports)
if __name__ == '__main__':
    build(sys.argv[1])
