import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sheet, symbol
D = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
P = dict(nf=lambda: None)

def banner(sh, fname, desc):
    rule = "* " + "-" * 75
    sh.text("%s\n* %s -- %s\n%s" % (rule, fname, desc, rule), -400, -1300, 0.35)

def ports(sh, plist, x=-400, y=-1000):
    for i, (kind, net) in enumerate(plist):
        sh.port(kind, net, x, y + 40 * i)

# ---------------------------------------------------------------- pump core
sh = Sheet('ditlok_cp_core', D)
banner(sh, 'ditlok_cp_core.sch', 'pump mirrors, bias and steering switches')
ports(sh, [('ipin', 'UP'), ('ipin', 'UPB'), ('ipin', 'DN'), ('ipin', 'DNB'), ('iopin', 'IREF'),
           ('iopin', 'OUT'), ('iopin', 'DUMP'), ('opin', 'TB'), ('opin', 'IBAND'), ('opin', 'IBASE'),
           ('iopin', 'VDD'), ('iopin', 'VSS')])
N, PF = 'nfet_01v8', 'pfet_01v8'
sh.text("NMOS reference", 0, -100, 0.3)
sh.res('res_high_po_0p35', 'RN', 0, 0, 29.2, 'IREF', 'NG', 'VSS',
       "30 k, 0.15 V from NG up to the\ncascode gate (IREF), sources near 0.23 V")
sh.mos(N, 'MNCR', 0, 250, 20, 1, 1, 'NG', 'IREF', 'NXR', 'VSS',
       "cascode, wide so its Vgs sits\n0.15 V below the source devices")
sh.mos(N, 'MNR', 0, 500, 10, 10, 1, 'NXR', 'NG', 'VSS', 'VSS',
       "100 um2 for matching, Vov near 0.2 V")

sh.text("Down source", 400, -100, 0.3)
sh.mos(N, 'MSDN', 400, 0, 1, 0.15, 1, 'OUT', 'DN', 'SN', 'VSS',
       "small switch, little charge to OUT")
sh.mos(N, 'MSDD', 700, 0, 1, 0.15, 1, 'DUMP', 'DNB', 'SN', 'VSS',
       "copy of MSDN into the dump node")
sh.mos(N, 'MNCD', 400, 250, 20, 1, 1, 'SN', 'IREF', 'NXD', 'VSS', "copy of MNCR")
sh.mos(N, 'MND', 400, 500, 10, 10, 1, 'NXD', 'NG', 'VSS', 'VSS', "copy of MNR, own instance")

sh.text("PMOS reference leg", 1000, -100, 0.3)
sh.mos(N, 'MNCP', 1000, 250, 20, 1, 1, 'PG', 'IREF', 'NXP', 'VSS', "copy of MNCR")
sh.mos(N, 'MNP', 1000, 500, 10, 10, 1, 'NXP', 'NG', 'VSS', 'VSS', "copy of MNR, own instance")
sh.mos(PF, 'MPR', 1000, -700, 40, 4, 4, 'PXR', 'PG', 'VDD', 'VDD',
       "160 um2 for matching, knee near 0.17 V")
sh.mos(PF, 'MPCR', 1000, -450, 40, 1, 4, 'PG', 'VCP', 'PXR', 'VDD',
       "cascode, wide for a low knee")

sh.text("PMOS cascode bias", 1400, -100, 0.3)
sh.res('res_high_po_0p35', 'RV', 1400, -700, 80, 'VDD', 'PXV', 'VSS',
       "80 k at 2.5 uA, sets the PMOS source\nVsd to 0.2 V at every corner")
sh.mos(PF, 'MPV', 1400, -450, 20, 1, 2, 'VCP', 'VCP', 'PXV', 'VDD',
       "half of a cascode at half current,\nso Vsg and body bias match MPCU")
sh.mos(N, 'MNV', 1400, 500, 5, 10, 1, 'VCP', 'NG', 'VSS', 'VSS', "half of MNR, 2.5 uA")

sh.text("Up source", 1800, -800, 0.3)
sh.mos(PF, 'MPU', 1800, -700, 40, 4, 4, 'PXU', 'PG', 'VDD', 'VDD', "copy of MPR, own instance")
sh.mos(PF, 'MPCU', 1800, -450, 40, 1, 4, 'SP', 'VCP', 'PXU', 'VDD', "copy of MPCR")
sh.mos(PF, 'MSUP', 1800, -200, 2, 0.15, 1, 'OUT', 'UPB', 'SP', 'VDD',
       "small switch, little charge to OUT")
sh.mos(PF, 'MSUD', 2100, -200, 2, 0.15, 1, 'DUMP', 'UP', 'SP', 'VDD', "copy of MSUP into the dump node")

sh.text("Band and base currents", 2400, -800, 0.3)
sh.mos(PF, 'MPB', 2400, -700, 40, 4, 4, 'PXB', 'PG', 'VDD', 'VDD', "copy of MPR")
sh.mos(PF, 'MPCB', 2400, -450, 40, 1, 4, 'IBAND', 'VCP', 'PXB', 'VDD',
       "cascode, holds 5 uA from 0.3 to 1.1 V")
sh.mos(PF, 'MPS', 2800, -700, 40, 4, 4, 'PXS', 'PG', 'VDD', 'VDD', "copy of MPR")
sh.mos(PF, 'MPCS', 2800, -450, 40, 1, 4, 'IBASE', 'VCP', 'PXS', 'VDD',
       "cascode, holds 5 uA from 0.3 to 1.1 V")

sh.text("Buffer tail bias", 3200, -800, 0.3)
sh.mos(PF, 'MPT', 3200, -700, 20, 4, 2, 'PXT', 'PG', 'VDD', 'VDD', "half of MPR, 2.5 uA")
sh.mos(PF, 'MPCT', 3200, -450, 20, 1, 2, 'TB', 'VCP', 'PXT', 'VDD', "half of MPCR")
sh.mos(N, 'MNTB', 3200, 250, 10, 4, 1, 'TB', 'TB', 'VSS', 'VSS',
       "one sixth of the tail device, 2.5 uA")

sh.text("Wire loads", 3600, -100, 0.3)
sh.wire_cap('CW1', 3600, 0, '20f', 'OUT', 'VSS')
sh.wire_cap('CW2', 3800, 0, '30f', 'DUMP', 'VSS')
sh.wire_cap('CW3', 4000, 0, '20f', 'IBAND', 'VSS')
sh.wire_cap('CW4', 4200, 0, '20f', 'IBASE', 'VSS')
sh.write()
symbol(D, 'ditlok_cp_core', [('UP', 'in', -1), ('UPB', 'in', -1), ('DN', 'in', -1), ('DNB', 'in', -1),
       ('IREF', 'inout', -1), ('OUT', 'inout', 1), ('DUMP', 'inout', 1), ('TB', 'out', 1),
       ('IBAND', 'out', 1), ('IBASE', 'out', 1), ('VDD', 'inout', -1), ('VSS', 'inout', -1)])

# ---------------------------------------------------------------- dump buffer
sh = Sheet('ditlok_cp_buf', D)
banner(sh, 'ditlok_cp_buf.sch', 'unity-gain buffer for the dump node')
ports(sh, [('ipin', 'INP'), ('ipin', 'INN'), ('iopin', 'OUT'), ('ipin', 'TB'),
           ('iopin', 'VDD'), ('iopin', 'VSS')])
sh.mos('pfet_01v8_lvt', 'ML1', 0, -400, 4, 4, 1, 'BL', 'BL', 'VDD', 'VDD',
       "LVT keeps BL high at ss, small so the\nmirror pole sits well above the 10 MHz unity gain")
sh.mos('pfet_01v8_lvt', 'ML2', 400, -400, 4, 4, 1, 'OUT', 'BL', 'VDD', 'VDD', "copy of ML1")
sh.mos('nfet_01v8_lvt', 'MI1', 0, -100, 60, 3, 6, 'BL', 'INP', 'TAIL', 'VSS',
       "LVT and wide for the 0.6 V input at ss,\nL 3 um for gain, offset under 5 mV")
sh.mos('nfet_01v8_lvt', 'MI2', 400, -100, 60, 3, 6, 'OUT', 'INN', 'TAIL', 'VSS', "copy of MI1, own instance")
sh.mos('nfet_01v8', 'MT', 200, 200, 60, 4, 6, 'TAIL', 'TB', 'VSS', 'VSS',
       "15 uA, wide for a low knee so the\ntail still works at ss with OUT at 0.6 V")
sh.mim('CC', 800, -100, 27, 27, 'OUT', 'VSS',
       "1.5 pF, phase margin near 70 degrees\nwith the lightest load")
sh.write()
symbol(D, 'ditlok_cp_buf', [('INP', 'in', -1), ('INN', 'in', -1), ('OUT', 'inout', 1), ('TB', 'in', -1),
       ('VDD', 'inout', -1), ('VSS', 'inout', -1)])

# ---------------------------------------------------------------- charge pump
sh = Sheet('ditlok_cp', D)
banner(sh, 'ditlok_cp.sch', 'current-steering charge pump with dump buffer')
ports(sh, [('ipin', 'UP'), ('ipin', 'UPB'), ('ipin', 'DN'), ('ipin', 'DNB'), ('iopin', 'IREF'),
           ('iopin', 'OUT'), ('opin', 'VTRK'), ('opin', 'IBAND'), ('opin', 'IBASE'),
           ('iopin', 'VDD'), ('iopin', 'VSS')])
sh.sub('ditlok_cp_core', 'xcore', 0, 0, {p: p for p in
       ['UP', 'UPB', 'DN', 'DNB', 'IREF', 'OUT', 'TB', 'IBAND', 'IBASE', 'VDD', 'VSS']} | {'DUMP': 'VTRK'})
sh.sub('ditlok_cp_buf', 'xbuf', 500, 0, dict(INP='OUT', INN='VTRK', OUT='VTRK', TB='TB', VDD='VDD', VSS='VSS'))
sh.text("The buffer holds the dump node at OUT, so the steering\nnodes see no step when a pulse starts or ends.", -400, 250, 0.2)
sh.write()

# ---------------------------------------------------------------- loop filter
sh = Sheet('ditlok_lf', D)
banner(sh, 'ditlok_lf.sch', 'loop filter with T-switch hold')
ports(sh, [('iopin', 'VCTRL'), ('ipin', 'VCAL'), ('ipin', 'VTRK'), ('ipin', 'CAL'), ('ipin', 'CALB'),
           ('iopin', 'VDD'), ('iopin', 'VSS')])
sh.text("Filter", 0, -100, 0.3)
sh.res('res_high_po_0p69', 'R1', 0, 0, 75.3, 'VCTRL', 'NC1', 'VSS',
       "36 k at typical, zero near 98 kHz")
for i, n in enumerate('ABCD'):
    sh.mim('C1' + n, 300 + 250 * i, 0, 74.85, 74.85, 'NC1', 'VSS',
           "C1 is four 11.25 pF plates,\n45 pF in all" if i == 0 else "quarter of C1")
sh.mim('C2', 1400, 0, 47.3, 47.3, 'VCTRL', 'VSS', "4.5 pF, C1/10")

NL, PL = 'nfet_01v8_lvt', 'pfet_01v8_lvt'
for k, (node, mid, y) in enumerate((('VCTRL', 'MA', 500), ('NC1', 'MB', 1000))):
    t = 'A' if k == 0 else 'B'
    sh.text("T-switch VCAL to %s" % node, 0, y - 150, 0.3)
    first = (k == 0)
    sh.mos(NL, 'MN%s1' % t, 0, y, 40, 0.15, 10, 'VCAL', 'CAL', mid, 'VSS',
           "40 um LVT, T-switch near 0.5 k at ss\nand 0.8 V, settles 50 pF well in 250 ns" if first else "copy of MNA1")
    sh.mos(PL, 'MP%s1' % t, 400, y, 32, 0.35, 8, 'VCAL', 'CALB', mid, 'VDD',
           "32 um LVT, carries the slew\ndown from 1.15 V" if first else "copy of MPA1")
    sh.mos(NL, 'MN%s2' % t, 800, y, 40, 0.15, 10, mid, 'CAL', node, 'VSS', "copy of MNA1")
    sh.mos(PL, 'MP%s2' % t, 1200, y, 32, 0.35, 8, mid, 'CALB', node, 'VDD', "copy of MPA1")
    sh.mos(NL, 'MN%sT' % t, 1600, y, 0.42, 0.15, 1, mid, 'CALB', 'VTRK', 'VSS',
           "smallest LVT with a model, ties the\nmiddle node to VTRK while open" if first else "copy of MNAT")
    sh.mos(PL, 'MP%sT' % t, 2000, y, 0.42, 0.35, 1, mid, 'CAL', 'VTRK', 'VDD',
           "smallest LVT" if first else "copy of MPAT")

sh.text("Wire loads", 1800, -100, 0.3)
sh.wire_cap('CW1', 1800, 0, '50f', 'VTRK', 'VSS')
sh.wire_cap('CW2', 2000, 0, '50f', 'VCAL', 'VSS')
sh.wire_cap('CW3', 2200, 0, '30f', 'VCTRL', 'VSS')
sh.write()
