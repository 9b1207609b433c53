# kitdraw: the few helpers that every Riglume layout script shares (architecture, section 9.1):
# a cell built from the kit's PCells (library SG13_dev), boxes, the kit's via stacks, port labels
# and current-density marks, and writing the GDS. Nothing here places or routes by itself; each
# block's script (tia_core.py, bias.py, pd_dummy.py) draws its own wires.
#
#   import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
#   from kitdraw import Drawing
#   d = Drawing("pd_dummy")
#   d.dev("cmim", 0, 0, w="21.5u", l="24.7u")
#   d.box("M2", 0, 0, 10, 0.6); d.via(1, 0.3, "M1", "M2", 2, 1); d.label("M2", "inr", 1, 0.3)
#   d.em("inr_feed", "M2", 5, 0.3)
#   d.write(d.arg(globals(), "out", "build/gds/pd_dummy.gds"))
#
# Current-density marks (riglume/em.py, doc/em.md): d.em(NAME, LAYER, x, y, current) writes the
# text "em NAME LAYER CURRENT" on TEXT (63/0), which LVS and extraction ignore, at a point of a
# strap (LAYER a metal: M1..M5, TM1) or at the centre of a via array (LAYER a cut: Cont,
# V1..V4, TV1). CURRENT names the figure that the em bench (benches/em.sp) prints for the
# current through that strap (default: NAME with dots as underscores); em.py measures the width
# or counts the cuts there in the GDS and sets them against the worst corner's current.
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# GDS layer/datatype of the kit's drawing layers (libs.tech/klayout/tech/sg13g2.map)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "M1": (8, 0),
          "M2": (10, 0), "pSD": (14, 0), "V1": (19, 0), "V2": (29, 0), "M3": (30, 0),
          "NWell": (31, 0), "MIM": (36, 0), "TGO": (44, 0), "V3": (49, 0), "M4": (50, 0),
          "TEXT": (63, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
          "Vmim": (129, 0)}
PIN_DATATYPE = 25          # a port's label: text on its metal's pin datatype (tool notes)
METALS = ("M1", "M2", "M3", "M4", "M5", "TM1")
EM_LAYERS = METALS + ("Cont", "V1", "V2", "V3", "V4", "TV1")
KIT_NAME = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5",
            "TM1": "TopMetal1"}


def um(v):
    """Microns to database units (1 nm)."""
    return int(round(v * 1000))


class Drawing:
    """One top cell in a fresh layout, drawn in microns."""

    def __init__(self, name):
        self.name = name
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self._layers = {}
        self._pcells = {}
        self.marks = []            # (name, layer, ngspice expression of its current): mark()

    def layer(self, name, datatype=None):
        lay, dt = LAYERS[name]
        key = (lay, dt if datatype is None else datatype)
        if key not in self._layers:
            self._layers[key] = self.ly.layer(*key)
        return self._layers[key]

    def box(self, layer, x1, y1, x2, y2):
        """A rectangle on a drawing layer, corners in any order."""
        self.top.shapes(self.layer(layer)).insert(
            pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def label(self, metal, text, x, y):
        """A port: text on the metal's pin datatype, in the top cell, over that metal."""
        self.top.shapes(self.layer(metal, PIN_DATATYPE)).insert(pya.Text(text, pya.Trans(um(x), um(y))))

    def em(self, name, layer, x, y, current=None):
        """A current-density mark for riglume/em.py (see the file's head)."""
        current = current or name.replace(".", "_")
        if layer not in EM_LAYERS or " " in name or not current.isidentifier():
            raise ValueError(f"em mark {name!r} on {layer!r} for {current!r}")
        self.top.shapes(self.layer("TEXT")).insert(
            pya.Text(f"em {name} {layer} {current}", pya.Trans(um(x), um(y))))

    def mark(self, name, layer, x, y, expr):
        """A current-density mark (em) whose current is the ngspice expression expr, listed for
        write_marks: the em bench prints each listed expression as the figure of its name."""
        self.em(name, layer, x, y)
        self.marks.append((name, layer, expr))

    def write_marks(self, path):
        """The list of mark() marks for `make em` (riglume/em.py figures): 'NAME LAYER EXPR' lines."""
        with open(path, "w") as f:
            for name, layer, expr in self.marks:
                f.write(f"{name} {layer} {expr}\n")
        print(f"{self.name}: {len(self.marks)} em marks -> {path}")

    def pcell(self, name, **params):
        """The kit's PCell NAME with these parameters (one variant cell each)."""
        key = (name, tuple(sorted((k, str(v)) for k, v in params.items())))
        if key not in self._pcells:
            cell = self.ly.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise ValueError(f"no PCell {name} in SG13_dev")
            self._pcells[key] = cell
        return self._pcells[key]

    def dev(self, name, x, y, mirror=False, rot=0, **params):
        """One kit PCell with its origin at (x, y); mirror flips it about its own vertical axis
        (x -> -x), rot turns it by 90, 180 or 270 degrees after that. Returns the cell's bbox
        in microns, placed."""
        cell = self.pcell(name, **params)
        turn = {0: pya.Trans.R0, 90: pya.Trans.R90, 180: pya.Trans.R180, 270: pya.Trans.R270}[rot]
        t = pya.Trans(um(x), um(y)) * pya.Trans(turn) * pya.Trans(pya.Trans.M90 if mirror else pya.Trans.R0)
        self.top.insert(pya.CellInstArray(cell.cell_index(), t))
        return cell.bbox().transformed(t).to_dtype(self.ly.dbu)

    def place(self, gds, x, y, flip=False):
        """Another drawn block (the top cell of its GDS, with its hierarchy copied in under names
        that KLayout keeps unique) placed with its origin at (x, y); flip mirrors it about the
        x axis (y -> -y). Returns a Placed: its bbox and its port labels, both placed."""
        src = pya.Layout()
        src.read(gds)
        top = src.top_cell()
        cell = self.ly.create_cell(top.name)
        cell.copy_tree(top)
        t = pya.Trans(pya.Trans.M0 if flip else pya.Trans.R0, um(x), um(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), t))
        ports = {}
        names = {LAYERS[m][0]: m for m in METALS}
        for li in src.layer_indexes():
            info = src.get_info(li)
            if info.datatype != PIN_DATATYPE or info.layer not in names:
                continue
            for s in top.shapes(li).each():
                if s.is_text():
                    p = t.to_dtype(self.ly.dbu) * pya.DPoint(s.text.x * src.dbu, s.text.y * src.dbu)
                    ports.setdefault(s.text.string, []).append((names[info.layer], p.x, p.y))
        return Placed(top.name, cell.bbox().transformed(t).to_dtype(self.ly.dbu), ports)

    def via(self, x, y, lo, hi, cols=1, rows=1):
        """The kit's via_stack from metal LO to metal HI (M1..TM1), cols x rows cuts, centred at (x, y)."""
        return self.dev("via_stack", x, y, b_layer=KIT_NAME[lo], t_layer=KIT_NAME[hi],
                        vn_columns=cols, vn_rows=rows)

    def contacts(self, x1, y1, x2, y2, pitch=0.6):
        """A row of 0.16 um Cont squares along the long axis of the box (x1, y1, x2, y2),
        0.3 um in from its ends, on its centre line."""
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        horiz = x2 - x1 >= y2 - y1
        n = int((((x2 - x1) if horiz else (y2 - y1)) - 0.6) / pitch)
        for k in range(n + 1):
            cx, cy = ((x1 + 0.3 + k * pitch + 0.08, (y1 + y2) / 2) if horiz
                      else ((x1 + x2) / 2, y1 + 0.3 + k * pitch + 0.08))
            self.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)

    def ptap(self, x1, y1, x2, y2):
        """A substrate tie (vss): p+ Activ 0.2 um inside the box, contacts, Metal1 over the box.
        At least 0.8 um across."""
        self.box("M1", x1, y1, x2, y2)
        self.box("pSD", x1, y1, x2, y2)
        self.box("Activ", min(x1, x2) + 0.2, min(y1, y2) + 0.2, max(x1, x2) - 0.2, max(y1, y2) - 0.2)
        self.contacts(min(x1, x2) + 0.2, min(y1, y2) + 0.2, max(x1, x2) - 0.2, max(y1, y2) - 0.2)

    def ntap(self, x1, y1, x2, y2):
        """An n-well tie: n+ Activ with contacts under Metal1 (the box); the caller draws the
        NWell (and ThickGateOx for hv devices) around it with 0.62 um margin (NW.e1). The kit's
        ntap1 PCell draws nBuLay, so taps are drawn by hand (tool notes)."""
        self.box("M1", x1, y1, x2, y2)
        self.box("Activ", x1, y1, x2, y2)
        self.contacts(x1, y1, x2, y2)

    def ring(self, x1, y1, x2, y2, w=1.2):
        """A vss substrate ring of width w whose inner edge is the box (x1, y1, x2, y2); returns
        its outer box: four ties that abut, so that pSD and Metal1 are one ring."""
        X1, Y1, X2, Y2 = x1 - w, y1 - w, x2 + w, y2 + w
        self.ptap(X1, Y1, X2, y1)
        self.ptap(X1, y2, X2, Y2)
        self.ptap(X1, y1, x1, y2)
        self.ptap(x2, y1, X2, y2)
        return X1, Y1, X2, Y2

    def size(self):
        """The top cell's width and height in microns."""
        b = self.top.dbbox()
        return b.width(), b.height()

    def write(self, out):
        """Write the GDS (without KLayout's context information, as the kit's flow expects)."""
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        opt = pya.SaveLayoutOptions()
        opt.write_context_info = False
        self.ly.write(out, opt)
        w, h = self.size()
        print(f"{self.name}: {w:.1f} x {h:.1f} um -> {out}")
        return out

    @staticmethod
    def arg(script_globals, name, default=None):
        """A value passed as `klayout -b -r SCRIPT -rd NAME=VALUE` (a global of the script)."""
        return script_globals.get(name) or default


class Nets:
    """Boxes drawn with the net each belongs to, and the script's own check that no two nets'
    boxes on a metal of `space` (its least spacing, um) come closer than that: a short or a
    spacing error that the script would otherwise draw."""

    def __init__(self, drawing, space):
        self.d, self.space = drawing, space
        self.wires = {m: {} for m in space}

    def put(self, layer, net, x1, y1, x2, y2, draw=True):
        """A box on layer for net (drawn unless it is a PCell's own shape), kept for the check."""
        if draw:
            self.d.box(layer, x1, y1, x2, y2)
        if layer in self.wires:
            r = self.wires[layer].setdefault(net, pya.Region())
            r.insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def too_close(self):
        """['LAYER A/B at BOX', ...] for every pair of nets closer than the layer's spacing."""
        bad = []
        for lay, nets in self.wires.items():
            names = sorted(nets)
            for i, a in enumerate(names):
                grown = nets[a].sized(um(self.space[lay]) - 1)
                for b in names[i + 1:]:
                    hit = grown & nets[b]
                    if not hit.is_empty():
                        bad.append(f"{lay} {a}/{b} at {hit.bbox().to_dtype(0.001)}")
        return bad


class Placed:
    """A block placed by Drawing.place: name, bbox (DBox, microns) and ports
    {name: [(metal, x, y), ...]} in the top cell's coordinates."""

    def __init__(self, name, bbox, ports):
        self.name, self.bbox, self.ports = name, bbox, ports

    def port(self, name, metal=None):
        """The one label of port NAME (on METAL, if given): (metal, x, y)."""
        found = [p for p in self.ports.get(name, []) if metal in (None, p[0])]
        if len(found) != 1:
            raise ValueError(f"{self.name}: {len(found)} labels of port {name!r}")
        return found[0]


def picture(gds, png, width=1000, height=580, layers=((1, 0), (5, 0), (8, 0), (10, 0), (30, 0),
            (31, 0), (36, 0), (67, 0), (126, 0), (128, 0), (19, 0), (29, 0))):
    """A picture of a GDS in the kit's layer colours, the listed layers only."""
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.dirname(KIT) + "/tech/sg13g2.lyp")
    show = set(layers)
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in show
        view.set_layer_properties(it, lp)
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, width, height)
    print(f"picture -> {png}")
