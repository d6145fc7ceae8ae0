"""Verilog-A model of the mixer: parameter fits from block runs, and runs of the model."""
import cmath
import concurrent.futures
import json
import math
import re
import subprocess
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from zarquad import iq, trim

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "zq_mixer.va"
HARNESS = ROOT / "benches" / "harness.inc"

LO_HZ = 24e9
IF_HZ = 200e6
WANTED_HZ = 24.2e9
IMAGE_HZ = 23.8e9
LOAD_OHM = 10e3
LOAD_F = 1e-12

# 0 dBm available from 100 ohm differential into the model's own 100 ohm
LO_PIN_V = math.sqrt(8 * 100 * 1e-3) / 2

# records: settling, then two IF periods, each sample the mean over one LO period
STEPS_PER_LO = 48
SETTLE_LO_PERIODS = 72
RECORD_LO_PERIODS = 240

TABLES = ("ptrim_deg", "ptrim_db", "gtrim_db", "gtrim_pole")
PORTS = ("vcc vddl gnd lop lon rfp rfn ibias ifip ifin ifqp ifqn "
         "ptrim0 ptrim1 ptrim2 ptrim3 gtrim0 gtrim1 gtrim2 gtrim3")
# A failed run can still leave a dump behind, so the log is searched as well as the exit code.
SIMULATOR_ERRORS = re.compile(r"^(error|.*fatal|.*timestep too small|.*singular matrix|.*aborted)", re.I | re.M)


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Parameters of model/zq_mixer.va at one corner.

    phase_error_deg and gain_error_db are the part's own imbalance at codes 8 on the LO and gain
    side, before the IF poles. The four tables hold one entry for each code, taken relative to
    code 8 except gtrim_pole, which is the Q channel's IF pole in Hz.
    """

    gm: float
    i_sat: float
    lo_gain: float
    r_if: float
    f_if: float
    r_out: float
    v_out: float
    phase_error_deg: float
    gain_error_db: float
    ptrim_deg: tuple
    ptrim_db: tuple
    gtrim_db: tuple
    gtrim_pole: tuple

    def __post_init__(self):
        for name in TABLES:
            values = getattr(self, name)
            if len(values) != len(trim.CODES):
                raise ValueError(f"{name} needs one entry for each of the 16 codes, not {len(values)}")
        values = [getattr(self, item.name) for item in fields(self) if item.name not in TABLES]
        values += [value for name in TABLES for value in getattr(self, name)]
        if any(not math.isfinite(value) for value in values):
            raise ValueError("a model parameter is not finite")
        for name in ("gm", "i_sat", "lo_gain", "r_if", "f_if", "r_out"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        if min(self.gtrim_pole) <= 0:
            raise ValueError("a Q channel pole must be positive")

    def values(self):
        """Every parameter as it is named in the Verilog-A source."""
        named = {item.name: getattr(self, item.name) for item in fields(self) if item.name not in TABLES}
        for name in TABLES:
            for code, value in enumerate(getattr(self, name)):
                named[f"{name}_{code}"] = value
        return named

    def save(self, path):
        named = {item.name: getattr(self, item.name) for item in fields(self)}
        Path(path).write_text(json.dumps(named, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        named = json.loads(Path(path).read_text())
        return cls(**{key: tuple(value) if key in TABLES else value for key, value in named.items()})

    def card(self, name="zq_mixer_model"):
        """A .model card for the compiled model, and a zq_mixer subcircuit that uses it."""
        lines = [f".model {name} zq_mixer"]
        lines += [f"+ {key}={value:.9g}" for key, value in self.values().items()]
        lines += [f".subckt zq_mixer {PORTS}", f"nmixer {PORTS} {name}", ".ends zq_mixer"]
        return "\n".join(lines) + "\n"

    def imbalance(self, ptrim=trim.NOMINAL, gtrim=trim.NOMINAL, frequency=IF_HZ):
        """Q lag behind I less 90 deg, and Q over I gain in dB, that the model gives at the IF."""
        pole_lag = math.degrees(math.atan(frequency / self.gtrim_pole[gtrim]) - math.atan(frequency / self.f_if))
        pole_gain = 20 * math.log10(math.hypot(1, frequency / self.f_if) / math.hypot(1, frequency / self.gtrim_pole[gtrim]))
        phase = self.phase_error_deg + self.ptrim_deg[ptrim] + pole_lag
        gain = self.gain_error_db + self.ptrim_db[ptrim] + self.gtrim_db[gtrim] + pole_gain
        return phase, gain

    def loaded(self, phase_error_deg, gain_error_db, frequency=IF_HZ):
        """The same part with the imbalance measured at codes 8 at the IF, as the trim procedure loads it."""
        phase, gain = self.imbalance(frequency=frequency)
        return replace(self, phase_error_deg=self.phase_error_deg + phase_error_deg - phase,
                       gain_error_db=self.gain_error_db + gain_error_db - gain)


def fundamental(x):
    """Fundamental amplitude of tanh(x cos t); it is x for small x and tends to 4/pi."""
    theta = (np.arange(720) + 0.5) * 2 * np.pi / 720
    x = np.asarray(x, dtype=float)
    return 2 * np.mean(np.tanh(np.multiply.outer(x, np.cos(theta))) * np.cos(theta), axis=-1)


def swing(conversion):
    """Argument x of tanh(x cos t) whose fundamental gives this conversion, IF current over RF current."""
    if not 0 < conversion < float(fundamental(1e3)) / 2:
        raise ValueError(f"a conversion of {conversion:.4g} lies outside what a limited LO gives (0 to 2/pi)")
    low, high = 0.0, 1e3
    for _ in range(100):
        middle = (low + high) / 2
        if fundamental(middle) / 2 < conversion:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_compression(amplitudes_v, currents_a, least_drop_db=0.3):
    """gm and i_sat of i = i_sat tanh(gm v / i_sat) through fundamental currents at rising RF amplitudes.

    The curve passes exactly through the smallest amplitude and fits the rest in dB. The sweep must
    compress by least_drop_db at its top, or i_sat is not determined.
    """
    amplitudes = np.asarray(amplitudes_v, dtype=float)
    currents = np.asarray(currents_a, dtype=float)
    if amplitudes.shape != currents.shape or amplitudes.ndim != 1 or len(amplitudes) < 3:
        raise ValueError("need a current for each of at least three RF amplitudes")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(currents))):
        raise ValueError("an amplitude or current is not finite")
    if np.any(amplitudes <= 0) or np.any(currents <= 0):
        raise ValueError("amplitudes and currents must be positive")
    if np.any(np.diff(amplitudes) <= 0):
        raise ValueError("RF amplitudes must rise")

    drop_db = 20 * math.log10(currents[0] / amplitudes[0] * amplitudes[-1] / currents[-1])
    if drop_db < least_drop_db:
        raise ValueError(f"the current is {drop_db:.2f} dB under linear at the top of the sweep, "
                         f"less than the {least_drop_db} dB a compression fit needs")

    def through_first(i_sat):
        ratio = currents[0] / i_sat
        if ratio >= float(fundamental(1e3)):
            return math.inf
        low, high = 0.0, 1e3
        for _ in range(100):
            middle = (low + high) / 2
            if fundamental(middle) < ratio:
                low = middle
            else:
                high = middle
        return (low + high) / 2 * i_sat / amplitudes[0]

    def misfit(log_i_sat):
        i_sat = math.exp(log_i_sat)
        gm = through_first(i_sat)
        if not math.isfinite(gm):
            return math.inf
        model = i_sat * fundamental(gm * amplitudes / i_sat)
        return float(np.sum(np.log(model / currents) ** 2))

    # coarse grid, then golden-section search about the best point
    top = currents[0] / amplitudes[0] * amplitudes[-1]
    grid = np.linspace(math.log(top / 100), math.log(top * 10), 200)
    best = int(np.argmin([misfit(value) for value in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if misfit(left) < misfit(right):
            high = right
        else:
            low = left
    i_sat = math.exp((low + high) / 2)
    return float(through_first(i_sat)), i_sat


def code_table(values, name, convert=float):
    """A table's 16 entries in code order, from a mapping of code to value."""
    codes = sorted(values)
    if codes != list(trim.CODES):
        missing = sorted(set(trim.CODES) - set(codes))
        extra = sorted(set(codes) - set(trim.CODES))
        raise ValueError(f"{name}: codes {missing} missing" + (f", codes {extra} unknown" if extra else ""))
    table = tuple(convert(values[code]) for code in trim.CODES)
    if any(not cmath.isfinite(value) for value in table):
        raise ValueError(f"{name} holds a value that is not finite")
    return table


def reversed_steps(table):
    """Codes whose step to the next code runs against the table's direction from code 0 to code 15."""
    direction = math.copysign(1.0, table[-1] - table[0])
    return [code for code in range(len(table) - 1) if (table[code + 1] - table[code]) * direction < 0]


def relative(table, code=trim.NOMINAL):
    return tuple(value - table[code] for value in table)


def load_admittance(frequency):
    return 1 / LOAD_OHM + 2j * math.pi * frequency * LOAD_F


def output_resistance(differential_impedance, frequency=IF_HZ):
    """Output resistance of one follower from the differential impedance seen at two loaded pins."""
    own = 1 / (2 / complex(differential_impedance) - load_admittance(frequency))
    if own.real <= 0:
        raise ValueError(f"output impedance {own:.4g} ohm has no positive resistance")
    return own.real


def open_circuit(response, r_out, frequency=IF_HZ):
    """Response at the open-circuit output behind r_out, from the response at the loaded pins."""
    return complex(response) * (1 + r_out * load_admittance(frequency))


def pole_fit(response, frequency=IF_HZ):
    """Resistance and pole of r / (1 + j f / pole) through one complex response at frequency."""
    response = complex(response)
    lag = -math.atan2(response.imag, response.real)
    if not 0 < lag < math.pi / 2:
        raise ValueError(f"a response lagging {math.degrees(lag):.2f} deg is no single pole")
    pole = frequency / math.tan(lag)
    return abs(response) * math.hypot(1, frequency / pole), pole


@dataclass(frozen=True)
class Transconductor:
    """RF pins to differential gm collector current: amplitudes at 24.2 GHz, and gm at the quad run's RF."""

    amplitudes_v: tuple
    currents_a: tuple
    gm_quad_rf: float


@dataclass(frozen=True)
class Quads:
    """LO core into its quads, quad output currents read at the IF for each PTRIM code."""

    phase_error_deg: dict
    gain_error_db: dict
    if_current_a: float
    rf_amplitude_v: float


@dataclass(frozen=True)
class Loads:
    """IF loads and followers at 200 MHz, transimpedance from the quad currents to the loaded pins."""

    i_channel: dict
    q_channel: dict
    output_impedance: complex
    pin_dc_v: float


def fit(transconductor, quads, loads):
    """Model parameters from the three block runs of one corner."""
    gm, i_sat = fit_compression(transconductor.amplitudes_v, transconductor.currents_a)

    # LO limiting whose fundamental gives the quads' conversion
    conversion = quads.if_current_a / (transconductor.gm_quad_rf * quads.rf_amplitude_v)

    ptrim_phase = code_table(quads.phase_error_deg, "PTRIM phase")
    ptrim_gain = code_table(quads.gain_error_db, "PTRIM gain")

    # I channel at GTRIM 8, and the Q channel as the measured Q over I ratio on it
    r_out = output_resistance(loads.output_impedance)
    i_channel = code_table(loads.i_channel, "GTRIM I channel", complex)
    q_channel = code_table(loads.q_channel, "GTRIM Q channel", complex)
    i_open = open_circuit(i_channel[trim.NOMINAL], r_out)
    r_if, f_if = pole_fit(i_open)
    q_poles, q_resistances = [], []
    for code in trim.CODES:
        resistance, pole = pole_fit(q_channel[code] / i_channel[code] * i_open)
        q_resistances.append(resistance)
        q_poles.append(pole)
    gtrim_gain = [20 * math.log10(value / q_resistances[trim.NOMINAL]) for value in q_resistances]

    return Parameters(
        gm=gm, i_sat=i_sat,
        lo_gain=swing(conversion) / LO_PIN_V,
        r_if=r_if, f_if=f_if, r_out=r_out,
        v_out=loads.pin_dc_v * (1 + r_out / LOAD_OHM),
        phase_error_deg=ptrim_phase[trim.NOMINAL],
        gain_error_db=ptrim_gain[trim.NOMINAL] + 20 * math.log10(q_resistances[trim.NOMINAL] / r_if),
        ptrim_deg=relative(ptrim_phase), ptrim_db=relative(ptrim_gain),
        gtrim_db=tuple(gtrim_gain), gtrim_pole=tuple(q_poles))


def compile_model(folder):
    """Compile model/zq_mixer.va with OpenVAF into folder, and set the folder up for model runs."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "zq_mixer.osdi"
    try:
        result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, check=False)
    except FileNotFoundError:
        raise ModelError("openvaf is not on PATH") from None
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {SOURCE}; see {folder / 'openvaf.log'}")
    lines = ["set num_threads=1", f"osdi {target}", f"setcs sourcepath = ( $sourcepath {ROOT} )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return target


def deck(parameters, ptrim, gtrim, frequency, vdd, vddl, name):
    """The harness around the model, one transient, its IF and RF written to name.dat."""
    period = 1 / LO_HZ
    step = period / STEPS_PER_LO
    stop = (SETTLE_LO_PERIODS + RECORD_LO_PERIODS) * period
    return "\n".join([
        f"Zarquad model: PTRIM {ptrim}, GTRIM {gtrim}, RF {frequency / 1e9:.4g} GHz",
        f".param vdd={vdd:.6g} vddl={vddl:.6g}",
        parameters.card(),
        f".include {HARNESS}",
        ".save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)",
        ".control",
        f"alterparam frf = {frequency:.6g}",
        f"alterparam ptrim = {ptrim}",
        f"alterparam gtrim = {gtrim}",
        "reset",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        "let vi = v(ifip) - v(ifin)",
        "let vq = v(ifqp) - v(ifqn)",
        "let vrf = v(rfp) - v(rfn)",
        "linearize vi vq vrf",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat vi vq vrf",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, name, text):
    """Run one deck in a folder set up by compile_model; returns the dump's columns."""
    simulate_many(folder, name, text)
    return read_dump(Path(folder) / f"{name}.dat")


def if_record(columns):
    """The IF record of a model run: each sample the mean over one LO period, after settling."""
    time = columns["time"]
    step = 1 / LO_HZ / STEPS_PER_LO
    first = SETTLE_LO_PERIODS * STEPS_PER_LO
    count = RECORD_LO_PERIODS * STEPS_PER_LO
    if len(time) < first + count + 1 or np.max(np.abs(np.diff(time[:first + count + 1]) - step)) > 1e-3 * step:
        raise iq.RecordError("model dump is not on the LO grid it was linearized to")

    def means(values):
        # trapezoid areas of each step, summed over each LO period
        areas = (values[first:first + count] + values[first + 1:first + count + 1]) / 2
        return areas.reshape(RECORD_LO_PERIODS, STEPS_PER_LO).mean(axis=1)

    ends = time[first + STEPS_PER_LO:first + count + 1:STEPS_PER_LO]
    return iq.make_record(ends, means(columns["vi"]), means(columns["vq"]))


def run(folder, parameters, ptrim, gtrim, frequency, vdd, vddl, name=None):
    """One transient of the model at one code pair and RF; returns its IF record."""
    name = name or f"model_p{ptrim}_g{gtrim}_{frequency / 1e6:.0f}mhz"
    columns = simulate(folder, name, deck(parameters, ptrim, gtrim, frequency, vdd, vddl, name))
    return if_record(columns)


def capture(folder, parameters, ptrim, gtrim, vdd, vddl):
    """Imbalance and image rejection of the model at one code pair, from a wanted and an image run."""
    wanted = run(folder, parameters, ptrim, gtrim, WANTED_HZ, vdd, vddl)
    image = run(folder, parameters, ptrim, gtrim, IMAGE_HZ, vdd, vddl)
    return trim.measure(wanted, image, IF_HZ)


def sweep_deck(parameters, ptrim, gtrims, vdd, vddl, prefix):
    """One deck that runs the wanted tone at one PTRIM code and several GTRIM codes, a dump each."""
    period = 1 / LO_HZ
    step = period / STEPS_PER_LO
    stop = (SETTLE_LO_PERIODS + RECORD_LO_PERIODS) * period
    lines = [
        f"Zarquad model: PTRIM {ptrim}, GTRIM {gtrims[0]} to {gtrims[-1]}, wanted tone",
        f".param vdd={vdd:.6g} vddl={vddl:.6g}",
        parameters.card(),
        f".include {HARNESS}",
        ".save v(ifip) v(ifin) v(ifqp) v(ifqn)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alterparam frf = {WANTED_HZ:.6g}",
        f"alterparam ptrim = {ptrim}",
    ]
    for gtrim in gtrims:
        lines += [
            f"alterparam gtrim = {gtrim}",
            "reset",
            f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
            "let vi = v(ifip) - v(ifin)",
            "let vq = v(ifqp) - v(ifqn)",
            "linearize vi vq",
            f"wrdata {prefix}_{gtrim}.dat vi vq",
            "destroy all",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def imbalance_grid(folder, parameters, vdd, vddl, simulators=3):
    """Phase and gain error of the model at every code pair, from one wanted-tone run each.

    Both tones land on the same IF, so the image rejection of a pair follows from its imbalance.
    """
    def one_ptrim(ptrim):
        prefix = f"grid_p{ptrim}"
        simulate_many(folder, prefix, sweep_deck(parameters, ptrim, list(trim.CODES), vdd, vddl, prefix))
        found = {}
        for gtrim in trim.CODES:
            dump = Path(folder) / f"{prefix}_{gtrim}.dat"
            result = iq.analyse(if_record(read_dump(dump)), IF_HZ)
            found[(ptrim, gtrim)] = (result.phase_error_deg, result.gain_error_db)
            dump.unlink()
        return found

    grid = {}
    with concurrent.futures.ThreadPoolExecutor(simulators) as pool:
        for found in pool.map(one_ptrim, trim.CODES):
            grid.update(found)
    return grid


def simulate_many(folder, name, text):
    """Run a deck that writes its own dumps, in a folder set up by compile_model."""
    folder = Path(folder)
    if not (folder / ".spiceinit").is_file():
        raise ModelError(f"{folder} is not set up for model runs; call compile_model first")
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=False)
    if result.returncode != 0 or SIMULATOR_ERRORS.search(log.read_text(errors="replace")):
        raise ModelError(f"ngspice failed on {folder / name}.sp; see {log}")


def read_dump(dump):
    if not dump.is_file():
        raise ModelError(f"no dump at {dump}")
    with dump.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(dump, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise ModelError(f"{dump}: {len(names)} names but {data.shape[1]} columns")
    return {column: data[:, index] for index, column in enumerate(names)}
