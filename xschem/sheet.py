
PDK = "sky130_fd_pr/"
MOS_TEMPLATE = ('nf={nf}\nmult=1\n'
                'ad="\'int((nf+1)/2) * W/nf * 0.29\'"\n'
                'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
                'as="\'int((nf+2)/2) * W/nf * 0.29\'"\n'
                'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
                'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\n'
                'sa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n')


def fmt(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


class Sheet:
    def __init__(self):
        self.items = []
        self.count = 0

    def label(self, x, y, net, right):
        self.count += 1
        flip = 1 if right else 0
        self.items.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.count} sig_type=std_logic lab={net}}}")

    def text(self, x, y, words, size=0.2):
        words = words.replace("\\n", "\n")
        self.items.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, x, y, model, name, w, l, pins, note=None, nf=1):
        nmos = model.startswith("nfet")
        body = (f"name={name}\nL={fmt(l)}\nW={fmt(w)}\n" + MOS_TEMPLATE.format(nf=nf, model=model))
        self.items.append(f"C {{{PDK}{model}.sym}} {x} {y} 0 0 {{{body}}}")
        drain, source = (y - 30, y + 30) if nmos else (y + 30, y - 30)
        self.label(x + 20, drain, pins["D"], True)
        self.label(x + 20, source, pins["S"], True)
        self.label(x - 20, y, pins["G"], False)
        self.label(x + 20, y, pins["B"], True)
        if note:
            self.text(x - 60, y + 50, note, 0.22)

    def cap(self, x, y, name, w, l, top, bottom, note=None):
        self.items.append(f"C {{{PDK}cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={fmt(w)} L={fmt(l)} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top, True)
        self.label(x, y + 30, bottom, True)
        if note:
            self.text(x - 60, y + 50, note, 0.22)

    def port(self, x, y, kind, net):
        self.count += 1
        self.items.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.count} lab={net}}}")

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n")
            handle.write("\n".join(self.items) + "\n")
