import math
import os
import re
import subprocess
import sys
import time
from collections import namedtuple
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait

REPOSITORY = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

Corner = namedtuple("Corner", "name section vdd temperature")
Device = namedtuple("Device", "name drain gate source body model parameters")
Cell = namedtuple("Cell", "name ports devices")
Delay = namedtuple("Delay", "run last code logic guard settled")

CORNERS = [
    Corner("tt_027C", "tt", 1.80, 27),
    Corner("ss_125C", "ss", 1.60, 125),
    Corner("ff_125C", "ff", 1.95, 125),
    Corner("ff_n40C", "ff", 1.95, -40),
    Corner("ss_n40C", "ss", 1.60, -40),
]
CODES = [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
PAIRS = ("A", "B", "CIN")

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
KEEPER = "sky130_fd_pr__pfet_01v8_hvt"

RAMP = 30e-12
OUTPUT_LOAD = 5e-15
WIRE_LOAD = 1e-15
NODE_LIMIT = 0.20
RATIO_LIMIT = 1.15
PARALLEL_RUNS = 2

EMITTER = (
    "lappend auto_path tcl; package require omdcvs; "
    "puts [omdcvs::cdl::subcircuit fa 1]; puts [omdcvs::cdl::subcircuit hs 1]\n"
)
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
NGSPICE_ERROR = re.compile(r"\berror\b|\bfatal\b|aborted|timestep too small", re.IGNORECASE)

# conditioning cycle first: EN high 0.5 to 2.5 ns, inputs valid 1.0 to 2.7 ns
ENABLE_A = [(0.5e-9, 1), (2.5e-9, 0), (3.5e-9, 1)]
EARLY_A = [(1.0e-9, 1), (2.7e-9, 0), (4.0e-9, 1)]
LAST_A = [(1.0e-9, 1), (2.7e-9, 0), (5.0e-9, 1)]
ENABLE_B = [(0.5e-9, 1), (2.5e-9, 0), (4.5e-9, 1)]
INPUTS_B = [(1.0e-9, 1), (2.7e-9, 0), (3.5e-9, 1)]
WINDOW_A = 4.8e-9
EARLY_WINDOW_A = 4.0e-9
WINDOW_B = 4.3e-9


class StudyError(Exception):
    pass


def code_label(code):
    return "%d%d%d" % code


def sum_of(code):
    return code[0] ^ code[1] ^ code[2]


def carry_of(code):
    return 1 if sum(code) >= 2 else 0


def depends_on(function, code, pair):
    index = PAIRS.index(pair)
    flipped = list(code)
    flipped[index] = 1 - flipped[index]
    return function(code) != function(tuple(flipped))


def rails(code):
    a, b, c = code
    return {"A": a, "A_N": 1 - a, "B": b, "B_N": 1 - b, "CIN": c, "CIN_N": 1 - c}


# cells from the emitter

def read_subcircuits(text):
    cells = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].upper()
        if keyword == ".SUBCKT":
            if current is not None or len(fields) < 3:
                raise StudyError("emitter line %d: unexpected .SUBCKT: %s" % (number, line.strip()))
            current = Cell(fields[1], fields[2:], [])
        elif keyword == ".ENDS":
            if current is None:
                raise StudyError("emitter line %d: .ENDS outside a subcircuit" % number)
            if current.name in cells:
                raise StudyError("the emitter wrote %s twice" % current.name)
            cells[current.name] = current
            current = None
        elif keyword.startswith("X") and current is not None:
            if len(fields) < 7 or not all("=" in field for field in fields[6:]):
                raise StudyError("emitter line %d: not a device: %s" % (number, line.strip()))
            if fields[5] not in (NFET, PFET, KEEPER):
                raise StudyError("emitter line %d: unknown model %s" % (number, fields[5]))
            current.devices.append(Device(fields[0], *fields[1:6], parameters=fields[6:]))
        else:
            raise StudyError("emitter line %d: not understood: %s" % (number, line.strip()))
    if current is not None:
        raise StudyError("the emitter left %s without .ENDS" % current.name)
    return cells


def emitted_cells():
    try:
        done = subprocess.run(["tclsh"], input=EMITTER, cwd=REPOSITORY, capture_output=True, text=True)
    except OSError as error:
        raise StudyError("cannot run tclsh: %s" % error)
    if done.returncode != 0:
        raise StudyError("the package's emitter failed: %s" % (done.stderr.strip() or "exit %d" % done.returncode))
    cells = read_subcircuits(done.stdout)
    for name in ("omdcvs_fa_1", "omdcvs_hs_1"):
        if name not in cells:
            raise StudyError("the emitter wrote no subcircuit %s" % name)
        if "VGND" not in cells[name].ports:
            raise StudyError("%s has no VGND port" % name)
    return cells["omdcvs_fa_1"], cells["omdcvs_hs_1"]


def keepers(cell):
    found = [device for device in cell.devices if device.model == KEEPER]
    if not found:
        raise StudyError("%s has no keeper (%s)" % (cell.name, KEEPER))
    return found


def holds(cell, keeper):
    found = [
        device for device in cell.devices
        if device.model == NFET and device.gate == keeper.gate and keeper.drain in (device.drain, device.source)
    ]
    if len(found) != 1:
        raise StudyError("%s: keeper %s has %d hold devices, not one" % (cell.name, keeper.name, len(found)))
    return found[0]


def dynamic_node(cell, output):
    found = [keeper.drain for keeper in keepers(cell) if keeper.gate == output]
    if len(found) != 1:
        raise StudyError("%s: %d keepers are gated by %s, not one" % (cell.name, len(found), output))
    return found[0]


def internal_nodes(cell):
    nodes = []
    for device in cell.devices:
        for node in (device.drain, device.gate, device.source, device.body):
            if node not in cell.ports and node not in nodes:
                nodes.append(node)
    return nodes


def subcircuit(cell, name, fight=False):
    off = set()
    if fight:
        for keeper in keepers(cell):
            off |= {keeper.name, holds(cell, keeper).name}
    lines = [".subckt %s %s" % (name, " ".join(cell.ports))]
    for device in cell.devices:
        gate = "VGND" if device.name in off else device.gate
        lines.append(" ".join([device.name, device.drain, gate, device.source, device.body, device.model] + device.parameters))
    for node in internal_nodes(cell):
        lines.append("Cwire_%s %s VGND %gf" % (node, node, WIRE_LOAD * 1e15))
    lines.append(".ends")
    return lines


def instance(name, cell, subcircuit_name, connections):
    unknown = set(connections) - set(cell.ports)
    if unknown:
        raise StudyError("%s has no port %s" % (cell.name, ", ".join(sorted(unknown))))
    missing = [port for port in cell.ports if port not in connections]
    if missing:
        raise StudyError("%s: no connection for %s" % (name, ", ".join(missing)))
    return "X%s %s %s" % (name, " ".join(connections[port] for port in cell.ports), subcircuit_name)


def supplies():
    return {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}


# decks

def pwl(name, node, edges, vdd, ramp=RAMP):
    points, level = ["0 0"], 0
    for at, value in edges:
        if value != level:
            points += ["%.4gn %.3f" % (at * 1e9, level * vdd), "%.4gn %.3f" % ((at + ramp) * 1e9, value * vdd)]
            level = value
    return "%s %s 0 pwl(%s)" % (name, node, " ".join(points))


def deck_head(title, corner, library):
    return [
        "%s, %s" % (title, corner.name),
        ".lib %s %s" % (library, corner.section),
        ".temp %g" % corner.temperature,
        ".include cells.sp",
        "Vpower vpwr 0 %.2f" % corner.vdd,
    ]


def fight_deck(corner, library, fa, hs):
    lines = deck_head("keeper fight, keeper and hold gates at 0 V, EN high", corner, library)
    lines.append("Venable en 0 %.2f" % corner.vdd)
    probes = []
    for code in CODES:
        label = code_label(code)
        connections = {pin: "vpwr" if high else "0" for pin, high in rails(code).items()}
        connections.update(supplies(), EN="en", SUM="sum" + label, SUM_N="sum_n" + label,
                           COUT="cout" + label, COUT_N="cout_n" + label)
        lines.append(instance("fa" + label, fa, "fa_fight", connections))
        for output, rising in (("sum", "SUM" if sum_of(code) else "SUM_N"), ("carry", "COUT" if carry_of(code) else "COUT_N")):
            node = dynamic_node(fa, rising)
            probes.append(("fight_fa_%s_%s" % (label, output), "xfa%s.%s" % (label, node), "fa", "%s %s" % (label, node)))

    hs_keepers = keepers(hs)
    if len(hs_keepers) != 1:
        raise StudyError("%s has %d keepers, not one" % (hs.name, len(hs_keepers)))
    for label, high, low in (("i", "I", "I_N"), ("i_n", "I_N", "I")):
        connections = dict(supplies(), EN="en", RESET="0", AO="guard_" + label)
        connections.update({high: "vpwr", low: "0"})
        lines.append(instance("hs_" + label, hs, "hs_fight", connections))
        probes.append(("fight_hs_" + label, "xhs_%s.%s" % (label, hs_keepers[0].drain), "hs", "%s high" % high))

    lines += [".control", "op"]
    lines += ['echo "%s = $&v(%s)"' % (name, node.lower()) for name, node, cell, where in probes]
    lines += [".endc", ".end"]
    return lines, [(name, cell, where) for name, node, cell, where in probes]


def measure(name, trigger, window, target, edge, target_window, vdd):
    return ".meas tran %s TRIG v(%s) VAL=%.3f TD=%.2fn RISE=1 TARG v(%s) VAL=%.3f TD=%.2fn %s=1" % (
        name, trigger, vdd / 2, window * 1e9, target, vdd / 2, target_window * 1e9, edge)


def margin_deck(corner, library, fa, hs, run, last):
    vdd = corner.vdd
    if run == "A":
        lines = deck_head("margin run A, %s last, EN high" % last, corner, library)
        lines.append(pwl("Venable", "enable", ENABLE_A, vdd))
        lines.append(pwl("Vearly", "early", EARLY_A, vdd))
        lines.append(pwl("Vlast", "last", LAST_A, vdd))
        trigger, window = "last", WINDOW_A
    else:
        lines = deck_head("margin run B, inputs valid in precharge, EN rising", corner, library)
        lines.append(pwl("Venable", "enable", ENABLE_B, vdd))
        lines.append(pwl("Vinputs", "inputs", INPUTS_B, vdd))
        trigger, window = "enable", WINDOW_B
    measures, names = [], []
    for code in CODES:
        label = code_label(code)
        high = rails(code)
        if run == "A":
            source = {pin: "last" if pin.replace("_N", "") == last else "early" for pin in high}
        else:
            source = {pin: "inputs" for pin in high}
        inputs = {pin: source[pin] if high[pin] else "0" for pin in high}
        outputs = {"SUM": "sum" + label, "SUM_N": "sum_n" + label, "COUT": "cout" + label, "COUT_N": "cout_n" + label}
        lines.append(instance("fa" + label, fa, "omdcvs_fa_1", dict(inputs, EN="enable", **outputs, **supplies())))
        guard = "guard" + label
        lines.append(instance("hs" + label, hs, "omdcvs_hs_1", dict(
            supplies(), I=inputs[last], I_N=inputs[last + "_N"], EN="enable", RESET="0", AO=guard)))
        for node in list(outputs.values()) + [guard]:
            lines.append("Cload_%s %s 0 %gf" % (node, node, OUTPUT_LOAD * 1e15))

        # an output that does not depend on the last pair may settle before it
        # arrives (the carry with CIN last and A equal to B), so its window opens
        # at the early edge and its delay may come out negative
        for output, function in (("sum", sum_of), ("carry", carry_of)):
            rising = outputs[{"sum": "SUM", "carry": "COUT"}[output] + ("" if function(code) else "_N")]
            target_window = window if run == "B" or depends_on(function, code, last) else EARLY_WINDOW_A
            name = "delay_%s_%s" % (output, label)
            measures.append(measure(name, trigger, window, rising, "RISE", target_window, vdd))
            names.append(name)
        name = "delay_guard_%s" % label
        measures.append(measure(name, trigger, window, guard, "FALL", window, vdd))
        names.append(name)
    lines += measures
    lines += [".option reltol=1e-4", ".tran 1p 7n 0 2p", ".end"]
    return lines, names


# runs

def run_deck(folder, name, lines):
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as output:
        output.write("\n".join(lines) + "\n")
    if os.path.exists(log):
        os.remove(log)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT)
    except OSError as error:
        raise StudyError("cannot run ngspice: %s" % error)
    if not os.path.exists(log) or os.path.getsize(log) == 0:
        raise StudyError("%s: ngspice wrote no output" % log)
    with open(log) as output:
        text = output.read()
    for line in text.splitlines():
        if NGSPICE_ERROR.search(line):
            raise StudyError("%s: ngspice reported: %s" % (log, line.strip()))
    if done.returncode != 0:
        raise StudyError("%s: ngspice exited with %d" % (log, done.returncode))
    return text


def run_pool(decks, workers):
    texts = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_deck, folder, name, lines): (folder, name) for folder, name, lines in decks}
        finished, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        for future in finished:
            if future.exception() is not None:
                raise future.exception()
            texts[futures[future]] = future.result()
    return texts


def run_all(folder, decks):
    texts = run_pool([(folder, name, lines) for name, lines in decks], PARALLEL_RUNS)
    return {name: text for (_, name), text in texts.items()}


# results

def read_results(text, names, source):
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in text.splitlines():
        fields = line.replace("=", " = ", 1).split()
        if not fields or fields[0].lower() not in wanted:
            continue
        name = wanted[fields[0].lower()]
        if name in found:
            raise StudyError("%s: result %s appears twice" % (source, name))
        try:
            if fields[1] != "=":
                raise ValueError
            value = float(fields[2])
            if not math.isfinite(value):
                raise ValueError
        except (IndexError, ValueError):
            raise StudyError("%s: result %s is not a number: %s" % (source, name, line.strip()))
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError("%s: no result line for %s" % (source, ", ".join(missing)))
    return found


def fight_worst(nodes):
    return max(nodes, key=lambda node: node[1])


def ratio(delay):
    return delay.guard / delay.logic


def margin_worst(delays):
    return min(delays, key=ratio)


def node_met(volts, vdd):
    return volts < NODE_LIMIT * vdd


def ratio_met(value):
    return value >= RATIO_LIMIT


def fight_figures(values, probes, corner, source):
    nodes = {"fa": [], "hs": []}
    for name, cell, where in probes:
        volts = values[name]
        if volts < -0.1 * corner.vdd or volts > 1.1 * corner.vdd:
            raise StudyError("%s: %s at %.4g V, outside the rails" % (source, name, volts))
        nodes[cell].append((where, volts))
    return fight_worst(nodes["fa"]), fight_worst(nodes["hs"])


def margin_delays(values, run, last, source):
    delays = []
    for code in CODES:
        label = code_label(code)
        logic = {"sum": values["delay_sum_%s" % label]}
        carry = values["delay_carry_%s" % label]
        settled = run == "A" and not depends_on(carry_of, code, last) and carry <= 0
        if not settled:
            logic["carry"] = carry
        guard = values["delay_guard_%s" % label]
        for output, value in list(logic.items()) + [("guard", guard)]:
            if value <= 0:
                raise StudyError("%s: code %s has a %s delay of %.4g s, not after the edge" % (source, label, output, value))
        delays.append(Delay(run, last if run == "A" else "EN", label, max(logic.values()), guard, settled))
    return delays


# report

def verdict(met):
    return "met" if met else "NOT MET"


def settled_notes(figures):
    corners = {}
    for corner in CORNERS:
        for delay in figures[corner.name]["A"]:
            if delay.settled:
                corners.setdefault((delay.last, delay.code), []).append(corner.name)
    groups = {}
    for (last, code), names in corners.items():
        groups.setdefault((last, tuple(names)), []).append(code)
    notes = []
    for (last, names), labels in groups.items():
        where = "every corner" if len(names) == len(CORNERS) else " ".join(names)
        notes.append("run A, %s last, codes %s: the carry settles before %s arrives and only the sum counts (%s)"
                     % (last, " ".join(labels), last, where))
    return notes


def report(figures, library, seconds, runs):
    lines = [
        "omdcvs_fa_1 and omdcvs_hs_1 sizing study, schematic level",
        "cells from omdcvs::cdl::subcircuit fa 1 and hs 1; models %s" % library,
        "loads %g fF on each output and %g fF on each internal node; ramps %.0f ps; delays between 50 %% points"
        % (OUTPUT_LOAD * 1e15, WIRE_LOAD * 1e15, RAMP * 1e12),
        "code is A B CIN; ratio is hs_1's guarding delay over fa_1's logic delay, the later of SUM and COUT",
        "run A: the last pair rises with EN high and hs_1 watches it",
        "run B: inputs valid in precharge, EN rises, hs_1 watches CIN",
    ]
    lines += settled_notes(figures)
    lines += [
        "",
        "keeper fight, keeper fully on, worst node that a tree pulls down",
        "%-9s %-7s %-28s %s" % ("corner", "VDD", "fa_1", "hs_1"),
    ]
    for corner in CORNERS:
        (fa_where, fa_volts), (hs_where, hs_volts) = figures[corner.name]["fight"]
        lines.append("%-9s %-7s %-28s %s" % (
            corner.name, "%.2f V" % corner.vdd,
            "%.3f V  %4.1f %%  %s" % (fa_volts, 100 * fa_volts / corner.vdd, fa_where),
            "%.3f V  %4.1f %%  %s" % (hs_volts, 100 * hs_volts / corner.vdd, hs_where)))

    lines += ["", "margin, worst code", "%-9s %-6s %-5s %-5s %-9s %-9s  %-6s %-5s %-5s %-9s %s" % (
        "corner", "run A", "code", "last", "logic", "guard", "run B", "code", "last", "logic", "guard")]
    for corner in CORNERS:
        row = [corner.name]
        for run in "AB":
            worst = margin_worst(figures[corner.name][run])
            row += ["%.3f" % ratio(worst), worst.code, worst.last,
                    "%.0f ps" % (worst.logic * 1e12), "%.0f ps" % (worst.guard * 1e12)]
        lines.append("%-9s %-6s %-5s %-5s %-9s %-9s  %-6s %-5s %-5s %-9s %s" % tuple(row))

    lines += ["", "run A, worst code for each last pair", "%-9s %-12s %-12s %s" % ("corner", "A last", "B last", "CIN last")]
    for corner in CORNERS:
        row = [corner.name]
        for last in PAIRS:
            worst = margin_worst([delay for delay in figures[corner.name]["A"] if delay.last == last])
            row.append("%.3f  %s" % (ratio(worst), worst.code))
        lines.append("%-9s %-12s %-12s %s" % tuple(row))

    lines += [
        "",
        "limits",
        "keeper fight: node below %.0f %% of VDD" % (NODE_LIMIT * 100),
        "margin: ratio at least %.2f" % RATIO_LIMIT,
        "%-9s %-12s %-12s %-9s %s" % ("corner", "fight fa_1", "fight hs_1", "run A", "run B"),
    ]
    for corner in CORNERS:
        figure = figures[corner.name]
        (_, fa_volts), (_, hs_volts) = figure["fight"]
        lines.append("%-9s %-12s %-12s %-9s %s" % (
            corner.name, verdict(node_met(fa_volts, corner.vdd)), verdict(node_met(hs_volts, corner.vdd)),
            verdict(ratio_met(ratio(margin_worst(figure["A"])))), verdict(ratio_met(ratio(margin_worst(figure["B"]))))))

    lines += ["", "%d ngspice runs in %.0f s, at most %d at once with one thread each, on a machine of %d cores"
              % (runs, seconds, PARALLEL_RUNS, os.cpu_count() or 0)]
    return "\n".join(lines)


# the run folder, the candidates named after it or else all, and the models
def chosen_candidates(arguments, candidates, script):
    if len(arguments) < 2:
        raise StudyError("usage: %s run-folder [candidate ...]" % script)
    folder = os.path.abspath(arguments[1])
    chosen = arguments[2:]
    names = [candidate.name for candidate in candidates]
    unknown = [name for name in chosen if name not in names]
    if unknown:
        raise StudyError("no candidate %s; the candidates are %s" % (", ".join(unknown), " ".join(names)))
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(library):
        raise StudyError("no model library %s" % library)
    return folder, [candidate for candidate in candidates if not chosen or candidate.name in chosen], library


def main(arguments):
    if len(arguments) > 2:
        raise StudyError("usage: study.py [run folder]")
    folder = os.path.abspath(arguments[1] if len(arguments) == 2 else os.path.join(REPOSITORY, "build", "sizing"))
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(library):
        raise StudyError("no model library %s" % library)
    started = time.monotonic()

    # cells
    fa, hs = emitted_cells()
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as output:
        output.write(SPICEINIT)
    with open(os.path.join(folder, "cells.sp"), "w") as output:
        for lines in (subcircuit(fa, "omdcvs_fa_1"), subcircuit(hs, "omdcvs_hs_1"),
                      subcircuit(fa, "fa_fight", fight=True), subcircuit(hs, "hs_fight", fight=True)):
            output.write("\n".join(lines) + "\n\n")

    # decks
    decks, expected = [], {}
    for corner in CORNERS:
        lines, probes = fight_deck(corner, library, fa, hs)
        decks.append(("fight_%s" % corner.name, lines))
        expected["fight_%s" % corner.name] = (corner, None, probes, [name for name, cell, where in probes])
        for run, last in [("A", pair) for pair in PAIRS] + [("B", "CIN")]:
            name = "run_a_%s_last_%s" % (last.lower(), corner.name) if run == "A" else "run_b_%s" % corner.name
            lines, names = margin_deck(corner, library, fa, hs, run, last)
            decks.append((name, lines))
            expected[name] = (corner, run, last, names)
    texts = run_all(folder, decks)

    # figures
    figures = {corner.name: {"A": [], "B": []} for corner in CORNERS}
    for name, lines in decks:
        corner, run, detail, names = expected[name]
        source = os.path.join(folder, name + ".log")
        values = read_results(texts[name], names, source)
        if run is None:
            figures[corner.name]["fight"] = fight_figures(values, detail, corner, source)
        else:
            figures[corner.name][run] += margin_delays(values, run, detail, source)

    print(report(figures, library, time.monotonic() - started, len(decks)))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except StudyError as error:
        sys.stderr.write("study.py: %s\n" % error)
        sys.exit(1)
