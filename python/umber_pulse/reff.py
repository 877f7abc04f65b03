import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from umber_pulse.waves import WaveError, high_intervals, read_wrdata

PERIOD = 10e-9
ON_WIDTH = 0.69e-9  # two VCO periods at 2.9 GHz
EDGE = 30e-12
SOURCE_OHMS = 50.0
TUNE_VOLTS = 0.5
START_STEP = 0.1  # N3 starts this far below VTUNE
PERIODS = 12
FIRST, LAST = 1, 11  # whole periods analysed
ON_RUN_WINDOW = (1e-9, 11e-9)
DUT_NODES = ("up", "upb", "dn", "dnb", "p2", "p2b", "p3", "p3b", "preset",
             "gain2", "gain1", "gain0", "vtune", "vreg", "vdd", "0")

NGSPICE_ERRORS = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
                            r"timestep too small|no such command|unable to open|cannot open|"
                            r"undefined parameter|too (few|many) parameters for subcircuit", re.I | re.M)


class FigureError(Exception):
    pass


# ANALYSIS

def window_mean(time, values, start, stop):
    """Time average of a sampled signal over [start, stop], trapezoidal."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise FigureError(f"window {start:.4e} to {stop:.4e} s is outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, values)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return area / (stop - start)


def path_resistance(time, voltage, current, start, stop):
    """Mean voltage across the path over mean current through it."""
    mean_voltage = window_mean(time, voltage, start, stop)
    mean_current = window_mean(time, current, start, stop)
    if mean_voltage <= 0.0 or mean_current <= 0.0:
        raise FigureError(f"mean voltage {mean_voltage:.4g} V and mean current {mean_current:.4g} A "
                          "must both be positive")
    return mean_voltage / mean_current


def on_times(time, current, boundaries):
    """Time the current spends above half its peak in each period."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    result = []
    for start, stop in zip(boundaries[:-1], boundaries[1:]):
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        samples = np.interp(grid, time, current)
        peak = samples.max()
        if peak <= 0.0:
            raise FigureError(f"no current flows in the period from {start:.4e} s")
        spans = high_intervals(grid, samples, 0.5 * peak)
        if len(spans) == 0:
            raise FigureError(f"the current never passes half its peak after {start:.4e} s")
        spans = np.where(np.isnan(spans), [[start, stop]], spans)
        result.append(np.sum(spans[:, 1] - spans[:, 0]))
    return np.array(result)


def reff_figures(gated, held_on, boundaries, on_window):
    """Figures of the gated R3 from the two runs.

    gated and held_on are (time, path voltage, path current) tuples, and
    gated has a fourth member, a signal in proportion to the current in R3
    alone, that sets the conduction time.  boundaries are the edges of the
    whole periods to average over.
    """
    time, voltage, current, shape = gated
    effective = path_resistance(time, voltage, current, boundaries[0], boundaries[-1])
    own = path_resistance(*held_on, *on_window)
    widths = on_times(time, shape, boundaries)
    return {
        "r3_on_ns": float(widths.max()) * 1e9,
        "r3_gain": effective / own,
        "r3_eff_kohm": effective / 1e3,
        "r3_kohm": own / 1e3,
    }


# DECK

def r3_nodes(netlist):
    """The two nodes of XR3 in the lpf subcircuit, or None.

    The netlist file usually holds only .include lines, so those are read
    one level down.
    """
    netlist = Path(netlist)
    text = netlist.read_text()
    for included in re.findall(r"(?im)^\.include\s+\"?([^\s\"]+)\"?", text):
        path = Path(included)
        if not path.is_absolute():
            path = netlist.parent / path
        if path.is_file():
            text += "\n" + path.read_text()
    text = re.sub(r"\n\+", " ", text)
    body = re.search(r"(?ims)^\.subckt\s+lpf\s.*?^\.ends", text)
    if not body:
        raise FigureError(f"no .subckt lpf in {netlist} or the files it includes")
    found = re.search(r"(?im)^xr3\s+(\S+)\s+(\S+)\s", body.group(0))
    if not found:
        return None
    ports = [port.lower() for port in body.group(0).split("\n")[0].split()[2:]]
    nodes = []
    for node in found.groups():
        node = node.lower()
        if node in ports:
            nodes.append("0" if node == "vss" else DUT_NODES[ports.index(node)])
        else:
            nodes.append(f"xdut.{node}")
    return tuple(nodes)


def deck(header, netlist, data, gated, r3=None):
    start = PERIOD / 2 - ON_WIDTH / 2 - EDGE / 2
    if gated:
        p3 = f"pulse(0 {{vdd}} {start} {EDGE} {EDGE} {ON_WIDTH - EDGE} {PERIOD})"
        p3b = f"pulse({{vdd}} 0 {start} {EDGE} {EDGE} {ON_WIDTH - EDGE} {PERIOD})"
        stop = PERIODS * PERIOD
    else:
        p3, p3b = "{vdd}", "0"
        stop = ON_RUN_WINDOW[1] + PERIOD
    shape = f" v({r3[0]})-v({r3[1]})" if gated and r3 else ""
    return f"""* effective resistance of the gated R3, P3 {'pulsed' if gated else 'held on'}
.include {header}
.include {netlist}

* FILTER
xdut {' '.join(DUT_NODES)} lpf
xload vtune 0 cap_cmim w=8.1u l=8.1u m=1

* SUPPLIES
vvdd vdd 0 {{vdd}}
vvreg vreg 0 1.0
vtune tune_source 0 {TUNE_VOLTS}
rtune tune_source vtune 10

* P3 THROUGH 50 OHM
vp3 p3_source 0 {p3}
rp3 p3_source p3 {SOURCE_OHMS}
vp3b p3b_source 0 {p3b}
rp3b p3b_source p3b {SOURCE_OHMS}

* OTHER SWITCHES OFF
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vp2 p2 0 0
vp2b p2b 0 {{vdd}}
vpreset preset 0 0
vgain2 gain2 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0

.ic v(xdut.n3)={TUNE_VOLTS - START_STEP}
.options method=trap

.control
set num_threads=1
set wr_vecnames
tran 2p {stop} 0 5p
wrdata {data} v(vtune)-v(xdut.n3) i(vtune){shape}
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
    except KeyError as missing:
        print(f"reff: {missing.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        directory.mkdir(parents=True, exist_ok=True)
        r3 = r3_nodes(netlist)
        if r3 is None:
            print("reff: no XR3 in lpf, the conduction time is taken from the VTUNE source current",
                  file=sys.stderr)
        runs = {}
        for name, gated in (("gated", True), ("held_on", False)):
            deck_path = directory / f"reff_{name}.sp"
            data = directory / f"reff_{name}.data"
            if data.exists():
                data.unlink()
            deck_path.write_text(deck(header, netlist, data.name, gated, r3))
            run_ngspice(deck_path, directory)
            runs[name] = read_wrdata(data, min_rows=100)

        gated = runs["gated"]
        shape = gated.values[2] if r3 else gated.values[1]
        boundaries = PERIOD * np.arange(FIRST, LAST + 1)
        held_on = runs["held_on"]
        figures = reff_figures((gated.time, gated.values[0], -gated.values[1], shape),
                               (held_on.time, held_on.values[0], -held_on.values[1]),
                               boundaries, ON_RUN_WINDOW)
    except (FigureError, WaveError, OSError) as error:
        print(f"reff: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
