"""Write xschem .sch and .sym text from a compact device list (scratch tool)."""
import re, os
KIT = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/xschem/")
DEV = "/usr/local/share/xschem/xschem_library/"

def sym_pins(symref, local_dir):
    for base in (KIT, DEV, local_dir + "/"):
        p = base + symref
        if os.path.exists(p):
            break
    pins = []
    for ln in open(p):
        m = re.match(r'B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)', ln)
        if m:
            x1, y1, x2, y2 = map(float, m.groups()[:4])
            pins.append((m.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    return pins

FET_J = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
         'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
         'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\n'
         'sa=0 sb=0 sd=0')

def fmt(v):
    s = ("%.4f" % v).rstrip('0').rstrip('.') if isinstance(v, float) else str(v)
    return s

class Sheet:
    def __init__(self, name, local_dir):
        self.name, self.dir = name, local_dir
        self.items, self.nlab = [], 0

    def text(self, s, x, y, size=0.2):
        self.items.append("T {%s} %s %s 0 0 %s %s {}" % (s, fmt(x), fmt(y), size, size))

    def label(self, net, x, y, right):
        self.nlab += 1
        rot = "0 1" if right else "0 0"
        self.items.append("C {devices/lab_pin.sym} %s %s %s {name=l%d sig_type=std_logic lab=%s}"
                          % (fmt(x), fmt(y), rot, self.nlab, net))

    def port(self, kind, net, x, y):
        self.nlab += 1
        self.items.append("C {devices/%s.sym} %s %s 0 0 {name=p%d lab=%s}" % (kind, fmt(x), fmt(y), self.nlab, net))

    def place(self, symref, x, y, attrs, nets, reason=None):
        self.items.append("C {%s} %s %s 0 0 {%s}" % (symref, fmt(x), fmt(y), attrs))
        for pin, px, py in sym_pins(symref, self.dir):
            if pin in nets:
                self.label(nets[pin], x + px, y + py, px > 0)
        if reason:
            self.text(reason, x - 60, y + 48, 0.16)

    def mos(self, model, name, x, y, W, L, nf, d, g, s, b, reason):
        attrs = "name=%s\nL=%s\nW=%s\nnf=%d mult=1\n%s\nmodel=%s\nspiceprefix=X" % (
            name, fmt(L), fmt(W), nf, FET_J, model)
        self.place("sky130_fd_pr/%s.sym" % model, x, y, attrs, dict(D=d, G=g, S=s, B=b), reason)

    def res(self, model, name, x, y, L, p, m, b, reason):
        attrs = "name=%s\nL=%s\nmodel=%s\nspiceprefix=X\nmult=1" % (name, fmt(L), model)
        self.place("sky130_fd_pr/%s.sym" % model, x, y, attrs, dict(P=p, M=m, B=b), reason)

    def mim(self, name, x, y, W, L, top, bottom, reason):
        attrs = "name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X" % (name, fmt(W), fmt(L))
        self.place("sky130_fd_pr/cap_mim_m3_1.sym", x, y, attrs, dict(c0=top, c1=bottom), reason)

    def wire_cap(self, name, x, y, value, net, gnd):
        self.place("devices/capa.sym", x, y, "name=%s\nm=1\nvalue=%s\nfootprint=1206\ndevice=\"ceramic capacitor\"" % (name, value),
                   dict(p=net, m=gnd), "wire load estimate")

    def sub(self, cell, name, x, y, nets):
        self.place(cell + ".sym", x, y, "name=%s" % name, nets)

    def write(self):
        head = "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        open(os.path.join(self.dir, self.name + ".sch"), "w").write(head + "\n".join(self.items) + "\n")

def symbol(local_dir, cell, pins):
    """Box symbol; pins = [(name, dir, side)] in port order, side -1 left, 1 right."""
    nl = sum(1 for p in pins if p[2] < 0); nr = len(pins) - nl
    h = 20 * max(nl, nr) + 20
    w = 160
    out = ["v {xschem version=3.4.5 file_version=1.2\n}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}"]
    out.append("L 4 %d %d %d %d {}" % (-w/2, -h/2, w/2, -h/2))
    out.append("L 4 %d %d %d %d {}" % (-w/2, h/2, w/2, h/2))
    out.append("L 4 %d %d %d %d {}" % (-w/2, -h/2, -w/2, h/2))
    out.append("L 4 %d %d %d %d {}" % (w/2, -h/2, w/2, h/2))
    boxes, texts, count = [], [], {-1: 0, 1: 0}
    for pin, d, side in pins:
        y = -h/2 + 20 + 20 * count[side]
        count[side] += 1
        x = side * (w/2 + 20)
        out.append("L 4 %d %d %d %d {}" % (x, y, side * w/2, y))
        boxes.append("B 5 %s %s %s %s {name=%s dir=%s}" % (fmt(x-2.5), fmt(y-2.5), fmt(x+2.5), fmt(y+2.5), pin, d))
        if side < 0:
            texts.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (pin, -w/2 + 5, y - 6))
        else:
            texts.append("T {%s} %d %d 0 1 0.2 0.2 {}" % (pin, w/2 - 5, y - 6))
    out += boxes + texts
    out.append("T {@symname} %d %d 0 0 0.25 0.25 {}" % (-w/2, -h/2 - 25))
    out.append("T {@name} %d %d 0 0 0.2 0.2 {}" % (w/2 - 30, -h/2 - 25))
    open(os.path.join(local_dir, cell + ".sym"), "w").write("\n".join(out) + "\n")
