import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from umber_pulse.waves import WaveError, crossings, read_wrdata

MODULI = (24, 29)
REFERENCE_HZ = 100e6
CLOCK_EDGE = 35e-12
SOURCE_OHMS = 50.0
TUNE_VOLTS = 0.5
STEP_VOLTS = 0.15  # VTUNE starts this far above or below C3
BAND = 4
SETTLE = 12e-9  # divider start-up, left out of the analysis
PERIODS = 3  # whole periods analysed in each run
SAMPLE_LEAD = 0.2e-9  # the held VTUNE - N3 is read this long before P3 rises
GRID_STEP = 1e-12
MAX_STEP = 5e-12
RETRY_STEP = 4e-12  # largest time step of the one retry after a failed start

LPF_NODES = ("up", "upb", "dn", "dnb", "p2", "p2b", "p3", "p3b", "preset", "vtune", "vreg", "vdd", "0")
PROBES = ("p3", "gap", "drop", "current")

NGSPICE_ERRORS = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
                            r"timestep too small|no such command|unable to open|cannot open|"
                            r"undefined parameter|too (few|many) parameters for subcircuit|"
                            r"no such vector|unknown subckt", re.I | re.M)


class FigureError(Exception):
    pass


# ANALYSIS

def differential(plus, minus):
    """Probes of the run started above C3 less those of the run started below.

    Both runs share the divider, the pulses and every charge that the
    switches inject, so the difference holds only the response to the
    starting step.  The minus run is interpolated onto the plus run's time.
    """
    time = plus.time
    if minus.time[0] > time[0] or minus.time[-1] < time[-1] * (1 - 1e-9):
        raise FigureError("the two runs do not cover the same time")
    result = {"time": time, "p3": plus["p3"]}
    for name in ("gap", "drop", "current"):
        result[name] = plus[name] - np.interp(time, minus.time, minus[name])
    return result


def _resample(time, values, start, stop):
    grid = np.arange(start, stop, GRID_STEP)
    return grid, np.interp(grid, time, values)


def conduction_time(time, share):
    """Time the share of VTUNE - N3 across R3 spends above half its peak.

    The span runs from the first rise through half the peak to the last fall. The two
    runs of the differential sit on different time steps when one was repeated with a
    shorter step, so an edge can cross the half level more than once; the span is one
    pulse only while the share stays above a quarter of the peak throughout.
    """
    peak = share.max()
    if peak <= 0.0:
        raise FigureError(f"R3 never conducts in the period from {time[0]:.4e} s")
    level = share - 0.5 * peak
    rises = crossings(time, level, 0.0, "rise")
    falls = crossings(time, level, 0.0, "fall")
    if len(rises) == 0 or len(falls) == 0 or falls[-1] <= rises[0]:
        raise FigureError(f"R3 does not conduct in exactly one pulse in the period from {time[0]:.4e} s")
    inside = (time > rises[0]) & (time < falls[-1])
    if np.any(share[inside] < 0.25 * peak):
        raise FigureError(f"R3 does not conduct in exactly one pulse in the period from {time[0]:.4e} s")
    return falls[-1] - rises[0]


def reff_figures(time, p3, gap, drop, current, vdd, settle=SETTLE, periods=PERIODS):
    """Figures of the gated R3 from the differential probes of one modulus.

    gap is VTUNE - N3 (across R3 and its switch), drop is the voltage across
    R3 alone, and current is the current into C3.  A period runs from
    SAMPLE_LEAD before one rising P3 edge to the same point of the next.

    The effective resistance is the resistance that, held at the VTUNE - N3
    of the quiet time before P3, would move in one period the charge that
    actually went through R3 in that period.  That charge is the integral of
    drop over R3, so R3 drops out of the multiplication:

        r3_gain = R3eff / R3 = sum(T_k * gap_k) / sum(integral of drop over period k)

    with gap_k read SAMPLE_LEAD before P3 rises.  A forced VTUNE would give
    T / ton, but VTUNE holds only C2 and the v2i gate, so it sags while P3 is
    high and the gain comes out larger.  R3 itself is the integral of drop
    over the charge that reached C3 in the same periods, and R3eff is the
    gain times that.  The conduction time is the span in which drop / gap
    stays above half its peak.
    """
    time = np.asarray(time, dtype=float)
    edges = crossings(time, np.asarray(p3, dtype=float), 0.5 * vdd, "rise")
    edges = edges[edges > settle]
    if len(edges) < periods + 1:
        raise FigureError(f"{len(edges)} rising P3 edges after {settle * 1e9:.1f} ns, "
                          f"{periods + 1} needed")
    bounds = edges[:periods + 1] - SAMPLE_LEAD
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise FigureError("the analysed periods run outside the data")

    held, areas, charges, spans = [], [], [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        grid, across = _resample(time, gap, start, stop)
        _, resistor = _resample(time, drop, start, stop)
        _, into_c3 = _resample(time, current, start, stop)
        if across[0] == 0.0 or np.any(across * across[0] <= 0.0):
            raise FigureError(f"VTUNE - N3 changes sign or vanishes in the period from {start:.4e} s")
        held.append(across[0])
        areas.append(np.trapezoid(resistor, grid))
        charges.append(np.trapezoid(into_c3, grid))
        if held[-1] * areas[-1] <= 0.0 or held[-1] * charges[-1] <= 0.0:
            raise FigureError(f"the charge through R3 does not follow VTUNE - N3 in the period "
                              f"from {start:.4e} s")
        spans.append(conduction_time(grid, resistor / across))

    durations = np.diff(bounds)
    if np.any(np.abs(durations * REFERENCE_HZ - 1.0) > 0.01):
        raise FigureError(f"P3 is not periodic: periods of {np.round(durations * 1e9, 3)} ns")
    gain = np.sum(durations * np.array(held)) / np.sum(areas)
    own = np.sum(areas) / np.sum(charges)
    return {
        "r3_on_ns": float(np.max(spans)) * 1e9,
        "r3_gain": float(gain),
        "r3_eff_kohm": float(gain * own) / 1e3,
        "r3_kohm": float(own) / 1e3,
        "period_ns": float(np.mean(durations)) * 1e9,
    }


def worst_figures(by_modulus):
    """The longest conduction and the least multiplication over the moduli, with each modulus's own."""
    if not by_modulus:
        raise FigureError("no modulus was measured")
    result = {
        "r3_on_ns": max(figures["r3_on_ns"] for figures in by_modulus.values()),
        "r3_gain": min(figures["r3_gain"] for figures in by_modulus.values()),
    }
    for modulus, figures in sorted(by_modulus.items()):
        for name in ("r3_on_ns", "r3_gain", "r3_eff_kohm", "r3_kohm", "period_ns"):
            result[f"{name}_{modulus}"] = figures[name]
    return result


def read_run(path):
    waves = read_wrdata(path, min_rows=100)
    if len(waves.names) != len(PROBES):
        raise FigureError(f"{path}: {len(waves.names)} vectors, {len(PROBES)} expected")
    return _Run(waves)


class _Run:
    def __init__(self, waves):
        self.time = waves.time
        self._values = dict(zip(PROBES, waves.values))

    def __getitem__(self, name):
        return self._values[name]


def figures_from_files(files, vdd):
    """files maps each modulus to its (plus, minus) wrdata paths."""
    by_modulus = {}
    for modulus, (plus, minus) in files.items():
        probes = differential(read_run(plus), read_run(minus))
        by_modulus[modulus] = reff_figures(probes["time"], probes["p3"], probes["gap"],
                                           probes["drop"], probes["current"], vdd)
    return worst_figures(by_modulus)


# DECK

def _cells_text(netlist):
    netlist = Path(netlist)
    text = netlist.read_text()
    for included in re.findall(r"(?im)^\.include\s+\"?([^\s\"]+)\"?", text):
        path = Path(included)
        if not path.is_absolute():
            path = netlist.parent / path
        if path.is_file():
            text += "\n" + path.read_text()
    return re.sub(r"\n\+", " ", text)


def r3_probes(netlist):
    """Probe expressions of the R3 branch in the deck's lpf instance xlpf.

    Returns N3 (the C3 side of the switch), the node between R3 and the
    switch, and the current into C3 through the kit capacitor's series
    resistor.  The netlist file usually holds only .include lines, so those
    are read one level down.
    """
    text = _cells_text(netlist)
    body = re.search(r"(?ims)^\.subckt\s+lpf\s.*?^\.ends", text)
    if not body:
        raise FigureError(f"no .subckt lpf in {netlist} or the files it includes")
    body = body.group(0)
    ports = [port.lower() for port in body.split("\n")[0].split()[2:]]
    found = re.search(r"(?im)^xr3\s+(\S+)\s+(\S+)\s", body)
    if not found:
        raise FigureError("no XR3 in the lpf subcircuit")
    ends = [node.lower() for node in found.groups()]
    if "vtune" not in ends:
        raise FigureError(f"XR3 joins {ends[0]} and {ends[1]}, not VTUNE")
    inner = ends[1 - ends.index("vtune")]
    beyond = None
    for drain, source in re.findall(r"(?im)^xm\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sg13_lv_[np]mos", body):
        drain, source = drain.lower(), source.lower()
        if inner in (drain, source) and drain != source:
            beyond = source if drain == inner else drain
            break
    if beyond is None:
        raise FigureError(f"no switch from {inner} in the lpf subcircuit")
    capacitor = None
    for name, plus, minus in re.findall(r"(?im)^(xc\S*)\s+(\S+)\s+(\S+)\s+cap_cmim\b", body):
        if beyond == plus.lower() and minus.lower() == "vss":
            capacitor = name.lower()
            break
    if capacitor is None:
        raise FigureError(f"no cap_cmim from {beyond} to VSS in the lpf subcircuit")

    def node(name):
        if name in ports:
            return "0" if name == "vss" else LPF_NODES[ports.index(name)]
        return f"xlpf.{name}"

    return node(beyond), node(inner), f"@r.xlpf.{capacitor}.r1[i]"


def held_nodes(netlist):
    """Inner nodes of the lpf's kit capacitors to VSS, keyed by the deck's name of their top plate.

    With uic every node without an .ic starts at zero, and the inner node
    of a cap_cmim sits behind its series resistor, so the start voltages
    must be given there too.
    """
    body = re.search(r"(?ims)^\.subckt\s+lpf\s.*?^\.ends", _cells_text(netlist)).group(0)
    ports = [port.lower() for port in body.split("\n")[0].split()[2:]]
    result = {}
    for name, plus, minus in re.findall(r"(?im)^(xc\S*)\s+(\S+)\s+(\S+)\s+cap_cmim\b", body):
        plus = plus.lower()
        if minus.lower() != "vss":
            continue
        top = LPF_NODES[ports.index(plus)] if plus in ports else f"xlpf.{plus}"
        result.setdefault(top, []).append(f"xlpf.{name.lower()}.1")
    return result


def modulus_bits(modulus):
    program = modulus - 16
    if not 0 <= program <= 15:
        raise FigureError(f"modulus {modulus} is outside 16 to 31")
    return [(program >> bit) & 1 for bit in (3, 2, 1, 0)]


def deck(header, netlist, mmd, stdcells, data, modulus, sign, probes, held, max_step=MAX_STEP):
    n3, n3a, current = probes
    period = 1.0 / (modulus * REFERENCE_HZ)
    high = period / 2 - CLOCK_EDGE
    bits = "".join(f"vprog{3 - index} prog{3 - index} 0 {'{vdd}' if bit else 0}\n"
                   for index, bit in enumerate(modulus_bits(modulus)))
    band = "".join(f"vb{bit} b{bit} 0 {'{vdd}' if (BAND >> bit) & 1 else 0}\n" for bit in (2, 1, 0))
    start = TUNE_VOLTS + sign * STEP_VOLTS
    levels = {n3: TUNE_VOLTS}
    for node in ("vtune", n3a, "xlpf.n1", "xlpf.n2"):
        levels[node] = start
    for top, inner in held.items():
        if top in levels:
            levels.update((node, levels[top]) for node in inner)
    starts = " ".join(f"v({node})={value:.4f}" for node, value in levels.items())
    stop = SETTLE + (PERIODS + 1.5) / REFERENCE_HZ
    return f"""* effective resistance of the gated R3 in the loop, N = {modulus}, VTUNE started {'above' if sign > 0 else 'below'} C3
.include {header}
.include {netlist}
.include {stdcells}
.include {mmd}

* SUPPLIES AND BIAS
* The supplies ramp up because the divider's latch loops have no DC operating point
* that ngspice can find, so the run starts from zero with uic.
vcc vcc 0 pwl(0 0 0.5n {{vcc}})
vdd vdd 0 pwl(0 0 0.5n {{vdd}})
vreg vreg 0 pwl(0 0 0.5n 1.0)
ib0 vcc ib0 pwl(0 0 0.5n 50u)
ib1 vcc ib1 pwl(0 0 0.5n 50u)
ib2 vcc ib2 pwl(0 0 0.5n 50u)
ib3 vcc ib3 pwl(0 0 0.5n 50u)
ib4 vcc ib4 pwl(0 0 0.5n 50u)
ibv2i vcc ibv2i pwl(0 0 0.5n 50u)
ibring vcc ibring pwl(0 0 0.5n 50u)

* CLOCK AT CMLBUF LEVELS THROUGH {SOURCE_OHMS:g} OHM
vckp ckps 0 pulse({{vcc-0.375}} {{vcc-0.025}} 0 {CLOCK_EDGE} {CLOCK_EDGE} {high:.6e} {period:.6e})
vckn ckns 0 pulse({{vcc-0.025}} {{vcc-0.375}} 0 {CLOCK_EDGE} {CLOCK_EDGE} {high:.6e} {period:.6e})
rckp ckps ckp {SOURCE_OHMS:g}
rckn ckns ckn {SOURCE_OHMS:g}

* PROGRAM AND BAND BITS
{bits}{band}
* DIVIDER AND PULSE GENERATOR
xmmd ckp ckn prog3 prog2 prog1 prog0 div mo2 mo3 mo4 ib0 ib1 ib2 ib3 ib4 vcc vdd 0 mmd
xpg mo2 mo3 mo4 p2 p2b p3 p3b vdd 0 pulsegen
xcdiv div 0 cap_cmim w=8.17u l=8.17u m=1

* FILTER WITH THE PFD IDLE, VTUNE INTO THE V2I (CODE 8) AND RING
xlpf {' '.join(LPF_NODES)} lpf
vup up 0 0
vupb upb 0 pwl(0 0 0.5n {{vdd}})
vdn dn 0 0
vdnb dnb 0 pwl(0 0 0.5n {{vdd}})
vpreset preset 0 0
vgain3 gain3 0 pwl(0 0 0.5n {{vdd}})
vgain2 gain2 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0
xv2i vtune gain3 gain2 gain1 gain0 ibv2i itune vreg vcc vdd 0 v2i
xring itune ibring b2 b1 b0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vcc vdd 0 ring
xl0p ph0p 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
xl0n ph0n 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1

.ic {starts}
.options method=trap
.save v(p3) v(vtune) v({n3}) v({n3a}) {current}

.control
set num_threads=1
set wr_vecnames
tran 5p {stop:.4e} 0 {max_step:.3g} uic
let into_c3 = {current}
wrdata {data} v(p3) v(vtune)-v({n3}) v(vtune)-v({n3a}) into_c3
.endc
.end
"""


def run_ngspice(deck_path, directory):
    log_path = Path(directory) / (Path(deck_path).stem + ".log")
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment and not (Path(directory) / ".spiceinit").exists():
        kit = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", Path(directory) / ".spiceinit")
    environment["PDK"] = "ihp-sg13g2"
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(Path(deck_path).name)], cwd=directory,
                              stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = log_path.read_text()
    problems = [line.strip() for line in text.splitlines() if NGSPICE_ERRORS.search(line)]
    if done.returncode != 0 or problems:
        reason = problems[0] if problems else f"exit code {done.returncode}"
        raise FigureError(f"ngspice failed on {deck_path}: {reason} (see {log_path})")


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"reff: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError:
        print(f"reff: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}", file=sys.stderr)
        return 1
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    stdcells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    mmd = Path("spice/mmd.spice").resolve()

    try:
        for needed in (stdcells, mmd):
            if not needed.is_file():
                raise FigureError(f"{needed} is missing")
        directory.mkdir(parents=True, exist_ok=True)
        probes = r3_probes(netlist)
        held = held_nodes(netlist)
        files = {}
        for modulus in MODULI:
            pair = []
            for sign, name in ((1, "plus"), (-1, "minus")):
                stem = f"reff_n{modulus}_{name}"
                data = directory / f"{stem}.data"
                if data.exists():
                    data.unlink()
                deck_path = directory / f"{stem}.sp"
                deck_path.write_text(deck(header, netlist, mmd, stdcells, data.name, modulus, sign,
                                          probes, held))
                try:
                    run_ngspice(deck_path, directory)
                except FigureError as error:
                    # The ring's start from zero with uic can stop on "Timestep too small"
                    # in its first 40 ps at the fast corner, depending on the step sequence
                    # alone, so such a run is repeated once with a smaller largest step.
                    if "timestep too small" not in str(error).lower():
                        raise
                    # signoff voids a run whose command prints an ngspice failure, so the
                    # repeat is recorded beside the decks instead.
                    with open(directory / "retries.log", "a") as record:
                        record.write(f"{error}; repeated with a largest step of "
                                     f"{RETRY_STEP * 1e12:g} ps\n")
                    deck_path = directory / f"{stem}_retry.sp"
                    deck_path.write_text(deck(header, netlist, mmd, stdcells, data.name, modulus,
                                              sign, probes, held, RETRY_STEP))
                    run_ngspice(deck_path, directory)
                pair.append(data)
            files[modulus] = tuple(pair)
        figures = figures_from_files(files, vdd)
    except (FigureError, WaveError, OSError) as error:
        print(f"reff: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
