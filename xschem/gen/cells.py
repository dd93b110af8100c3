"""Device list of the pavsc leaf cell that is still generated: pavsc_ota.
Run from the project's root: python3 xschem/gen/cells.py (or make schematics)."""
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

# ---------------------------------------------------------------- OTA
def ota():
    ports = [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'EN'), ('ipin', 'ENB'),
             ('ipin', 'BOOST'), ('ipin', 'BOOSTB'), ('ipin', 'INP'), ('ipin', 'INN'),
             ('opin', 'OUT')]
    for k in range(5):
        ports += [('ipin', f'T{k}'), ('ipin', f'T{k}B')]
    ports += [('ipin', 'CAL'), ('iopin', 'IBN'), ('iopin', 'IBCN'), ('iopin', 'IBCP')]
    d = []
    # bias: main NMOS diode, 4 unit fingers (1u/4u, 50 nA each at normal bias)
    d.append(N('MB0', 'IBN', 'IBN', 'VSS', '1u', '4u', 1, 'bias diode, 1 of 4 units: 200 nA in from ibias, 50 nA/unit normal'))
    d.append(N('MB1', 'DB1', 'IBN', 'VSS', '3u', '4u', 3, 'other 3 diode units: cut off by BOOST so each unit carries 4x'))
    d.append(N('MSB', 'IBN', 'BOOSTB', 'DB1', '1u', '0.5u', 1, 'BOOST switch: joins 3 units to the diode at normal bias'))
    d.append(N('MOFF1', 'IBN', 'ENB', 'VSS', '0.5u', '0.5u', 1, 'off: NMOS bias line to VSS'))
    d.append(N('MNF', 'VBP', 'IBN', 'VSS', '2u', '4u', 2, '2 units: 100 nA into the PMOS diode'))
    d.append(P('MPB', 'VDD', 'VBP', 'VBP', '2u', '4u', 2, 'PMOS diode, 2 units of 1u/4u (50 nA each at normal bias)'))
    d.append(P('MOFF2', 'VDD', 'EN', 'VBP', '0.5u', '0.5u', 1, 'off: PMOS bias line to VDD'))
    # tail and pair
    d.append(P('MPT', 'VDD', 'VBP', 'TS', '30u', '4u', 30, 'tail 30 units: 1.5 uA drawn (1.77 simulated: VDS), x4 at BOOST; slew current above the code-15 ramp (1.1 uA) with X > -0.1 V'))
    d.append(P('MP1', 'TS', 'INP', 'FA', '48u', '2u', 8, 'input pair: weak inversion for gm/I, well on VDD (review F6)', b='VDD'))
    d.append(P('MP2', 'TS', 'INN', 'FB', '48u', '2u', 8, 'input pair: weak inversion for gm/I, well on VDD (review F6)', b='VDD'))
    # folding sinks
    d.append(N('MN3', 'FA', 'IBN', 'VSS', '32u', '4u', 32, 'folding sink 32 units: 1.6 uA drawn (1.7 simulated), with the DAC above the tail; long L for ro'))
    d.append(N('MN4', 'FB', 'IBN', 'VSS', '32u', '4u', 32, 'folding sink 32 units: 1.6 uA drawn (1.7 simulated), with the DAC above the tail; long L for ro'))
    # cascodes
    d.append(N('MN5', 'OA', 'IBCN', 'FA', '32u', '4u', 8, 'NMOS cascode, ~1 uA, weak inversion; L=4u: less DIBL and impact ionisation at OUT = 2.4 V'))
    d.append(N('MN6', 'OUT', 'IBCN', 'FB', '32u', '4u', 8, 'NMOS cascode, ~1 uA, weak inversion; L=4u: less DIBL and impact ionisation at OUT = 2.4 V'))
    d.append(P('MP9', 'MA', 'IBCP', 'OA', '32u', '2u', 8, 'PMOS cascode of the mirror input; wide to keep its VSG low at BOOST'))
    d.append(P('MP10', 'MB', 'IBCP', 'OUT', '32u', '2u', 8, 'PMOS cascode of the output; wide to keep its VSG low at BOOST'))
    d.append(P('MP7', 'VDD', 'OA', 'MA', '16u', '2u', 4, 'wide-swing mirror: gate on the cascode drain OA'))
    d.append(P('MP8', 'VDD', 'OA', 'MB', '16u', '2u', 4, 'wide-swing mirror output'))
    d.append(P('MOFF3', 'VDD', 'EN', 'OA', '0.5u', '0.5u', 1, 'off: mirror gate to VDD'))
    # cascode bias (from ibias, not boosted)
    d.append(N('MCN', 'IBCN', 'IBCN', 'VSS', NCN_W, NCN_L, 1, 'long diode in strong inversion: VCN - Vgs(MN5) sets the folding nodes ~0.3 V'))
    d.append(N('MOFF4', 'IBCN', 'ENB', 'VSS', '0.5u', '0.5u', 1, 'off: VCN to VSS'))
    d.append(P('MCP', 'VDD', 'IBCP', 'IBCP', PCP_W, PCP_L, 1, 'long diode in strong inversion: leaves ~0.25 V across the mirror MP7/MP8'))
    d.append(P('MOFF5', 'VDD', 'EN', 'IBCP', '0.5u', '0.5u', 1, 'off: VCP to VDD'))
    # trim DAC
    d.append(P('MPDR', 'VDD', 'VBP', 'VBD', '1u', '4u', 1, 'DAC reference: 1 PMOS unit, 50 nA normal'))
    d.append(N('MND', 'VBD', 'VBD', 'VSS', f'{DAC_K}u', '8u', DAC_K, f'DAC diode {DAC_K} units: sets the unit current'))
    d.append(N('MOFF6', 'VBD', 'ENB', 'VSS', '0.5u', '0.5u', 1, 'off: DAC line to VSS'))
    for k in range(5):
        n = 2 ** k
        d.append(N(f'MD{k}', f'DK{k}', 'VBD', 'VSS', f'{n}u', '8u', n, f'trim bit {k}: {n} unit(s) of 1u/8u'))
        d.append(N(f'MSA{k}', 'FA', f'T{k}B', f'DK{k}', '0.5u', '0.5u', 1, f'bit {k} low: current from FA (OUT up)'))
        d.append(N(f'MSC{k}', 'FB', f'T{k}', f'DK{k}', '0.5u', '0.5u', 1, f'bit {k} high: current from FB (OUT down)'))
    d.append(N('MDC', 'DKC', 'VBD', 'VSS', '0.8u', '8u', 1, 'calibration cell: 0.8 of a DAC unit, on only while CAL (s6 open)'))
    d.append(N('MSCAL', 'FA', 'CAL', 'DKC', '0.5u', '0.5u', 1, 'CAL: 0.8 unit from FA alone lifts OUT ~0.36 step in the search (a trim step moves a whole unit from FA to FB), so the search rounds, a little low for the OTA gain term at 2.4 V (review H2)'))
    d.append(CP('CW1', 'FA', '20f', 'wire load on folding node FA'))
    d.append(CP('CW2', 'FB', '20f', 'wire load on folding node FB'))
    d.append(CP('CW3', 'OUT', '30f', 'wire load on OUT'))
    d.append(CP('CW4', 'OA', '10f', 'wire load on mirror gate line'))
    write('pavsc_ota', ports, d, 'pavsc_ota: PMOS-input folded-cascode OTA with 5-bit trim DAC')

NCN_W, NCN_L = '0.5u', '20u'
PCP_W, PCP_L = '0.5u', '10u'
DAC_K = 12

if __name__ == '__main__':
    ota()
