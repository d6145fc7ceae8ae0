"""LO core bench on either extraction: quad drive over PTRIM, limiter stage currents and supply drops at the tails."""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim as trim_bench  # noqa: E402

BenchError = trim_bench.BenchError

CELL = "zq_lo_core"
INSTANCE = "xlo"
# the core's pins in benches/lo_core.sp
PINS = {"vcc": "vcc", "gnd": "0", "vddl": "vddl"}
LIMITERS = ("xbufi", "xbufq")
STAGES = (1, 2, 3)
SIDES = ("a", "b")
CODES = range(16)
NOMINAL = 8


def base(node):
    """The schematic net a piece of an extracted net belongs to."""
    return node.split("__")[0]


def read_core(path):
    """Element lines of the core's subcircuit in the extracted netlist, continuations joined."""
    lines, inside = [], False
    for raw in Path(path).read_text().lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0] == ".subckt" and words[1] == CELL:
            inside = True
        elif words[0] == ".ends" and inside:
            return lines
        elif inside:
            lines.append(line)
    raise BenchError(f"{path}: no complete subcircuit {CELL}")


def find_probes(lines):
    """Tail sources, load resistor heads and HBTs of every limiter stage, from the extracted netlist."""
    tails = {(limiter, stage, side): [] for limiter in LIMITERS for stage in STAGES for side in SIDES}
    heads = {(limiter, stage): [] for limiter in LIMITERS for stage in STAGES}
    hbts = {(limiter, stage, side): [] for limiter in LIMITERS for stage in STAGES for side in SIDES}
    resistors = 0
    for line in lines:
        words = line.split()
        name = words[0]
        plain = [word for word in words[1:] if "=" not in word]
        if name.startswith("r") and not name.startswith("rfloat"):
            resistors += 1
        if not name.startswith("x") or not plain:
            continue
        model = plain[-1]
        nets = plain[:-1]
        if model == "sg13_hv_nmos":
            drain, gate, source, _bulk = nets
            if base(gate) != "vbn":
                continue
            for emitter, ground in ((drain, source), (source, drain)):
                match = re.fullmatch(r"(xbuf[iq])_e([123])([ab])", base(emitter))
                if match and base(ground) == "gnd":
                    tails[match[1], int(match[2]), match[3]].append(ground)
        elif model == "rppd":
            ends = nets[:2]
            for top, bottom in (ends, ends[::-1]):
                match = re.fullmatch(r"(xbuf[iq])_t([123])", base(bottom))
                if match and base(top) == "vcc":
                    heads[match[1], int(match[2])].append(top)
        elif model == "npn13g2":
            match = re.fullmatch(r"(xbuf[iq])_e([123])([ab])", base(nets[2]))
            if match:
                hbts[match[1], int(match[2]), match[3]].append(name)
    for key, found in tails.items():
        if not found:
            raise BenchError(f"no tail finger of {key[0]} stage {key[1]}{key[2]} between its emitter and gnd")
    for key, found in heads.items():
        if len(found) != 1:
            raise BenchError(f"{len(found)} load resistors from vcc to {key[0]}_t{key[1]}, expected one")
    for key, found in hbts.items():
        if len(found) != 1:
            raise BenchError(f"{len(found)} HBTs on emitter {key[0]}_e{key[1]}{key[2]}, expected one")
    return tails, {key: found[0] for key, found in heads.items()}, {key: found[0] for key, found in hbts.items()}, \
        resistors


def node(piece):
    """A piece of the core's net as the bench names it: a pin, or an inner node of the instance."""
    return PINS.get(piece, f"{INSTANCE}.{piece}")


def circuit():
    """benches/lo_core.sp up to its control section, with the PTRIM word taken from a parameter."""
    source = ROOT / "benches" / "lo_core.sp"
    lines = source.read_text().splitlines()
    if ".control" not in lines:
        raise BenchError(f"{source}: no control section")
    body, replaced = [], 0
    for line in lines[1:lines.index(".control")]:
        words = line.split()
        if words and words[0] == ".save":
            continue
        if line.startswith("* PTRIM"):
            body += ["* PTRIM word from the ptrim parameter, static from t = 0",
                     ".param ptrim=8",
                     ".param b0='ptrim-2*floor(ptrim/2)' b1='floor(ptrim/2)-2*floor(ptrim/4)'",
                     ".param b2='floor(ptrim/4)-2*floor(ptrim/8)' b3='floor(ptrim/8)'"]
            continue
        match = re.fullmatch(r"(vpt([0-3]) ptrim\2 0) dc .*", line.strip())
        if match:
            body.append(f"{match[1]} dc {{vddl*b{match[2]}}}")
            replaced += 1
            continue
        body.append(line)
    if replaced != 4:
        raise BenchError(f"{source}: expected four PTRIM sources vpt0 to vpt3, found {replaced}")
    if not any(line.startswith(f"{INSTANCE} ") and line.split()[-1] == CELL for line in body):
        raise BenchError(f"{source}: no instance {INSTANCE} of {CELL}")
    return body


def current(name):
    return f"@q.{INSTANCE}.{name}.qnpn13g2[ic]"


def control(tails, heads, hbts):
    """The settled record of lo_core.sp at every code, and at code 8 the stage currents and drops."""
    statics = []
    for (limiter, stage, side), name in sorted(hbts.items()):
        statics += [f"let probe = {current(name)}",
                    "let average = mean(probe[first,last])",
                    f'echo "raw $code ic.{limiter}.{stage}.{side} = $&average"']
    for (limiter, stage), piece in sorted(heads.items()):
        if node(piece) != "vcc":
            statics += [f"let probe = v(vcc) - v({node(piece)})",
                        "let average = mean(probe[first,last])",
                        f'echo "raw $code vcc.{limiter}.{stage} = $&average"']
    for (limiter, stage, side), pieces in sorted(tails.items()):
        for index, piece in enumerate(pieces):
            if node(piece) != "0":
                statics += [f"let probe = v({node(piece)})",
                            "let average = mean(probe[first,last])",
                            f'echo "raw $code gnd.{limiter}.{stage}.{side}.{index} = $&average"']
    codes = " ".join(str(code) for code in CODES)
    return [
        ".control",
        f"foreach code {codes}",
        "  alterparam ptrim = $code",
        "  reset",
        "  let period = 1/24e9",
        "  let nsettle = 24",
        "  let nhalf = 4",
        "  let nstep = 64",
        "  let tstep = period/nstep",
        "  let tstop = (nsettle + 2*nhalf)*period",
        "  tran $&tstep $&tstop 0 $&tstep",
        "  linearize",
        "",
        "  * fundamentals over each half of the last eight periods",
        "  let vi = v(loip) - v(loin)",
        "  let vq = v(loqp) - v(loqn)",
        "  let npts = length(time)",
        "  let nrec = 2*nhalf*nstep",
        "  let first = npts - 1 - nrec",
        "  let last = npts - 2",
        "  let middle = first + nhalf*nstep",
        "  let w = 2*pi*24e9",
        "  let t = time[first,middle-1]",
        "  let ref = cos(w*t) - j(sin(w*t))",
        "  let zi1 = 2*mean(vi[first,middle-1]*ref)",
        "  let zq1 = 2*mean(vq[first,middle-1]*ref)",
        "  let t = time[middle,last]",
        "  let ref = cos(w*t) - j(sin(w*t))",
        "  let zi2 = 2*mean(vi[middle,last]*ref)",
        "  let zq2 = 2*mean(vq[middle,last]*ref)",
        "",
        "  * settle check of lo_core.sp at every code",
        "  let err1 = cph(zq1/zi1)*180/pi - 90",
        "  let err2 = cph(zq2/zi2)*180/pi - 90",
        "  let derr = abs(err2 - err1)",
        "  let di_db = abs(20*log10(mag(zi2)/mag(zi1)))",
        "  let dq_db = abs(20*log10(mag(zq2)/mag(zq1)))",
        '  echo "settle at code $code: quad error $&err1 and $&err2 deg, drive change $&di_db and $&dq_db dB"',
        "  if derr > 0.2",
        '    echo "rc_check: record not settled at code $code, quad error moved $&derr deg between halves"',
        "    quit 1",
        "  end",
        "  if di_db > 0.05",
        '    echo "rc_check: record not settled at code $code, I drive moved $&di_db dB between halves"',
        "    quit 1",
        "  end",
        "  if dq_db > 0.05",
        '    echo "rc_check: record not settled at code $code, Q drive moved $&dq_db dB between halves"',
        "    quit 1",
        "  end",
        "",
        "  let phase = cph((zq1 + zq2)/(zi1 + zi2))*180/pi",
        "  let drive_i = vecmax(abs(vi[first,last]))",
        "  let drive_q = vecmax(abs(vq[first,last]))",
        '  echo "raw $code phase = $&phase"',
        '  echo "raw $code drive_i = $&drive_i"',
        '  echo "raw $code drive_q = $&drive_q"',
        "",
        "  * stage currents and supply drops, means over the record",
        f"  if $code = {NOMINAL}",
        *[f"    {line}" for line in statics],
        "  end",
        "  destroy all",
        "end",
        ".endc",
        ".end",
        "",
    ]


def deck(header_path, netlist_path, tails, heads, hbts):
    saves = ["v(loip)", "v(loin)", "v(loqp)", "v(loqn)", "v(vcc)"]
    saves += [f"v({node(piece)})" for piece in heads.values() if node(piece) != "vcc"]
    saves += [f"v({node(piece)})" for pieces in tails.values() for piece in pieces if node(piece) != "0"]
    saves += [current(name) for name in hbts.values()]
    saves = list(dict.fromkeys(saves))
    lines = ["Zarquad LO core into its two quads: quad drive over PTRIM, stage currents and supply drops",
             f".include {header_path}", f".include {netlist_path}", *circuit()]
    lines += [".save " + " ".join(saves[start:start + 6]) for start in range(0, len(saves), 6)]
    return "\n".join(lines + ["", *control(tails, heads, hbts)])


def read_raw(output):
    # ngspice's echo drops the spaces around "=" after some words
    values = {}
    for match in re.finditer(r"^raw (\d+) ([^\s=]+)\s*=\s*(\S+)\s*$", output, re.M):
        key = (int(match[1]), match[2])
        if key in values:
            raise BenchError(f"code {key[0]}: {key[1]} printed twice")
        try:
            values[key] = float(match[3])
        except ValueError:
            raise BenchError(f"code {key[0]}: {key[1]} reads '{match[3]}'") from None
        if not math.isfinite(values[key]):
            raise BenchError(f"code {key[0]}: {key[1]} is {match[3]}")
    return values


def figures(values, tails, heads):
    def value(code, key):
        if (code, key) not in values:
            raise BenchError(f"code {code}: no {key} in the simulator's output")
        return values[code, key]

    # A piece that is the pin itself has no drop, and the bench prints none for it.
    def vcc_drop(limiter, stage):
        if node(heads[limiter, stage]) == "vcc":
            return 0.0
        return value(NOMINAL, f"vcc.{limiter}.{stage}")

    def ground_rise(limiter, stage, side):
        return max(0.0 if node(piece) == "0" else value(NOMINAL, f"gnd.{limiter}.{stage}.{side}.{index}")
                   for index, piece in enumerate(tails[limiter, stage, side]))

    # quadrature error as lo_core.sp takes it, from the angle of Q over I
    result = {"quad_err_deg": abs(value(NOMINAL, "phase") - 90),
              "drive_i_v": value(NOMINAL, "drive_i"),
              "drive_q_v": value(NOMINAL, "drive_q")}
    for code in CODES:
        result[f"iq_phase_deg_{code}"] = value(code, "phase")
    for limiter in LIMITERS:
        letter = limiter[-1]
        total = 0.0
        for stage in STAGES:
            stage_current = sum(value(NOMINAL, f"ic.{limiter}.{stage}.{side}") for side in SIDES)
            total += stage_current
            result[f"current_{letter}{stage}_ma"] = stage_current * 1e3
            result[f"vcc_drop_{letter}{stage}_mv"] = vcc_drop(limiter, stage) * 1e3
            for side in SIDES:
                result[f"gnd_rise_{letter}{stage}{side}_mv"] = ground_rise(limiter, stage, side) * 1e3
        result[f"current_{letter}_ma"] = total * 1e3
    return result


def main():
    folder, header_path, netlist_path = trim_bench.environment()
    tails, heads, hbts, resistors = find_probes(read_core(netlist_path))
    trim_bench.write_spiceinit(folder)
    output = trim_bench.run_deck(folder, "rc_check", deck(header_path, netlist_path, tails, heads, hbts))
    result = figures(read_raw(output), tails, heads)
    result["wire_resistors"] = resistors
    result["tail_fingers"] = sum(len(pieces) for pieces in tails.values())
    for name, number in result.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"rc_check: {error}")
