"""Device lists of the pavsc leaf cells that are generated: pavsc_ibias, pavsc_rampsink,
pavsc_caparray. Run from the project's root: python3 xschem/gen/cells.py (or make schematics)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schgen import write  # noqa: E402

def N(name, d, g, s, w, l, ng, why, b='VSS'):
    return ('nmos', name, dict(w=w, l=l, ng=ng), dict(D=d, G=g, S=s, B=b), why)

def P(name, s, g, d, w, l, ng, why, b='VDD'):
    return ('pmos', name, dict(w=w, l=l, ng=ng), dict(S=s, G=g, D=d, B=b), why)

def CP(name, a, c, why):
    return ('cpara', name, dict(c=c), dict(P=a, M='VSS'), why)

# ---------------------------------------------------------------- ibias
def ibias():
    ports = [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'EN'), ('ipin', 'ENB'),
             ('opin', 'IBOTA'), ('opin', 'IBCN'), ('opin', 'IBCP'), ('opin', 'IBRMP')]
    d = []
    d.append(N('MN1', 'VBN', 'VBN', 'VSS', '4u', '2u', 2, 'beta multiplier 1x: 2 units of 2u/2u, weak inversion'))
    d.append(N('MN2', 'VBP', 'VBN', 'RS', BM_W, '2u', BM_K * 2, f'{BM_K}x: I = n*UT*ln({BM_K})/R'))
    d.append(('rppd', 'R1', dict(w='0.5u', l=R_L, b=0), dict(P='RS', M='VSS'), 'rppd sets the current, ~200 nA'))
    d.append(P('MP1', 'VDD', 'VBP', 'VBN', '4u', '4u', 2, 'PMOS mirror 1:1, 2 units of 2u/4u'))
    d.append(P('MP2', 'VDD', 'VBP', 'VBP', '4u', '4u', 2, 'PMOS diode'))
    # outputs
    d.append(P('MO1', 'VDD', 'VBP', 'IBOTA', '4u', '4u', 2, 'out: 200 nA into the OTA bias diode'))
    d.append(P('MO2', 'VDD', 'VBP', 'IBCN', '2u', '4u', 1, 'out: 100 nA into the OTA NMOS cascode bias'))
    d.append(N('MO3', 'IBCP', 'VBN', 'VSS', '2u', '2u', 1, 'out: 100 nA from the OTA PMOS cascode bias'))
    d.append(P('MO4', 'VDD', 'VBP', 'IBRMP', '2u', '4u', 1, 'out: 100 nA into the ramp sink diode'))
    # start-up: EN edge kicks S, S pulls VBP down until VBN runs and MLK drains S
    d.append(('cmim', 'CK', dict(w='7u', l='7u'), dict(P='EN', M='S'), 'kick: 74 fF from EN'))
    d.append(N('MSU', 'VBP', 'S', 'VSS', '1u', '1u', 1, 'start-up: pulls VBP low while S is high'))
    d.append(N('MLK', 'S', 'VBN', 'VSS', '1u', '1u', 1, 'drains S once the bias runs'))
    d.append(N('MRS', 'S', 'ENB', 'VSS', '0.5u', '10u', 1, 'holds S at VSS when off; long L so it cannot shunt the kick'))
    # off
    d.append(P('MOFF1', 'VDD', 'EN', 'VBP', '0.5u', '0.5u', 1, 'off: VBP to VDD'))
    d.append(N('MOFF2', 'VBN', 'ENB', 'VSS', '0.5u', '0.5u', 1, 'off: VBN to VSS'))
    d.append(CP('CW1', 'VBP', '20f', 'wire load on VBP'))
    d.append(CP('CW2', 'VBN', '20f', 'wire load on VBN'))
    write('pavsc_ibias', ports, d, 'pavsc_ibias: constant-gm bias (beta multiplier), start-up inside')

BM_K = 8
BM_W = '32u'
R_L = '600u'

# ---------------------------------------------------------------- ramp sink
def rampsink():
    ports = [('iopin', 'BP0'), ('iopin', 'BP1'), ('iopin', 'BP2'), ('iopin', 'BP3'), ('iopin', 'BP4'),
             ('ipin', 'RAMP'), ('ipin', 'RAMPB'), ('ipin', 'SLOW'), ('ipin', 'SLOWB'), ('iopin', 'VSS'),
             ('iopin', 'IBR')]
    d = []
    d.append(N('MR0', 'IBR', 'IBR', 'VSS', '4u', '4u', 2, 'diode 2 units of 2u/4u: 100 nA in, 50 nA a unit'))
    d.append(N('MR1', 'DR', 'IBR', 'VSS', '12u', '4u', 6, 'SLOW adds 6 units: 8 in all, 12.5 nA a unit'))
    d.append(N('MSS', 'IBR', 'SLOW', 'DR', '1u', '0.5u', 1, 'SLOW switch'))
    d.append(N('MSSB', 'DR', 'SLOWB', 'VSS', '0.5u', '0.5u', 1, 'holds the spare units drain at VSS'))
    units = [5, 1, 2, 4, 8]
    for k, n in enumerate(units):
        d.append(N(f'MK{k}', f'NK{k}', 'IBR', 'VSS', f'{2*n}u', '4u', n, f'sink BP{k}: {n} unit(s), {50*n} nA; weak inversion holds down to ~0.1 V'))
        d.append(N(f'MS{k}', f'BP{k}', 'RAMP', f'NK{k}', '1u', '0.5u', 1, 'RAMP switch in series: drops < 5 mV'))
    write('pavsc_rampsink', ports, d, 'pavsc_rampsink: current-limited bottom-plate discharge')


# ---------------------------------------------------------------- capacitor array
UNIT = dict(w='16.3e-6', l='16.3e-6')


def caparray():
    """C_S0 = 5, C_S1..4 = 1, 2, 4, 8 and C_A = 10 units of 0.4 pF; every unit its own device."""
    ports = [('iopin', n) for n in ('BP0', 'BP1', 'BP2', 'BP3', 'BP4', 'X', 'OUTA', 'VSS')]
    d = []
    groups = [('CS0', 5, 'BP0', 'C_S0, always selected: G = 0.5 at code 0'),
              ('CS1', 1, 'BP1', 'C_S1, code bit 0'), ('CS2', 2, 'BP2', 'C_S2, code bit 1'),
              ('CS3', 4, 'BP3', 'C_S3, code bit 2'), ('CS4', 8, 'BP4', 'C_S4, code bit 3'),
              ('CA', 10, 'OUTA', 'C_A = 4 pF, feedback from OUTA to X')]
    for group, count, plate, why in groups:
        for k in range(count):
            reason = f'{why}; unit {k + 1} of {count}: 16.3 um square, 0.401 pF; top plate on X'
            d.append(('cmim', f'C{group}_{k + 1}', UNIT, dict(P='X', M=plate), reason))
    # bottom plate to substrate about 0.02 fF/um2 (5.3 fF a unit) plus about 10 fF of route
    loads = [('BP0', '37f'), ('BP1', '15f'), ('BP2', '21f'), ('BP3', '31f'), ('BP4', '53f'),
             ('X', '40f'), ('OUTA', '73f')]
    for net, c in loads:
        d.append(CP(f'CP{net}', net, c, f'estimated load on {net}: plates to substrate and route'))
    write('pavsc_caparray', ports, d, 'pavsc_caparray: sampling array C_S and amplifier capacitor C_A; '
          'G = C_S/C_A = (5 + code)/10 exactly in units')


if __name__ == '__main__':
    ibias()
    rampsink()
    caparray()
