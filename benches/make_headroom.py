"""Write benches/headroom.sp from the cells and the drawn core's extracted netlist: every HBT and MOS of the macro, flattened."""
import itertools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "zq_mixer"
TOP_INSTANCE = "xdut"
TOP_NETS = ("vcc vddl 0 lop lon rfp rfn ibias ifip ifin ifqp ifqn "
            "ptrim0 ptrim1 ptrim2 ptrim3 gtrim0 gtrim1 gtrim2 gtrim3").split()
HBT = {"npn13g2"}
MOS_HV = {"sg13_hv_nmos", "sg13_hv_pmos"}
MOS_LV = {"sg13_lv_nmos", "sg13_lv_pmos"}
# Drawn cells are simulated from their flat extracted netlist, where an inner net x1/n is x1_n.
DRAWN = {"zq_lo_core"}
CODES = [(8, 8), (0, 0), (15, 15), (0, 15), (15, 0)]
WINDOW = ("1n", "6n")
# PTRIM changes with the LO running, every bit at once, for benches/trim_step.sp
STEPS = [(15, 0), (0, 15)]
STEP_AT, STEP_EDGE = "2n", "50p"
SWINGS = (("xdut.loip", "xdut.loin", "lo_drive_min_v", "lo_drive_max_v"),
          ("xdut.loqp", "xdut.loqn", "lo_drive_min_v", "lo_drive_max_v"),
          ("xdut.xlo.fip", "xdut.xlo.fin", "lim_in_min_v", "lim_in_max_v"),
          ("xdut.xlo.fqp", "xdut.xlo.fqn", "lim_in_min_v", "lim_in_max_v"))
FIGURES = ("vce_max_v", "vce_min_v", "vbc_max_v", "mos_hv_max_v", "mos_lv_max_v",
           "lo_drive_min_v", "lo_drive_max_v", "lim_in_min_v", "lim_in_max_v")


def read_cells(folder):
    """Subcircuit name to (ports, instance lines), from every cell file."""
    cells = {}
    for path in sorted(folder.glob("*.spice")):
        lines = []
        for raw in path.read_text().lower().splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                name = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                cells[name] = (ports, [])
            elif words[0] == ".ends":
                name = None
            elif name and words[0].startswith("x"):
                cells[name][1].append(words)
    return cells


def instance_parts(words):
    """Nets and subcircuit of an instance line, parameters dropped."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1]


def flatten(cells, cell, path, nets, devices, flat=None):
    """flat is the path of the drawn cell we are in and the inner prefix of its net names."""
    ports, instances = cells[cell]
    if len(ports) != len(nets):
        sys.exit(f"{path}: {cell} has {len(ports)} ports but {len(nets)} nets")
    mapping = dict(zip(ports, nets))

    def net(name):
        if name in ("0", "gnd!"):
            return "0"
        if name in mapping:
            return mapping[name]
        if flat:
            return f"{flat[0]}.{flat[1]}_{name}" if flat[1] else f"{flat[0]}.{name}"
        return f"{path}.{name}"

    for words in instances:
        connections, kind = instance_parts(words)
        here = f"{path}.{words[0]}"
        if kind in HBT or kind in MOS_HV or kind in MOS_LV:
            devices.append((kind, here, [net(name) for name in connections[:4]]))
        elif kind in cells:
            if flat:
                inner = (flat[0], f"{flat[1]}_{words[0]}" if flat[1] else words[0])
            else:
                inner = (here, "") if kind in DRAWN else None
            flatten(cells, kind, here, [net(name) for name in connections], devices, inner)


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def difference(a, b):
    return f"{voltage(a)}-{voltage(b)}"


def extracted_nets(path):
    """Net names of the drawn core's extracted netlist, from signoff extract."""
    if not path.is_file():
        sys.exit(f"no {path}; run 'signoff extract signoff/zq_lo_core.toml zq_lo_core' first")
    nets = set()
    for line in path.read_text().lower().splitlines():
        words = line.split()
        if words and (words[0].startswith(("x", "c", ".subckt"))):
            nets.update(word for word in words[1:] if "=" not in word)
    return nets


def build(devices, named, title, harness, runs):
    """named tells whether a node can be probed; a figure whose devices can't all be probed is not printed.

    runs holds a comment and the control lines that set each run's codes."""
    blind = {kind: [item for item in devices if item[0] in kinds and not all(named(node) for node in item[2])]
             for kind, kinds in (("hbt", HBT), ("hv", MOS_HV), ("lv", MOS_LV))}
    devices = [item for item in devices if all(named(node) for node in item[2])]
    hbts = [item for item in devices if item[0] in HBT]
    mos_hv = [item for item in devices if item[0] in MOS_HV]
    mos_lv = [item for item in devices if item[0] in MOS_LV]
    withheld = {"vce_max_v": blind["hbt"], "vce_min_v": blind["hbt"], "vbc_max_v": blind["hbt"],
                "mos_hv_max_v": blind["hv"], "mos_lv_max_v": blind["lv"]}
    nodes = sorted({node for _, _, terminals in devices for node in terminals if node != "0"})
    lines = [title, "* Generated by benches/make_headroom.py from the cells; do not edit.",
             ".include cells/zq_mixer.spice", *harness, ".param prf_dbm=-18"]
    probes = sorted(set(nodes) | {node for swing in SWINGS for node in swing[:2]})
    for chunk in range(0, len(probes), 8):
        lines.append(".save " + " ".join(f"v({node})" for node in probes[chunk:chunk + 8]))
    lines += ["", ".control"]
    start, stop = WINDOW
    for comment, setting in runs:
        lines += ["", f"* {comment}", *setting,
                  "reset", f"tran 1p {stop} 0 2p", "let window = time ge " + _seconds(start),
                  "let vce_max_v = 0", "let vce_min_v = 10", "let vbc_max_v = -10", "let mos_hv_max_v = 0",
                  "let mos_lv_max_v = 0", "let lo_drive_min_v = 10", "let lo_drive_max_v = 0",
                  "let lim_in_min_v = 10", "let lim_in_max_v = 0"]
        for _, name, (collector, base, emitter, _bulk) in hbts:
            lines += _keep("vce_max_v", ">", f"vecmax(({difference(collector, emitter)})*window)")
            lines += _keep("vce_min_v", "<", f"vecmin(({difference(collector, emitter)})*window + 10*(1-window))")
            lines += _keep("vbc_max_v", ">", f"vecmax(({difference(base, collector)})*window - 10*(1-window))")
        for group, target in ((mos_hv, "mos_hv_max_v"), (mos_lv, "mos_lv_max_v")):
            for _, name, terminals in group:
                for a, b in itertools.combinations(terminals, 2):
                    if a != b:
                        lines += _keep(target, ">", f"vecmax(abs({difference(a, b)})*window)")
        for positive, negative, low, high in SWINGS:
            lines.append(f"let vd = {difference(positive, negative)}")
            lines.append("let swing = 0")
            lines.append(f"meas tran swing pp vd from={start} to={stop}")
            lines.append("if swing <= 0")
            lines.append(f'  echo "headroom: no LO swing between {positive} and {negative}"')
            lines.append("  quit 1")
            lines.append("end")
            lines += _keep(low, "<", "swing/2")
            lines += _keep(high, ">", "swing/2")
        for figure in FIGURES:
            if withheld.get(figure):
                lines.append(f'echo "note: {figure} withheld, {len(withheld[figure])} devices have nets the extraction leaves unnamed"')
            else:
                lines.append(f'echo "{figure} = $&{figure}"')
        lines.append("let swing = 0")
        lines.append("destroy all")
    lines += [f'echo "hbt_count = {len(hbts)}"', f'echo "mos_hv_count = {len(mos_hv)}"',
              f'echo "mos_lv_count = {len(mos_lv)}"', ".endc", ".end", ""]
    return "\n".join(lines)


def _keep(target, sense, expression):
    return [f"let v = {expression}", f"if v {sense} {target}", f"  let {target} = v", "end"]


def _seconds(text):
    return str(float(text[:-1]) * {"n": 1e-9, "p": 1e-12}[text[-1]])


def main():
    cells = read_cells(ROOT / "cells")
    if TOP not in cells:
        sys.exit(f"no {TOP} among the cells")
    devices = []
    flatten(cells, TOP, TOP_INSTANCE, TOP_NETS, devices)
    if not devices:
        sys.exit("no devices found under the top cell")
    nets = extracted_nets(ROOT / "build" / "extracted" / "zq_lo_core.spice") if DRAWN else set()

    def named(node):
        # A drawn core's inner net is in its extracted netlist only where the extraction named it.
        if node.startswith(f"{TOP_INSTANCE}.xlo.") and DRAWN:
            return node.split(".", 2)[2] in nets
        return True

    runs = [(f"PTRIM {ptrim}, GTRIM {gtrim}", [f"alterparam ptrim = {ptrim}", f"alterparam gtrim = {gtrim}"])
            for ptrim, gtrim in CODES]
    title = "Zarquad headroom: HBT Vce and Vbc, MOS terminal voltages, LO drive, over trim codes"
    write("headroom.sp", build(devices, named, title, [".include benches/harness.inc"], runs), devices)

    runs = [(f"PTRIM {first} to {second} at {STEP_AT}", [f"alterparam ptrim = {first}", f"alterparam pnext = {second}"])
            for first, second in STEPS]
    title = "Zarquad trim step: HBT and MOS terminal voltages while PTRIM changes with the LO running"
    write("trim_step.sp", build(devices, named, title, stepped_harness(), runs), devices)


def write(name, text, devices):
    target = ROOT / "benches" / name
    target.write_text(text)
    print(f"{target.relative_to(ROOT)}: {len(devices)} devices")


def stepped_harness():
    """The harness with PTRIM stepping from ptrim to pnext, every bit at once."""
    lines = (ROOT / "benches" / "harness.inc").read_text().splitlines()
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].startswith("vpt"):
            bit = words[0][3:]
            node = words[1]
            out.append(f"{words[0]} {node} 0 pwl(0 {{vddl*pb{bit}}} {STEP_AT} {{vddl*pb{bit}}} "
                       f"{{{_seconds(STEP_AT)}+{_seconds(STEP_EDGE)}}} {{vddl*nb{bit}}})")
        elif line.startswith("* trim words"):
            out += ["* trim words, PTRIM stepped while the LO runs",
                    ".param pnext=8",
                    ".param nb0='pnext-2*floor(pnext/2)' nb1='floor(pnext/2)-2*floor(pnext/4)'",
                    ".param nb2='floor(pnext/4)-2*floor(pnext/8)' nb3='floor(pnext/8)'"]
        else:
            out.append(line)
    if sum(line.startswith("vpt") for line in out) != 4:
        sys.exit("benches/harness.inc: expected four PTRIM sources vpt0 to vpt3")
    return out


if __name__ == "__main__":
    main()
