# ---------------------------------------------------------------------------
# deck.py  corner set-up and deck pieces shared by every bench
# ---------------------------------------------------------------------------
import os
import re
import resource
import tomllib
from pathlib import Path

from . import measure, netlist, spice
from .stimulus import UI

# ---- constants ----------------------------------------------------------------------------------

ROOT               = Path(__file__).resolve().parent.parent
CONFIG             = ROOT / "signoff" / "hohen-burst.toml"
LIMITS             = ROOT / "signoff" / "hohen-burst.limits.toml"
CLOCK_START        = 100e-12
POR_RELEASE        = 1.0e-9
TRIM_ZERO          = 16
DAC_ZERO           = 128
MISMATCH_SIGMA     = 0.010
DARK_LEVEL         = 0.35
CLAMP_TIME         = 0.5e-9
PAD_SPAN           = 0.2
PAD_STEP           = 0.5e-3
SETTLE_TIME        = 25e-9
SETTLE_CHECK       = 2e-9

# Some samples still creep by a fraction of a mV at the end, which moves a sigma of about 30 mV by nothing
# that matters; the limit holds the pad, the held values and the limiter difference referred to the pad.
SETTLE_LIMIT       = 1.0e-3
TRIP_EDGE          = 20e-12

# The lane's bias core starts from its operating point only in part (device-internal nodes start at zero), so every
# transient settles this long before it measures.
CHAIN_SETTLE       = 1.0e-9

# Nets that every deck names the same way
COMMON             = {"vdd": "vdd", "vss": "0", "vbn": "vbn", "vbp": "vbp", "idle": "idle", "half": "half"}
SCALES             = {"": 1.0, "k": 1e3, "meg": 1e6, "m": 1e-3}


class DeckError(RuntimeError):
    pass


# ---- corner and netlist -------------------------------------------------------------------------

def listed_cells():
    with open(CONFIG, "rb") as file:
        return tomllib.load(file)["library"]["cells"]


def corner(name):
    with open(LIMITS, "rb") as file:
        corners = {entry["name"]: entry for entry in tomllib.load(file)["corner"]}
    if name not in corners:
        raise DeckError(f"no corner {name!r} in the locked limits")
    return corners[name]


def settings(arguments):
    """Corner, supply and bench parameters, from signoff's environment first."""
    given = os.environ.get
    name = given("SIGNOFF_CORNER") or arguments.corner
    entry = corner(name)
    return {
        "corner": name,
        "process": entry["process"],
        "vdd": float(given("SIGNOFF_VDD") or entry["vdd"]),
        "temp": float(given("SIGNOFF_TEMP") or entry["temp"]),
        "rfac": float(given("SIGNOFF_RFAC") or entry["params"]["rfac"]),
        "cfac": float(given("SIGNOFF_CFAC") or entry["params"]["cfac"]),
        "wirefac": float(given("SIGNOFF_WIREFAC") or arguments.wire),
        "weak_mvpp": float(given("SIGNOFF_WEAK_MVPP") or arguments.weak),
        "rate": float(given("SIGNOFF_RATE") or arguments.rate),
    }

# The detectors' hold nodes have no DC path, so every deck gives each node a 1 Tohm path to ground.
OPTIONS = ".options rshunt=1e12"


def corner_header(setting):
    """Device models, temperature, supply and passive factors of a setting, from the kit under $PDK_ROOT."""
    if not os.environ.get("PDK_ROOT"):
        raise DeckError("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / f"7nm_{setting['process'].upper()}.pm"
    if not models.is_file():
        raise DeckError(f"missing device models {models}")
    return "\n".join([f".include {models}", f".temp {setting['temp']}", f".param vdd={setting['vdd']}",
                      f".param rfac={setting['rfac']}", f".param cfac={setting['cfac']}", ""])


def header(setting):
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]).read_text() + OPTIONS + "\n"
    return corner_header(setting) + OPTIONS + "\n"


def cell_text(behavioural=False, folder=None):
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    folder = Path(folder) if folder else ROOT / "cells" / ("behavioural" if behavioural else "")
    missing = [cell for cell in listed_cells() if not (folder / f"{cell}.sp").is_file()]
    if missing:
        raise DeckError(f"cells not built: {', '.join(missing)}")
    return "\n".join((folder / f"{cell}.sp").read_text() for cell in listed_cells())


def lane_netlist(behavioural=False, folder=None):
    """Listed cells and the two levels above them, each net carrying one wire load."""
    trial = Path(folder) if folder else None
    levels = [((trial / name) if trial and (trial / name).is_file() else ROOT / "cells" / name).read_text()
              for name in ("frontend.sp", "lane.sp")]
    return netlist.annotate("\n".join([cell_text(behavioural, folder), *levels]))


def bench_includes():
    return "\n".join(f".include {ROOT / 'bench' / name}" for name in ("channel.sp", "tia.sp", "drivers.sp"))


def pwl(times, values):
    points = " ".join(f"{time:.6e} {value:.6g}" for time, value in zip(times, values))
    return f"PWL({points})"


def static_inputs(codes, prefix=""):
    """DC code and mode bits, each through a bench driver."""
    lines = []
    for name, level in codes.items():
        lines.append(f"V{name}_src {name.lower()}_src 0 {{{'vdd' if level else '0'}}}")
        lines.append(f"x{name}_drv {name.lower()}_src {prefix}{name.lower()} vddb 0 bench_buffer")
    return lines


def code_bits(dac, even_trim, odd_trim):
    bits = {f"D{index}": (dac >> index) & 1 for index in range(8)}
    bits |= {f"TE{index}": (even_trim >> index) & 1 for index in range(5)}
    bits |= {f"TO{index}": (odd_trim >> index) & 1 for index in range(5)}
    return bits


def supplies():
    return ["Vlane vdd 0 {vdd}", "Vbench vddb 0 {vdd}",
            "Vvtt vtt_board 0 0.35", "Rvtt vtt_board vtt_wire 2", "Lvtt vtt_wire vtt 0.1n",
            "Ibias vddb ibias 20u"]


def clocks(period=2 * UI):
    edge = 20e-12
    high = period / 2 - edge
    return [f"Vckp ckp_src 0 PULSE(0 {{vdd}} {CLOCK_START:.4e} {edge:.1e} {edge:.1e} {high:.4e} {period:.4e})",
            f"Vckn ckn_src 0 PULSE({{vdd}} 0 {CLOCK_START:.4e} {edge:.1e} {edge:.1e} {high:.4e} {period:.4e})",
            "Rckp ckp_src ckp 50", "Rckn ckn_src ckn 50"]


def power_on_reset():
    return [f"Vpor por_src 0 PWL(0 {{vdd}} {POR_RELEASE:.4e} {{vdd}} {POR_RELEASE + 20e-12:.4e} 0)",
            "xpor_drv por_src por vddb 0 bench_buffer"]


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ---- netlist helpers ----------------------------------------------------------------------------

def headers(cell, rails=("vdd", "vss")):
    """Inner nets that a PMOS gated by IDLE joins to a rail and that return resistors, each with that rail. Such a
    header is on while the lane is awake."""
    loaded = {node for element in cell.elements if element.name.startswith("r") for node in element.nodes}
    found = {}
    for element in cell.elements:
        if element.name.startswith("n") and element.nodes[1] == "idle" and element.model.startswith("pmos"):
            drain, source = element.nodes[0], element.nodes[2]
            if source in rails and drain not in rails:
                found[drain] = source
            elif drain in rails and source not in rails:
                found[source] = drain
    return {net: rail for net, rail in found.items() if net in loaded}


def ohms(element, cell_name):
    """A resistor's value before rfac."""
    match = re.fullmatch(r"\{\s*([0-9.]+(?:e-?[0-9]+)?)(meg|k|m)?\s*\*\s*rfac\s*\}", element.line.split()[3].lower())
    if not match:
        raise DeckError(f"{cell_name}: can't read {element.name} as a value times rfac")
    return float(match.group(1)) * SCALES[match.group(2) or ""]


def trim_start(cell, path, code, middle, vdd):
    """Start values of one slicer's trim gates and common-mode node at a code, with its input common mode at middle.
    The gates settle in about 1 ns, so a run from rest takes them from here rather than from zero."""
    resistors = {element.name: ohms(element, cell.name) for element in cell.elements if element.name.startswith("r")}
    try:
        ladder = resistors["rkp"] + resistors["rsp4"]
        common, ground = resistors["rcp"], resistors["rgp"]
    except KeyError as missing:
        raise DeckError(f"{cell.name}: no trim resistor {missing}") from None
    total = 1 / ladder + 1 / common + 1 / ground
    plus, minus = vdd * code / 32, vdd * (32 - code) / 32
    return {f"{path}.trimp": (plus / ladder + middle / common) / total,
            f"{path}.trimn": (minus / ladder + middle / common) / total, f"{path}.trimcm": middle}


def load_ohms(cell, port, rails=("vdd", "vss")):
    """Resistance seen into a port through the cell's resistors to its rails, before rfac. A resistor returned to
    a rail through an IDLE header counts as returned to that rail, since the header carries only common-mode
    current."""
    rails = (*rails, *headers(cell, rails))
    conductance = 0.0
    for element in cell.elements:
        if element.name.startswith("r") and port in element.nodes:
            other = element.nodes[1] if element.nodes[0] == port else element.nodes[0]
            if other not in rails and other not in netlist.GROUND:
                continue
            conductance += 1.0 / ohms(element, cell.name)
    if conductance == 0:
        raise DeckError(f"{cell.name}: no resistor from {port} to a rail")
    return 1.0 / conductance


def node_voltages(printed):
    """Node voltages from an operating point's printout, without device-internal nodes and branch currents."""
    return {name: value for name, value in printed.items() if not name.startswith("n.") and "#" not in name}


def elements(body):
    """The parsed elements of a deck body, up to its control section."""
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".control":
            return
        if not words or words[0].startswith((".", "*")):
            continue
        yield netlist.parse_element(line)


def nodeset(nodes, body):
    """A nodeset line for the nodes whose net, or whose top-level instance, the body's elements hold. It only
    shortens the search for an operating point that the nodes already describe."""
    nets, instances = set(), set()
    for element in elements(body):
        nets |= set(element.nodes)
        if element.name.startswith("x"):
            instances.add(element.name)
    chosen = {node: value for node, value in nodes.items()
              if (node.split(".")[0] in instances if "." in node else node in nets)}
    return ".nodeset " + " ".join(f"v({node})={value:.6f}" for node, value in chosen.items())


def hierarchical(nodes, path="xfe"):
    """Node names of an inlined instance (xfe_net, xsub_xfe.net) as the instance itself names them (xfe.net,
    xfe.xsub.net)."""
    found = {}
    for node, value in nodes.items():
        head, dot, rest = node.partition(".")
        if not dot and head.startswith(f"{path}_"):
            node = f"{path}.{head[len(path) + 1:]}"
        elif dot and head.endswith(f"_{path}"):
            node = f"{path}.{head[:-len(path) - 1]}.{rest}"
        found[node] = value
    return found


def hold_partners(cell):
    """Inner nets of a detector that a transistor joins to its OUT port and that carry a capacitor of their own,
    such as a second hold capacitor behind a pass gate."""
    capped = {node for element in cell.elements if element.name.startswith("c")
              and not element.name.startswith(netlist.WIRE_PREFIX) for node in element.nodes}
    partners = set()
    for element in cell.elements:
        if element.name.startswith("n") and "out" in (element.nodes[0], element.nodes[2]):
            partners |= {element.nodes[0], element.nodes[2]}
    return sorted((partners & capped) - set(cell.ports) - netlist.GROUND)


def instance(cells, name, cell, nets):
    """Instance line with every port of the cell mapped by name."""
    if cell not in cells:
        raise DeckError(f"the netlist has no subcircuit {cell}")
    mapping = COMMON | {port.lower(): net for port, net in nets.items()}
    missing = [port for port in cells[cell].ports if port not in mapping]
    if missing:
        raise DeckError(f"{name}: no net for port {', '.join(missing)} of {cell}")
    return f"{name} {' '.join(mapping[port] for port in cells[cell].ports)} {cell}"


def draw(cells, roots, rng, sigma=MISMATCH_SIGMA):
    """A delvtrand value for every transistor below the given (path, cell) roots, keyed by device path."""
    found = {}

    def walk(cell, path):
        for element in cells[cell].elements:
            if element.name.startswith("x"):
                if element.model not in cells:
                    raise DeckError(f"{path}.{element.name}: no subcircuit {element.model}")
                walk(element.model, f"{path}.{element.name}")
            elif element.name.startswith("n"):
                found[f"{path}.{element.name}"] = float(rng.normal(0.0, sigma))

    for path, cell in roots:
        walk(cell, path)
    return found


def copy(cells, cell, path, draws, out):
    """Name of a copy of cell whose transistors carry the draws of path; the copy and its children go to out."""
    if not draws:
        return cell
    name = f"{cell}__{path.replace('.', '_')}"
    lines = [f".subckt {name} {' '.join(cells[cell].ports)}"]
    for element in cells[cell].elements:
        words = element.line.split()
        if element.name.startswith("x"):
            child = copy(cells, element.model, f"{path}.{element.name}", draws, out)
            position = max(index for index, word in enumerate(words) if "=" not in word)
            words[position] = child
        elif element.name.startswith("n"):
            key = f"{path}.{element.name}"
            if key not in draws or any(word.lower().startswith("delvtrand") for word in words):
                raise DeckError(f"{key}: no draw, or a delvtrand of its own")
            words.append(f"delvtrand={draws[key]:.6g}")
        lines.append(" ".join(words))
    lines += cells[cell].lines + [f".ends {name}"]
    out.append("\n".join(lines))
    return name


def inline(cells, cell, path, nets, draws, out, skip=()):
    """Element lines of cell at the top level, ports mapped to nets and inner nets prefixed, leaving out the
    instances of the cells in skip."""
    ports = {port: nets[port] for port in cells[cell].ports}
    prefix = path.replace(".", "_") + "_"
    lines = []
    for element in cells[cell].elements:
        mapped = [node if node in netlist.GROUND else ports.get(node, prefix + node) for node in element.nodes]
        if element.name.startswith("x") and element.model in skip:
            continue
        words = element.line.split()
        head = [f"{words[0]}_{prefix.rstrip('_')}", *mapped]
        if element.name.startswith("x"):
            rest = [word for word in words[1 + len(mapped):] if "=" in word]
            lines.append(" ".join([*head, copy(cells, element.model, f"{path}.{element.name}", draws, out), *rest]))
        else:
            rest = words[1 + len(mapped):]
            if element.name.startswith("n") and draws:
                rest.append(f"delvtrand={draws[f'{path}.{element.name}']:.6g}")
            lines.append(" ".join([*head, *rest]))
    return lines


# ---- decks --------------------------------------------------------------------------------------

class Bench:
    """One corner's decks on one netlist, run in one folder."""

    # static code bits straight from their sources, in place of bench drivers
    ideal_codes = False

    def __init__(self, setting, text, folder):
        self.setting, self.text, self.folder = setting, text, Path(folder)
        self.cells, _ = netlist.read(text)
        self.decks = {}

    def deck(self, title, body, extra=()):
        split = next((index for index, line in enumerate(body) if line.lower().startswith(".control")), len(body))
        return "\n".join([f"* hohen-burst {title}", header(self.setting), self.text, *extra, bench_includes(),
                          f".param wirefac={self.setting['wirefac']}", *supplies(), *body[:split],
                          *self.top_wires(body, extra), *body[split:], ".end", ""])

    def top_wires(self, body, extra):
        """One wire load on every top-level net that reaches a lane cell and has none yet."""
        names = set(self.cells) | {line.split()[1].lower() for line in extra if line.lower().startswith(".subckt")}
        loaded, reached = set(), []
        for element in elements(body):
            if element.name.startswith(netlist.WIRE_PREFIX):
                loaded.add(element.nodes[0])
            elif element.name.startswith("x") and element.model in names:
                reached += [node for node in element.nodes if node not in netlist.GROUND]
        return netlist.wire_lines(list(dict.fromkeys(net for net in reached if net not in loaded)), prefix="top")

    def run(self, name, title, body, extra=(), figure=None):
        log = spice.run(self.deck(title, body, extra), self.folder, name)
        if figure:
            self.decks.setdefault(figure, []).append(f"{name}.sp")
        return log

    def table(self, name):
        return spice.read_table(self.folder / f"{name}.txt")

    def printed(self, log, name, wanted):
        found = spice.values(log)
        missing = [key for key in wanted if key not in found]
        if missing:
            raise DeckError(f"{name}: the run printed no {', '.join(missing)}")
        return {key: found[key] for key in wanted}

    # ---- shared pieces ----

    def chain(self, pdrst, pdhold):
        """Pad to limiter through the lane's own frontend, with the bias and static codes."""
        cells = self.cells
        bits = {f"D{index}": (DAC_ZERO >> index) & 1 for index in range(8)}
        lines = [*self.static(bits | {"IDLE": 0, "HALF": 0}),
                 instance(cells, "xbias", "bias", {"ibias": "ibias"}),
                 instance(cells, "xfe", "frontend", {"pad": "pad", "vtt": "vtt", "pdrst": pdrst, "pdhold": pdhold,
                                                     "outp": "subp", "outn": "subn"}
                          | {f"d{index}": f"d{index}" for index in range(8)}),
                 instance(cells, "xctle", "ctle", {"inp": "subp", "inn": "subn", "outp": "ctlp", "outn": "ctln"}),
                 instance(cells, "xlim", "limamp", {"inp": "ctlp", "inn": "ctln", "outp": "limp", "outn": "limn"})]
        lines.append(self.hold_nodeset())
        return lines

    def hold_nodeset(self):
        """The detectors' hold nodes and their partners near the dark level, without which the DC point in reset
        stalls."""
        nodes = list(self.hold_nodes().values())
        for element in self.cells["frontend"].elements:
            if element.model in ("pkdet_top", "pkdet_bot"):
                nodes += [f"xfe.{element.name}.{net}" for net in hold_partners(self.cells[element.model])]
        return ".nodeset " + " ".join(f"v({node})={DARK_LEVEL}" for node in nodes)

    def hold_nodes(self):
        """The detectors' hold nodes inside the frontend instance xfe."""
        cells = self.cells
        return {("top" if element.model == "pkdet_top" else "bottom"):
                f"xfe.{element.nodes[cells[element.model].ports.index('out')]}"
                for element in cells["frontend"].elements if element.model in ("pkdet_top", "pkdet_bot")}

    def hold_clamps(self, held, until=CLAMP_TIME):
        """Bench switches that hold both hold nodes at their dark values from time zero until the given time."""
        # Under uic the device-internal nodes start at zero, and their first step kicks the hold nodes up through
        # the tap followers' gate capacitance (about 0.4 V with 1024 fins). The trickle bleed of a settled reset
        # takes tens of ns to undo that, so the nodes are held until the kick is over.
        lines = [f"Vclamp_on clamp_on 0 PWL(0 1 {until:.4e} 1 {until + 10e-12:.4e} 0)",
                 ".model bench_clamp sw vt=0.5 vh=0.1 ron=10 roff=1e15"]
        for label, node in self.held_nets.items():
            lines += [f"Vclamp_{label} clamp_{label} 0 {held[f'{label}_held']:.6f}",
                      f"Sclamp_{label} {node} clamp_{label} clamp_on 0 bench_clamp"]
        return lines

    def slicer_pair(self, inp_even, inn_even, ckp, ckn, tag, code, inp_odd=None, inn_odd=None, demux=True):
        """Clock buffer, both slicers on their own phases at one trim code, each loaded by its demux."""
        cells = self.cells
        inp_odd, inn_odd = inp_odd or inp_even, inn_odd or inn_even
        even_code, odd_code = code if isinstance(code, tuple) else (code, code)
        trims = self.drivers({f"TE{index}": (even_code >> index) & 1 for index in range(5)}
                             | {f"TO{index}": (odd_code >> index) & 1 for index in range(5)}
                             | ({"LDCK": 0} if demux else {}), tag)
        lines = [*trims,
                 instance(cells, f"xclk{tag}", "clkbuf", {"ckp": ckp, "ckn": ckn, "cke": f"{tag}cke", "cko": f"{tag}cko",
                                                          "ckd": f"{tag}ckd"})]
        for side, clock_net, inp, inn, trim in (("e", f"{tag}cke", inp_even, inn_even, "te"),
                                                ("o", f"{tag}cko", inp_odd, inn_odd, "to")):
            lines.append(instance(cells, f"xs{side}{tag}", "slicer",
                                  {"inp": inp, "inn": inn, "ck": clock_net, "q": f"{tag}q{side}", "qb": f"{tag}q{side}b"}
                                  | {f"t{index}": f"{tag}{trim}{index}" for index in range(5)}))
            if not demux:
                continue
            lines.append(instance(cells, f"xd{side}{tag}", "demux8",
                                  {"d": f"{tag}q{side}", "ck": clock_net, "ldck": f"{tag}ldck"}
                                  | {f"q{index}": f"{tag}w{side}{index}" for index in range(8)}))
        # the divider's clock input stands in for clkdiv, which these decks leave out
        lines.append(f"Cdiv{tag} {tag}ckd 0 {{3f*cfac}}")
        return lines

    def drivers(self, codes, tag=""):
        """Static code bits, each from its own source through a bench driver, or from the source alone where the
        bench's codes are ideal."""
        lines = []
        for name, level in codes.items():
            net = f"{tag}{name.lower()}"
            if self.ideal_codes:
                lines.append(f"V{net}_src {net} 0 {{{'vdd' if level else '0'}}}")
            else:
                lines += [f"V{net}_src {net}_src 0 {{{'vdd' if level else '0'}}}",
                          f"x{net}_drv {net}_src {net} vddb 0 bench_buffer"]
        return lines

    def static(self, codes):
        return self.drivers(codes) if self.ideal_codes else static_inputs(codes)

    # ---- pad-referred DC figures ----

    def dark_point(self, name, draws=None, figure=None, start=None):
        """Held values, pad and limiter output at dark with the detectors in reset, on one DC point. start, the
        node voltages of another dark point, replaces the nodeset on the hold nodes."""
        extra, body = [], ["Vemf emf 0 0.35", "xtia emf tia_out tia", "xchannel tia_out pad channel",
                           *self.static({"PDRST": 1, "PDHOLD": 0})]
        body += self.held_chain(draws, extra, keep_detectors=True)
        if start:
            body = [line for line in body if not line.startswith(".nodeset")]
            body.append(".nodeset " + " ".join(f"v({node})={value:.6f}" for node, value in start.items()))
        body += [".control", "op", "let pad_dark = v(pad)", f"let top_held = v({self.held_nets['top']})",
                 f"let bottom_held = v({self.held_nets['bottom']})", "let lim_diff = v(limp) - v(limn)",
                 "let lim_cm = (v(limp) + v(limn))/2", "print pad_dark top_held bottom_held lim_diff lim_cm", "print all", ".endc"]
        try:
            log = self.run(name, "dark operating point, detectors in reset", body, extra, figure)
        except spice.SpiceError as error:
            raise DeckError(f"{name}: the DC operating point at dark failed ({error})") from None
        found = self.printed(log, name, ["pad_dark", "top_held", "bottom_held", "lim_diff", "lim_cm"])
        found["nodes"] = node_voltages({key.lower(): value for key, value in spice.values(log).items()
                                        if key not in found})
        return found

    def dark_settle(self, name, draws, nominal, gain, figure=None):
        """The same figures as dark_point for a mismatch sample, from a transient at dark that starts on the
        nominal operating point. The pad, both held values and the limiter output referred to the pad by gain must
        each move less than SETTLE_LIMIT over the last SETTLE_CHECK."""
        # The detectors' loops in reset make the operating point of some samples fail to converge, so each
        # sample settles in time from the nominal point instead, as the lane reaches its own reset state.
        extra, body = [], ["Vemf emf 0 0.35", "xtia emf tia_out tia", "xchannel tia_out pad channel",
                           *self.static({"PDRST": 1, "PDHOLD": 0})]
        body += [line for line in self.held_chain(draws, extra, keep_detectors=True) if not line.startswith(".nodeset")]
        body += self.hold_clamps(nominal)
        probes = {"pad_dark": "v(pad)", "top_held": f"v({self.held_nets['top']})",
                  "bottom_held": f"v({self.held_nets['bottom']})", "limp": "v(limp)", "limn": "v(limn)"}
        body += [".ic " + " ".join(f"v({node})={value:.6f}" for node, value in nominal["nodes"].items()),
                 f".tran 50p {SETTLE_TIME:.4e} 0 100p uic", ".control", "run", "set wr_singlescale", "set wr_vecnames",
                 f"wrdata {name}.txt {' '.join(probes.values())}", ".endc"]
        try:
            self.run(name, "dark settling, detectors in reset", body, extra, figure)
        except spice.SpiceError as error:
            raise DeckError(f"{name}: the settling run at dark failed ({error})") from None
        table = self.table(name)
        table["lim_diff"] = (table["v(limp)"] - table["v(limn)"]) / gain
        last, before = table["time"][-1], table["time"][-1] - SETTLE_CHECK
        found = {}
        # The limiter's common mode may still creep, so its outputs are judged as the difference alone.
        for key, probe in (probes | {"lim_diff": "lim_diff"}).items():
            end, earlier = measure.sample(table["time"], table[probe], [last, before])
            if key not in ("limp", "limn") and abs(end - earlier) > SETTLE_LIMIT:
                raise DeckError(f"{name}: {probe} still moves {1e3 * (end - earlier):.3g} mV in the last "
                                  f"{1e9 * SETTLE_CHECK:g} ns at dark")
            found[key] = float(end)
        found["lim_diff"] = found["limp"] - found["limn"]
        found["lim_cm"] = (found["limp"] + found["limn"]) / 2
        return found

    def held_chain(self, draws, extra, keep_detectors, top=None, bottom=None):
        """The frontend inlined at the top level (detectors kept, or replaced by sources at held values), with the
        CTLE and limiter, each transistor carrying its draw."""
        cells = self.cells
        bits = {f"D{index}": (DAC_ZERO >> index) & 1 for index in range(8)}
        nets = {"pad": "pad", "vtt": "vtt", "pdrst": "pdrst", "pdhold": "pdhold", "half": "half", "outp": "subp",
                "outn": "subn", "vbn": "vbn", "vbp": "vbp", "vdd": "vdd", "vss": "0"} | {f"d{i}": f"d{i}" for i in range(8)}
        missing = [port for port in cells["frontend"].ports if port not in nets]
        if missing:
            raise DeckError(f"no net for frontend port {', '.join(missing)}")
        skip = () if keep_detectors else ("pkdet_top", "pkdet_bot")
        lines = inline(cells, "frontend", "xfe", nets, draws, extra, skip)
        detectors = [(element.model, dict(zip(cells[element.model].ports, element.nodes)))
                     for element in cells["frontend"].elements if element.model in ("pkdet_top", "pkdet_bot")]
        if len(detectors) != 2:
            raise DeckError("the frontend must hold one pkdet_top and one pkdet_bot")
        self.held_nets = {}
        for model_name, ports in detectors:
            label = "top" if model_name == "pkdet_top" else "bottom"
            node = ports["out"]
            node = nets[node] if node in nets else f"xfe_{node}"
            self.held_nets[label] = node
            if not keep_detectors:
                lines.append(f"V{label} {node} 0 {(top if label == 'top' else bottom):.6f}")
        # The detectors' loops in reset stall the operating point unless their hold nodes start near the dark level.
        if keep_detectors:
            nodes = list(self.held_nets.values())
            for element in cells["frontend"].elements:
                if element.model in ("pkdet_top", "pkdet_bot"):
                    nodes += [f"{element.name}_xfe.{net}" for net in hold_partners(cells[element.model])]
            lines.append(".nodeset " + " ".join(f"v({node})={DARK_LEVEL}" for node in nodes))
        lines += [*self.static(bits | {"IDLE": 0, "HALF": 0}),
                  instance(cells, "xbias", "bias", {"ibias": "ibias"}),
                  self.copied_instance("xctle", "ctle", draws, extra,
                                       {"inp": "subp", "inn": "subn", "outp": "ctlp", "outn": "ctln"}),
                  self.copied_instance("xlim", "limamp", draws, extra,
                                       {"inp": "ctlp", "inn": "ctln", "outp": "limp", "outn": "limn"})]
        return lines

    def copied_instance(self, name, cell, draws, extra, nets):
        line = instance(self.cells, name, cell, nets)
        words = line.split()
        words[-1] = copy(self.cells, cell, name, draws, extra)
        return " ".join(words)

    def pad_sweep(self, name, held, codes, draws=None, figure=None, span=PAD_SPAN, step=PAD_STEP):
        """Limiter output against an ideal pad source, the detectors replaced by their held values, at each code."""
        extra = []
        centre = held["pad_dark"]
        body = ["Vpad pad 0 0.35", *self.held_chain(draws, extra, False, held["top_held"], held["bottom_held"])]
        if "nodes" in held:
            body.append(nodeset(held["nodes"], body))
        body += [".control", "set wr_singlescale", "set wr_vecnames"]
        for code in codes:
            for index in range(8):
                body.append(f"alter vd{index}_src dc = {self.setting['vdd'] * ((code >> index) & 1):.4f}")
            body += [f"dc Vpad {centre - span:.6f} {centre + span:.6f} {step:g}",
                     "let lim_diff = v(limp) - v(limn)", f"wrdata {name}_{code}.txt lim_diff"]
        body.append(".endc")
        try:
            self.run(name, "pad sweep, detectors held", body, extra, figure)
        except spice.SpiceError as error:
            raise DeckError(f"{name}: the pad sweep failed ({error})") from None
        sweeps = {}
        for code in codes:
            table = self.table(f"{name}_{code}")
            sweep = table.get("v-sweep", next(iter(table.values())))
            sweeps[code] = (sweep, table["lim_diff"])
        return sweeps

    def staircase(self, steps, values, edge=10e-12):
        times, points = [0.0], [values[0]]
        for instant, previous, value in zip(steps[1:], values[:-1], values[1:]):
            times += [instant - edge / 2, instant + edge / 2]
            points += [previous, value]
        return pwl(times, points)

    def bias_start(self, held):
        nodes = {node: value for node, value in held["nodes"].items()
                 if node in ("vbn", "vbp", "ibias") or node.startswith("xbias.")}
        if "vbn" not in nodes:
            raise DeckError("the chain's operating point gave no VBN")
        return nodes

    def decisions(self, table, tag, side, name, instants):
        """The slicer's output at each pause, each read between 60 ps after its clock's last rising edge and the
        next edge."""
        vdd = self.setting["vdd"]
        edges = measure.crossings(table["time"], table[f"v({tag}ck{side})"], vdd / 2)
        found = []
        for instant in instants:
            earlier = edges[edges < instant]
            if len(earlier) == 0 or not 60e-12 < instant - earlier[-1] < 2 * UI - 10e-12:
                raise DeckError(f"{name}: slicer {tag}{side} is read too near its clock edge")
            level = measure.sample(table["time"], table[f"v({tag}q{side})"], [instant])[0]
            if 0.2 * vdd < level < 0.8 * vdd:
                raise DeckError(f"{name}: slicer {tag}{side} output is mid-rail when read")
            found.append(int(level > vdd / 2))
        return found

    def slicer_copy(self, line, draws, extra):
        words = line.split()
        if not draws or words[-1] != "slicer":
            return line
        words[-1] = copy(self.cells, "slicer", words[0], draws, extra)
        return " ".join(words)
