"""Writes xschem/ptat_gen.sch (generated: edit this file, run it, then `make netlist`)."""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
OUT = Path(__file__).resolve().parents[2] / "xschem" / "ptat_gen.sch"
from gen import sch
P = dict  # pins
U = 'w=2u l=2u'
d = []
# --- PTAT core
d.append(('pmos', 'M1', P(S='VDD', G='SP', D='NQ1', B='VDD'), U, 'M1 unit 2u/2u: Q1 branch, 2.5 uA, VSD = VDD - VBE ~0.5 V'))
d.append(('pmos', 'M2', P(S='VDD', G='SP', D='SP', B='VDD'), U, 'M2 unit 2u/2u: diode, Q8 branch, VSG ~0.58 V; SP sense/kick node'))
d.append(('npn', 'Q1', P(C='NQ1', B='NQ1', E='VSS', S='VSS'), '', 'Q1 Nx=1: unit, diode, VBE ~0.69 V at 27 C'))
for i in range(8):
    d.append(('npn', f'Q8{i}', P(C='SP', B='NQ1', E='NE', S='VSS'), '', f'Q8{i}: one of 8 separate units, ratio 1:8'))
d.append(('res', 'R1', P(P='NE', M='VSS'), 'w=1u l=R1L', 'R1 w=1u l=83u, ~22 k: I_PTAT = dVBE/R1 = 55 mV/22 k = 2.55 uA at 27 C; NE ~55 mV'))
# --- enable
d.append(('pmos', 'MENP', P(S='VDD', G='EN', D='SP', B='VDD'), 'w=0.5u l=0.13u', 'EN low: SP to VDD, all mirrors off'))
d.append(('nmos', 'MENQ', P(D='NQ1', G='ENB', S='VSS', B='VSS'), 'w=0.5u l=0.13u', 'EN low: Q1 base to VSS'))
d.append(('pmos', 'MINP', P(S='VDD', G='EN', D='ENB', B='VDD'), 'w=0.5u l=0.13u', 'inverter EN -> ENB'))
d.append(('nmos', 'MINN', P(D='ENB', G='EN', S='VSS', B='VSS'), 'w=0.5u l=0.13u', ''))
# --- V_PT branch: 3 units into RPT
d.append(('pmos', 'MPT', P(S='VDD', G='SP', D='PT', B='VDD'), U + ' m=3', 'MPT 3 units (m=3): V_PT branch, 3 x 2.55 uA'))
d.append(('res', 'RPT', P(P='PT', M='VSS'), 'w=0.5u l=RPTL', 'RPT w=0.5u l=RPTL, ~46 k: V_PT = 7.66 uA x 46 k = 0.363 V at 27 C, +1.25 mV/K unloaded; source resistance of the PTAT end of the loop. RPT sets the level of the loop and of VREF (VREF = V_PT at 27 C; V_R = V_REF + V_SG,F): 90.56u puts V_R at 0.950 V at typ, 27 C, mid codes (the trimmed code at typ); RA/RB and RRG follow it so that V_CT and VREF equal V_PT at 27 C'))
# --- V_CT branch: Q3 diode with divider
d.append(('pmos', 'MCT', P(S='VDD', G='SP', D='NQ3', B='VDD'), U + ' m=2', 'MCT 2 units (m=2): Q3 branch 5.1 uA, of which the divider takes ~2.7 uA (R_CT ~66 k); NQ3 ~0.69 V'))
d.append(('npn', 'Q3', P(C='NQ3', B='NQ3', E='VSS', S='VSS'), '', 'Q3 Nx=1: diode at ~2.35 uA (1.17 at -20 C, 3.83 at 85 C), V_BE3 ~0.69 V at 27 C; its share of MCT sets the bow of V_CT and so of the tilt'))
d.append(('res', 'RA', P(P='NQ3', M='CT'), 'w=0.5u l=RAL', 'RA w=0.5u l=RAL, ~120 k: divider top; RA + RB = 490.6 um (was 392.5) leaves Q3 more of MCT: the tilt bows -0.14 uV/K^2 at SL 3 (was -0.45), which centres the corners\' trimmed b (design notes); R_CT ~66 k'))
d.append(('res', 'RB', P(P='CT', M='VSS'), 'w=0.5u l=RBL', 'RB w=0.5u l=RBL, ~134 k: V_CT = 0.527 V_BE3, within 0.2 mV of V_PT at 27 C, so that VC = VREF there (the pivot: every code within 25 uV of VREF at 27 C, typ)'))
# --- tap string: PT -RQ- T0 .. T7 -RL- CT; its centre VC (between T3 and T4) is the tilt's own zero point.
# Loop = RPT + RQ + 7 RS + RL + R_CT (R_CT ~66 k: RA + r_d(Q3) in parallel with RB), ~0.25 M.
# The taps inherit the concave V_CT (Q3's current is super-PTAT, 1.2 to 3.8 uA): V_CT bows -0.40 uV/K^2 and VC
# -0.23 against the -0.08 of VREF (below), so every code's V_BPU - V_REF carries -0.10 (SL 0) to -0.21 (SL 7)
# uV/K^2: the ring's V_SG,P gets that much convex bow, which centres the trimmed curvature of the corners on
# zero (about 2 ppm/K^2 of b per uV/K^2; design notes). Q3's share of MCT (the divider's length) sets it.
NUP = 1
for i in range(NUP):
    a = 'PT' if i == 0 else f'NU{i}'
    b = 'T0' if i == NUP - 1 else f'NU{i+1}'
    d.append(('res', f'RQ{i}', P(P=a, M=b), 'w=0.5u l=RQL', 'RQ w=0.5u l=RQLN, ~61 k: upper rest of the loop, PT to T0; with RL it puts code 3.5 at +35 uV/K of tilt, the middle of the corners\' needs at their own trimmed TR (fast SL ~1.9 at TR 5, slow SL ~5.6 at TR 27: chords of the quick trims)' if i == 0 else ''))
RU = 'w=0.5u l=RUL'
RH = 'w=0.5u l=RHL'
SN = 'RS w=0.5u l=RULN, ~RSK: one code = 35 uV/K of VBPU - VREF (2.1 % of the 0.25 M loop x ~1.7 mV/K): the corners\' needs at their own TR leave about 1.4 codes spare at each end'
for i in range(3):
    d.append(('res', f'RS{i}', P(P=f'T{i}', M=f'T{i+1}'), RU, SN))
d.append(('res', 'RS3A', P(P='T3', M='VC'), RH, 'RS3A half step: VC is the tap of code 3.5'))
d.append(('res', 'RS3B', P(P='VC', M='T4'), RH, 'half step'))
for i in range(4, 7):
    d.append(('res', f'RS{i}', P(P=f'T{i}', M=f'T{i+1}'), RU, SN))
d.append(('res', 'RL0', P(P='T7', M='CT'), 'w=0.5u l=RLL', 'RL w=0.5u l=RLLN, ~37 k: lower rest of the loop, T7 to CT (with R_CT ~66 k); with RQ it keeps the step at 35 uV/K and code 3.5 at +35 uV/K'))
# --- V_REF: a star of PT, NQ4 and VSS, apart from the tap string, so that it does not share the string's bow
d.append(('pmos', 'MR4', P(S='VDD', G='SP', D='NQ4', B='VDD'), U + ' m=2', 'MR4 2 units (m=2): Q4 branch 5.1 uA PTAT, of which ~0.8 uA goes to RRB: Q4 stays near a PTAT current, so V_BE4 bows only -0.45 uV/K^2 (Q3, at a super-PTAT current, about -0.8)'))
d.append(('npn', 'Q4', P(C='NQ4', B='NQ4', E='VSS', S='VSS'), '', 'Q4 Nx=1: diode at ~4.3 uA, V_BE4 ~0.69 V at 27 C, -1.17 mV/K'))
d.append(('res', 'RRA', P(P='PT', M='VREF'), 'w=0.5u l=RRAL', 'RRA w=0.5u l=RRALN, ~150 k: PTAT arm of the V_REF star (weight ~0.58); no current at 27 C, where VREF = V_PT'))
d.append(('res', 'RRB', P(P='NQ4', M='VREF'), 'w=0.5u l=RRBL', 'RRB w=0.5u l=RRBLN, ~400 k: CTAT arm (weight ~0.22); RRB/RRG set the level, RRA/RRB the slope: VREF +0.20 mV/K'))
d.append(('res', 'RRG', P(P='VREF', M='VSS'), 'w=0.5u l=RRGL', 'RRG w=0.5u l=RRGLN, ~430 k: arm to VSS; star Thevenin ~85 k into the regulator\'s follower gate'))
# --- mux
for i in range(4):
    d.append(('nmos', f'MX1{i}a', P(D=f'T{2*i}', G='SL0B', S=f'X1{i}', B='VSS'), 'w=0.5u l=0.2u', 'mux level 1 (SL0): NMOS pass, taps at ~0.35 V, gate at VDD; VBPU drives a MOS gate, so R_on is free' if i == 0 else ''))
    d.append(('nmos', f'MX1{i}b', P(D=f'T{2*i+1}', G='SL0', S=f'X1{i}', B='VSS'), 'w=0.5u l=0.2u', ''))
for i in range(2):
    d.append(('nmos', f'MX2{i}a', P(D=f'X1{2*i}', G='SL1B', S=f'X2{i}', B='VSS'), 'w=0.5u l=0.2u', ''))
    d.append(('nmos', f'MX2{i}b', P(D=f'X1{2*i+1}', G='SL1', S=f'X2{i}', B='VSS'), 'w=0.5u l=0.2u', ''))
d.append(('nmos', 'MX3a', P(D='X20', G='G2B', S='VBPU', B='VSS'), 'w=0.5u l=0.2u', 'mux level 3 (SL2), gated by EN: off when EN low'))
d.append(('nmos', 'MX3b', P(D='X21', G='G2', S='VBPU', B='VSS'), 'w=0.5u l=0.2u', ''))
d.append(('nmos', 'MXPD', P(D='VBPU', G='ENB', S='VSS', B='VSS'), 'w=0.5u l=0.13u', 'EN low: VBPU to VSS'))
# --- logic: SL inverters, NORs
for b in range(3):
    d.append(('pmos', f'MISP{b}', P(S='VDD', G=f'SL{b}', D=f'SL{b}B', B='VDD'), 'w=0.5u l=0.13u', ''))
    d.append(('nmos', f'MISN{b}', P(D=f'SL{b}B', G=f'SL{b}', S='VSS', B='VSS'), 'w=0.5u l=0.13u', ''))
for out, inb in (('G2B', 'SL2'), ('G2', 'SL2B')):
    d.append(('pmos', f'MN{out}P1', P(S='VDD', G='ENB', D=f'N{out}', B='VDD'), 'w=0.5u l=0.13u', ''))
    d.append(('pmos', f'MN{out}P2', P(S=f'N{out}', G=inb, D=out, B='VDD'), 'w=0.5u l=0.13u', ''))
    d.append(('nmos', f'MN{out}N1', P(D=out, G='ENB', S='VSS', B='VSS'), 'w=0.5u l=0.13u', ''))
    d.append(('nmos', f'MN{out}N2', P(D=out, G=inb, S='VSS', B='VSS'), 'w=0.5u l=0.13u', ''))
ports = [('io', 'VDD'), ('io', 'VSS'), ('in', 'EN'), ('in', 'SL0'), ('in', 'SL1'), ('in', 'SL2'),
         ('io', 'SP'), ('out', 'VREF'), ('out', 'VBPU')]
# sizes: the note keys (..N, RSK) come first so that the shorter keys do not replace inside them
vals = {'RULN': '10.12u', 'RQLN': '122.5u', 'RLLN': '71.99u', 'RSK': '5.1 k', 'RRALN': '300u', 'RRBLN': '804.6u', 'RRGLN': '830.5u',
        'RRAL': '300u', 'RRBL': '804.6u', 'RRGL': '830.5u', 'R1L': '83u', 'RPTL': '90.56u', 'RAL': '235.67u', 'RBL': '254.96u', 'RUL': '10.12u', 'RHL': '5.06u', 'RQL': '122.5u', 'RLL': '71.99u'}
notes = ['GENERATED by tools/sch/ptat_gen.py: edit that file, not this one.',
'ptat_gen: self-biased PTAT core, npn13G2 1:8, collectors straight under the PMOS mirror (one V_BE + one V_DS,sat).',
'Needs the start-up block: it senses SP and sinks current from SP while the core is down. 23 uA at typ.',
'V_PT = I_PTAT x RPT (PTAT), V_CT = 0.527 V_BE3 (CTAT); equal at 27 C, so the loop PT-T0..T7-CT carries no current at 27 C:',
'every code gives the same VBPU at 27 C (pivot), and VREF = V_PT there too. VBPU - VC = k(SL) (V_PT - V_CT); k(SL) = (3.5 - SL) x RS / loop.',
'SL 0 = tap T0 (V_PT side): VBPU higher at hot; SL 7 = T7: VBPU lower at hot. Step 35 uV/K per code; VBPU - VREF = +158 (SL 0) to -88 (SL 7) uV/K.',
'VREF ~0.363 V at 27 C (its level centres V_R at 0.95 V), +0.20 mV/K, -0.08 uV/K^2: a star of PT, NQ4 (Q4 near a PTAT current) and VSS.',
'Its slope and the tilt of VBPU about it are the two curvature levers of this cell (design notes, ptat_gen): the tilt carries the bow of the',
'string (Q3 at a super-PTAT current) into V_SG,P = V_R - V_BP, which bows the other way to the references; VREF itself stays nearly straight.',
'Tap Thevenin resistance ~50 to 70 k (loop 0.25 M): the opamp input gate kicks VBPU while the opamp slews. VREF Thevenin ~85 k.',
'EN low: SP to VDD (all mirrors off), NQ1 and VBPU to VSS; the loop, the divider and the VREF star discharge through RPT, RB and RRG.',
]
text = sch(ports, d, notes)
for k, v in vals.items():
    text = text.replace(k, v)
OUT.write_text(text)
