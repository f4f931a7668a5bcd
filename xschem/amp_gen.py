# ==============================================================================
# amp_gen.py               types out the amplifier schematics and symbols
# ==============================================================================

"""Types out ota.sch, cmfb.sch, amp.sch and the two symbols from one size table."""
import json
import os
import sys

from schlib import Sch, symbol

OUT = os.path.dirname(os.path.abspath(__file__))
P = dict(
    nl=2.5, pl=2.5,            # mirror lengths, clear of the model bin edges
    casn_l=0.5, casp_l=1,
    bpm_l=5, bnm_l=5,          # triode devices of the cascode bias stacks
    pair_w=20, pair_l=1,
    drv_w=8, drv_l=0.5,
    cc_w=27, cc_l=27,
    epair_w=4, epair_l=1,
    sense_w=5.5, refresh_w=3.9,
)
if len(sys.argv) > 1:
    P.update(json.load(open(sys.argv[1])))


def ota():
    s = Sch('ota.sch   two-stage folded-cascode amplifier core')
    for kind, net in [('ipin', 'INP'), ('ipin', 'INN'), ('opin', 'OUTP'), ('opin', 'OUTN'),
                      ('opin', 'O1P'), ('opin', 'O1N'), ('opin', 'XP'), ('opin', 'XN'),
                      ('ipin', 'CMC'), ('ipin', 'VCMI'), ('ipin', 'PHR'), ('ipin', 'PHRB'),
                      ('ipin', 'PD'), ('ipin', 'PDB'), ('iopin', 'IBOTA'), ('opin', 'VBP'),
                      ('iopin', 'VDD'), ('iopin', 'VSS')]:
        s.port(kind, net)
    nl, pl = P['nl'], P['pl']

    s.group('bias: 5 uA IBOTA diode, 5 uA into the PMOS diode, every mirror at L=%g so that no device sits on a model bin edge' % nl)
    s.mos('nfet_01v8', 'MB1', 'IBOTA', 'IBOTA', 'VSS', 'VSS', 8, nl, 2)
    s.mos('nfet_01v8', 'MB2', 'VBP', 'IBOTA', 'VSS', 'VSS', 8, nl, 2)
    s.mos('pfet_01v8', 'MB3', 'VBP', 'VBP', 'VDD', 'VDD', 10, pl, 2)

    s.group('cascode bias: diode replicas of M5 and M9, each on a long triode device that sets about 0.3 V across the current sources')
    s.mos('nfet_01v8', 'MB4', 'VBPC', 'IBOTA', 'VSS', 'VSS', 1.6, nl)
    s.mos('pfet_01v8_lvt', 'MB5', 'BPM', 'VBPC', 'VDD', 'VDD', 0.42, P['bpm_l'])
    s.mos('pfet_01v8_lvt', 'MB6', 'VBPC', 'VBPC', 'BPM', 'VDD', 0.5, P['casp_l'])
    s.mos('pfet_01v8', 'MB7', 'VBNC', 'VBP', 'VDD', 'VDD', 2.5, pl)
    s.mos('nfet_01v8', 'MB8', 'VBNC', 'VBNC', 'BNM', 'VSS', 0.5, P['casn_l'])
    s.mos('nfet_01v8', 'MB9', 'BNM', 'VBNC', 'VSS', 'VSS', 0.42, P['bnm_l'])

    s.group('input pair: lvt for the 0.5 V input CM, gm/Id about 13 at 6 uA, bodies on TAIL for headroom at ss')
    s.mos('pfet_01v8', 'Mt', 'TAIL', 'VBP', 'VDD', 'VDD', 25, pl, 5)
    s.mos('pfet_01v8_lvt', 'M1', 'XN', 'INP', 'TAIL', 'TAIL', P['pair_w'], P['pair_l'], 4)
    s.mos('pfet_01v8_lvt', 'M2', 'XP', 'INN', 'TAIL', 'TAIL', P['pair_w'], P['pair_l'], 4)

    s.group('folding sinks: 10 uA fixed from IBOTA, about 3.5 uA split part under CMC, XP and XN near 0.25 V')
    s.mos('nfet_01v8', 'M3', 'XN', 'IBOTA', 'VSS', 'VSS', 16, nl, 4)
    s.mos('nfet_01v8', 'M4', 'XP', 'IBOTA', 'VSS', 'VSS', 16, nl, 4)
    s.mos('nfet_01v8', 'M3C', 'XN', 'CMC', 'VSS', 'VSS', 22, nl, 5)
    s.mos('nfet_01v8', 'M4C', 'XP', 'CMC', 'VSS', 'VSS', 22, nl, 5)

    s.group('cascodes: NMOS at L=0.5 for a fast pole at XP and XN, PMOS cascodes lvt so that VBPC stays well above ground at ss')
    s.mos('nfet_01v8', 'M5', 'O1N', 'VBNC', 'XN', 'VSS', 4, P['casn_l'])
    s.mos('nfet_01v8', 'M6', 'O1P', 'VBNC', 'XP', 'VSS', 4, P['casn_l'])
    s.mos('pfet_01v8', 'M7', 'YN', 'VBP', 'VDD', 'VDD', 15, pl, 3)
    s.mos('pfet_01v8', 'M8', 'YP', 'VBP', 'VDD', 'VDD', 15, pl, 3)
    s.mos('pfet_01v8_lvt', 'M9', 'O1N', 'VBPC', 'YN', 'VDD', 4, P['casp_l'])
    s.mos('pfet_01v8_lvt', 'M10', 'O1P', 'VBPC', 'YP', 'VDD', 4, P['casp_l'])

    s.group('second stage: 12.5 uA, loads keep 0.2 V of margin at 1.3 V output at ss')
    s.mos('nfet_01v8', 'M11', 'OUTP', 'O1P', 'VSS', 'VSS', P['drv_w'], P['drv_l'], 2)
    s.mos('nfet_01v8', 'M12', 'OUTN', 'O1N', 'VSS', 'VSS', P['drv_w'], P['drv_l'], 2)
    s.mos('pfet_01v8', 'M13', 'OUTP', 'VBP', 'VDD', 'VDD', 25, pl, 5)
    s.mos('pfet_01v8', 'M14', 'OUTN', 'VBP', 'VDD', 'VDD', 25, pl, 5)

    s.group('compensation: Cc 1.5 pF from each output to the cascode source of its own side, top plate on XP and XN')
    s.mim('CcP', 'XP', 'OUTP', P['cc_w'], P['cc_l'])
    s.mim('CcN', 'XN', 'OUTN', P['cc_w'], P['cc_l'])

    s.group('reset: plain NMOS at VCMI, lvt gate between the outputs, lvt NMOS between O1P and O1N')
    s.mos('nfet_01v8', 'MRIP', 'INP', 'PHR', 'VCMI', 'VSS', 1, 0.15)
    s.mos('nfet_01v8', 'MRIN', 'INN', 'PHR', 'VCMI', 'VSS', 1, 0.15)
    s.mos('nfet_01v8_lvt', 'MRO1', 'O1P', 'PHR', 'O1N', 'VSS', 1, 0.15)
    s.mos('nfet_01v8_lvt', 'MRON', 'OUTP', 'PHR', 'OUTN', 'VSS', 4, 0.15)
    s.mos('pfet_01v8_lvt', 'MROP', 'OUTP', 'PHRB', 'OUTN', 'VDD', 4, 0.35)

    s.group('power-down clamps')
    s.mos('nfet_01v8', 'MPD1', 'IBOTA', 'PD', 'VSS', 'VSS', 0.42, 0.15)
    s.mos('pfet_01v8', 'MPD2', 'VBP', 'PDB', 'VDD', 'VDD', 0.42, 0.15)
    s.mos('pfet_01v8', 'MPD3', 'VBPC', 'PDB', 'VDD', 'VDD', 0.42, 0.15)
    s.mos('nfet_01v8', 'MPD4', 'VBNC', 'PD', 'VSS', 'VSS', 0.42, 0.15)
    s.mos('nfet_01v8', 'MPD5', 'O1P', 'PD', 'VSS', 'VSS', 0.42, 0.15)
    s.mos('nfet_01v8', 'MPD6', 'O1N', 'PD', 'VSS', 'VSS', 0.42, 0.15)

    s.group('wire and MIM bottom-plate estimates')
    cc_area = P['cc_w'] * P['cc_l']
    bottom = 0.5 * 2 * (P['cc_w'] + P['cc_l']) + 0.03 * 2 * cc_area
    for net, value in [('XP', '4f'), ('XN', '4f'), ('O1P', '3f'), ('O1N', '3f'),
                       ('TAIL', '3f'), ('YP', '2f'), ('YN', '2f')]:
        s.wire_cap('Cw' + net, net, 'VSS', value)
    s.wire_cap('CwOUTP', 'OUTP', 'VSS', '%.0ff' % (bottom + 10))
    s.wire_cap('CwOUTN', 'OUTN', 'VSS', '%.0ff' % (bottom + 10))
    s.write(os.path.join(OUT, 'ota.sch'))


def cmfb():
    s = Sch('cmfb.sch   switched-capacitor common-mode feedback')
    for kind, net in [('ipin', 'OUTP'), ('ipin', 'OUTN'), ('iopin', 'CMS'), ('opin', 'CMC'),
                      ('ipin', 'VCM'), ('ipin', 'VCMI'), ('ipin', 'PHR'), ('ipin', 'PHRB'),
                      ('ipin', 'PHA'), ('ipin', 'PHAB'), ('ipin', 'PD'), ('ipin', 'PDB'),
                      ('ipin', 'VBP'), ('iopin', 'VDD'), ('iopin', 'VSS')]:
        s.port(kind, net)
    pl, nl = P['pl'], P['nl']

    s.group('error amplifier: 2.75 uA, CMS rising lowers CMC, the one inversion of the common-mode loop')
    s.mos('pfet_01v8', 'ME0', 'ETAIL', 'VBP', 'VDD', 'VDD', 5.5, pl)
    s.mos('pfet_01v8_lvt', 'ME1', 'CMC', 'CMS', 'ETAIL', 'ETAIL', P['epair_w'], P['epair_l'])
    s.mos('pfet_01v8_lvt', 'ME2', 'EREF', 'VCMI', 'ETAIL', 'ETAIL', P['epair_w'], P['epair_l'])
    s.mos('nfet_01v8', 'ME3', 'CMC', 'CMC', 'VSS', 'VSS', 8, nl, 2)
    s.mos('nfet_01v8', 'ME4', 'EREF', 'EREF', 'VSS', 'VSS', 8, nl, 2)

    sw, rw = P['sense_w'], P['refresh_w']
    s.group('sense 60 fF and refresh 30 fF for each side, top plates toward CMS')
    s.mim('CSP', 'CMS', 'OUTP', sw, sw)
    s.mim('CSN', 'CMS', 'OUTN', sw, sw)
    s.mim('CRP', 'RBP', 'RAP', rw, rw)
    s.mim('CRN', 'RBN', 'RAN', rw, rw)

    s.group('refresh in phase R: VCM on the output side, VCMI on the sense side')
    for side in 'PN':
        s.mos('nfet_01v8_lvt', 'MR1N' + side, 'RA' + side, 'PHR', 'VCM', 'VSS', 0.42, 0.15)
        s.mos('pfet_01v8_lvt', 'MR1P' + side, 'RA' + side, 'PHRB', 'VCM', 'VDD', 0.42, 0.35)
        s.mos('nfet_01v8', 'MR3' + side, 'RB' + side, 'PHR', 'VCMI', 'VSS', 0.42, 0.15)

    s.group('share in phase A: refresh capacitors across the sense capacitors')
    for side in 'PN':
        s.mos('nfet_01v8_lvt', 'MR2N' + side, 'RA' + side, 'PHA', 'OUT' + side, 'VSS', 0.42, 0.15)
        s.mos('pfet_01v8_lvt', 'MR2P' + side, 'RA' + side, 'PHAB', 'OUT' + side, 'VDD', 0.42, 0.35)
        s.mos('nfet_01v8', 'MR4' + side, 'RB' + side, 'PHA', 'CMS', 'VSS', 0.42, 0.15)

    s.group('power-down precharge: every capacitor at its nominal charge, CMC clamped')
    for side in 'PN':
        s.mos('nfet_01v8_lvt', 'MPON' + side, 'OUT' + side, 'PD', 'VCM', 'VSS', 1, 0.15)
        s.mos('pfet_01v8_lvt', 'MPOP' + side, 'OUT' + side, 'PDB', 'VCM', 'VDD', 1, 0.35)
        s.mos('nfet_01v8_lvt', 'MPRN' + side, 'RA' + side, 'PD', 'VCM', 'VSS', 0.42, 0.15)
        s.mos('pfet_01v8_lvt', 'MPRP' + side, 'RA' + side, 'PDB', 'VCM', 'VDD', 0.42, 0.35)
        s.mos('nfet_01v8', 'MPB' + side, 'RB' + side, 'PD', 'VCMI', 'VSS', 0.42, 0.15)
    s.mos('nfet_01v8', 'MPS', 'CMS', 'PD', 'VCMI', 'VSS', 0.42, 0.15)
    s.mos('nfet_01v8', 'MPC', 'CMC', 'PD', 'VSS', 'VSS', 0.42, 0.15)
    s.mos('nfet_01v8', 'MPE', 'EREF', 'PD', 'VSS', 'VSS', 0.42, 0.15)

    s.group('wire and MIM bottom-plate estimates')
    sense_bottom = 0.5 * 4 * sw + 0.03 * 2 * sw * sw
    refresh_bottom = 0.5 * 4 * rw + 0.03 * 2 * rw * rw
    for net, value in [('CMS', '3f'), ('CMC', '3f'), ('ETAIL', '1f'),
                       ('OUTP', '%.0ff' % sense_bottom), ('OUTN', '%.0ff' % sense_bottom),
                       ('RAP', '%.0ff' % refresh_bottom), ('RAN', '%.0ff' % refresh_bottom)]:
        s.wire_cap('Cw' + net, net, 'VSS', value)
    s.write(os.path.join(OUT, 'cmfb.sch'))


OTA_PINS = [('INP', 'in'), ('INN', 'in'), ('OUTP', 'out'), ('OUTN', 'out'), ('O1P', 'out'),
            ('O1N', 'out'), ('XP', 'out'), ('XN', 'out'), ('CMC', 'in'), ('VCMI', 'in'),
            ('PHR', 'in'), ('PHRB', 'in'), ('PD', 'in'), ('PDB', 'in'), ('IBOTA', 'inout'),
            ('VBP', 'out'), ('VDD', 'inout'), ('VSS', 'inout')]
CMFB_PINS = [('OUTP', 'in'), ('OUTN', 'in'), ('CMS', 'inout'), ('CMC', 'out'), ('VCM', 'in'),
             ('VCMI', 'in'), ('PHR', 'in'), ('PHRB', 'in'), ('PHA', 'in'), ('PHAB', 'in'),
             ('PD', 'in'), ('PDB', 'in'), ('VBP', 'in'), ('VDD', 'inout'), ('VSS', 'inout')]


def amp():
    s = Sch('amp.sch   MDAC amplifier with its common-mode feedback')
    for kind, net in [('ipin', 'INP'), ('ipin', 'INN'), ('opin', 'OUTP'), ('opin', 'OUTN'),
                      ('ipin', 'VCMI'), ('ipin', 'VCM'), ('ipin', 'PHR'), ('ipin', 'PHRB'),
                      ('ipin', 'PHA'), ('ipin', 'PHAB'), ('ipin', 'PCR'), ('ipin', 'PCRB'),
                      ('ipin', 'PD'), ('ipin', 'PDB'),
                      ('iopin', 'IBOTA'), ('iopin', 'VDD'), ('iopin', 'VSS')]:
        s.port(kind, net)
    s.group('amplifier core and common-mode feedback, CMS named here for the testbenches; the CMFB refreshes in PCR and PHA every period, also while PHR holds the core in reset')
    s.block('ota', 'xota', ['INP', 'INN', 'OUTP', 'OUTN', 'O1P', 'O1N', 'XP', 'XN', 'CMC', 'VCMI',
                            'PHR', 'PHRB', 'PD', 'PDB', 'IBOTA', 'VBP', 'VDD', 'VSS'])
    s.block('cmfb', 'xcmfb', ['OUTP', 'OUTN', 'CMS', 'CMC', 'VCM', 'VCMI', 'PCR', 'PCRB', 'PHA',
                              'PHAB', 'PD', 'PDB', 'VBP', 'VDD', 'VSS'])
    s.write(os.path.join(OUT, 'amp.sch'))


ota()
cmfb()
amp()
symbol(os.path.join(OUT, 'ota.sym'), 'ota.sym   amplifier core', OTA_PINS)
symbol(os.path.join(OUT, 'cmfb.sym'), 'cmfb.sym   common-mode feedback', CMFB_PINS)
