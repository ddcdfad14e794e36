"""Frequency spread from mismatch by device group"""

import argparse
import math
import os
import re
import resource
import statistics
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from itertools import takewhile
from pathlib import Path
from typing import NamedTuple

from talrin import measure, post, spice
from talrin.measure import MeasureError

ROOT = spice.ROOT
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
STANDARD_CELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
FLOP = "sg13g2_dfrbp_1"

TYPICAL = "tt_1p20V_27C"
CONTROL = 0.85
CODE = 32
BITS = 6
SAMPLES = 30
SKIP = 3e-9
PERIODS = 8
STAGES = 13
MAX_JOBS = 4
STEP = 0.02
CONFIDENCE = 0.9

# kit subcircuits that take mm_ok, with their terminal counts
KIT_DEVICES = {
    "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
    "rsil": 3, "rppd": 3, "rhigh": 3,
}

# device groups by cell, each device in exactly one
ALL = "*"
GROUPS = {
    "dac": ("reference diode, DAC units and switches", {"talrin_dac": ALL}),
    "input": ("HV pair, rppd, reference and tail copies, PMOS mirror", {"talrin_vi": ALL}),
    "nmos": ("NMOS master against starving NMOS", {"talrin_bias": {"xmnm", "xrg"}, "talrin_stage": {"xmns"}}),
    "pmos": ("NMOS copy and PMOS diode against starving PMOS",
             {"talrin_bias": {"xmnc", "xmpd"}, "talrin_stage": {"xmps"}}),
    "ring": ("ring switching pairs and buffer", {"talrin_stage": {"xmp", "xmn"}, "talrin_buffer": ALL}),
    "divide": ("proportional divider", {"talrin_divide": ALL}),
    "flop": ("divide-by-two flop", {FLOP: ALL}),
}

# finer split of the same devices, to find which of a group's devices carry its spread
PARTS = {
    "dac": GROUPS["dac"],
    "input_pair": ("HV input, thin-oxide twin and their degeneration", {"talrin_vi": {"xmi1", "xmi2", "xrd"}}),
    "input_tail": ("tail copy, tail diode and the two sinks", {"talrin_vi": {"xmt", "xmt2", "xmsd", "xms1", "xms2"}}),
    "input_reference": ("reference copy, its resistor and filter", {"talrin_vi": {"xmv", "xrv", "xcv"}}),
    "input_mirror": ("PMOS diode and mirror into isum", {"talrin_vi": {"xmpd", "xmpm"}}),
    "master": ("NMOS master and its gate line", {"talrin_bias": {"xmnm", "xrg"}}),
    "starving_nmos": ("starving NMOS", {"talrin_stage": {"xmns"}}),
    "pmos": GROUPS["pmos"],
    "ring": GROUPS["ring"],
    "steering": ("divider's steering diode", {"talrin_divide": {"xmd"}}),
    "degeneration": ("divider's triodes and resistor", {"talrin_divide": {"xmr0", "xmr1", "xrd"}}),
    "flop": GROUPS["flop"],
}
ROLES = {
    "master": ("talrin_bias", "xmnm"), "starving_nmos": ("talrin_stage", "xmns"), "copy": ("talrin_bias", "xmnc"),
    "pmos_diode": ("talrin_bias", "xmpd"), "starving_pmos": ("talrin_stage", "xmps"),
}

# planned share of the 3 % row, in percent of the frequency
BUDGET_PCT = {"dac": 0.8, "input": 0.8, "nmos": 1.2, "pmos": 0.8, "ring": 0.8, "all": 2.2}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
KIT_PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)

BODY = """
{probe}
VDD vdd 0 {{vdd}}
IREF iref_source 0 8u
VCTRL ctrl_source 0 {control}
VRST rst_n 0 pwl(0 0 1n 0 1.05n {{vdd}})
{trims}
.ic v(xdut.xcore.xring.n1)=0
.control
set wr_singlescale
set wr_vecnames
save v(clk)
{operating_point}
tran 20p 45n
wrdata clock.txt v(clk)
rusage time
.endc
"""

# The starving devices share the masters' finger, length, gate voltage and current density,
# so the masters' gm/id stands for theirs; the ring's own DC point is a crowbar state.
OPERATING_POINT = """op
let nmos_ids = abs(@n.xdut.xcore.xbias.xmnm.nsg13_lv_nmos[ids])
let nmos_gm = @n.xdut.xcore.xbias.xmnm.nsg13_lv_nmos[gm]
let pmos_ids = abs(@n.xdut.xcore.xbias.xmpd.nsg13_lv_pmos[ids])
let pmos_gm = @n.xdut.xcore.xbias.xmpd.nsg13_lv_pmos[gm]
let input_ids = abs(@n.xdut.xcore.xvi.xmpm.nsg13_lv_pmos[ids])
let steer_ids = abs(@n.xdut.xcore.xdivide.xmd.nsg13_lv_nmos[ids])
echo nmos_ids = $&nmos_ids > bias.params
echo nmos_gm = $&nmos_gm >> bias.params
echo pmos_ids = $&pmos_ids >> bias.params
echo pmos_gm = $&pmos_gm >> bias.params
echo input_ids = $&input_ids >> bias.params
echo steer_ids = $&steer_ids >> bias.params"""
BIAS_NAMES = ("nmos_ids", "nmos_gm", "pmos_ids", "pmos_gm", "input_ids", "steer_ids")


class NetlistError(ValueError):
    """A netlist line that cannot be read as a kit device or a subcircuit call."""


class Device(NamedTuple):
    cell: str
    name: str
    index: int


def progress(message):
    print(f"mismatch: {message}", file=sys.stderr, flush=True)


# Netlist editing

def devices(text):
    """Kit devices of a flat netlist, each with its enclosing subcircuit and line index."""
    cells = spice.defined_cells(text)
    found = []
    cell = ""
    in_control = False
    continuing_device = False
    for index, line in enumerate(text.splitlines()):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue

        # skip control blocks and continuations of anything but a device
        if words[0] == ".control":
            in_control = True
        if in_control:
            in_control = words[0] != ".endc"
            continue
        if words[0].startswith("+"):
            if continuing_device:
                raise NetlistError(f"line {index + 1}: a device line goes on over several lines: {line.strip()!r}")
            continue
        continuing_device = False

        # track the enclosing subcircuit
        if words[0] == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"line {index + 1}: .subckt without a name")
            cell = words[1]
            continue
        if words[0] == ".ends":
            cell = ""
            continue
        if words[0].startswith("."):
            continue

        # read an element line
        if not words[0].startswith("x"):
            if KIT_DEVICES.keys() & set(words):
                raise NetlistError(f"line {index + 1}: a kit device needs a subcircuit call: {line.strip()!r}")
            continue
        positional = list(takewhile(lambda word: "=" not in word, words[1:]))
        if not positional:
            raise NetlistError(f"line {index + 1}: {words[0]} calls no subcircuit: {line.strip()!r}")
        model, nodes = positional[-1], positional[:-1]
        if model in KIT_DEVICES:
            if len(nodes) != KIT_DEVICES[model]:
                raise NetlistError(
                    f"line {index + 1}: {words[0]} has {len(nodes)} nodes, {model} takes {KIT_DEVICES[model]}")
            if re.search(r"\bmm_ok\s*=", line, re.IGNORECASE):
                raise NetlistError(f"line {index + 1}: {words[0]} sets mm_ok already")
            found.append(Device(cell, words[0], index))
            continuing_device = True
        elif model not in cells:
            raise NetlistError(
                f"line {index + 1}: {words[0]} calls {model}, neither a kit device nor a subcircuit here")
    return found


def member(members, device):
    names = members.get(device.cell)
    return names == ALL or (names is not None and device.name in names)


def check_groups(found, groups):
    """Every device in exactly one group, and every named device present."""
    for device in found:
        owners = [group for group, (label, members) in groups.items() if member(members, device)]
        if len(owners) != 1:
            where = ", ".join(owners) if owners else "no group"
            raise NetlistError(f"{device.cell} {device.name} belongs to {where}")
    present = {(device.cell, device.name) for device in found}
    for group, (label, members) in groups.items():
        for cell, names in members.items():
            wanted = [(cell, name) for name in names] if names != ALL else []
            missing = [name for entry_cell, name in wanted if (entry_cell, name) not in present]
            if missing or not any(device.cell == cell for device in found):
                raise NetlistError(f"group {group}: {cell} holds no {', '.join(missing) or 'device'}")


def switch_off(text, kept):
    """The netlist with mm_ok=0 on every kit device outside the member maps in kept."""
    lines = text.splitlines()
    for device in devices(text):
        if not any(member(members, device) for members in kept):
            lines[device.index] += " mm_ok=0"
    return "\n".join(lines) + "\n"


def spice_number(field):
    match = NUMBER.fullmatch(field.strip())
    if not match:
        raise NetlistError(f"{field!r} is not a number")
    value, suffix = match.groups()
    return float(value) * SUFFIXES.get((suffix or "").lower(), 1.0)


def device_size(text, cell, name):
    """Total width and length in metres of one kit device line."""
    for device in devices(text):
        if (device.cell, device.name) == (cell, name):
            words = text.splitlines()[device.index].split()
            fields = dict(word.lower().split("=", 1) for word in words if "=" in word)
            try:
                return spice_number(fields["w"]), spice_number(fields["l"])
            except KeyError as error:
                raise NetlistError(f"{cell} {name} gives no {error.args[0]}") from None
    raise NetlistError(f"{cell} holds no {name}")


def flop_netlist(path):
    """The kit's divide-by-two flop alone, out of the standard-cell netlist."""
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{FLOP}\s.*?^\.ends\b.*?$", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NetlistError(f"{path}: no {FLOP}")
    return match.group(0) + "\n"


# Decks

def spice_options():
    with open(ROOT / "signoff" / "talrin.toml", "rb") as handle:
        return tomllib.load(handle).get("spice", {}).get("options", "")


class Corner(NamedTuple):
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners(path=ROOT / "signoff" / "talrin.limits.toml"):
    """The locked corners by name."""
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    found = {}
    for entry in entries:
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                          *(entry.get(kind, "typ") for kind in ("res", "cap", "hbt")))
        except (KeyError, TypeError, ValueError) as error:
            raise NetlistError(f"{path}: a corner entry lacks or garbles {error}") from None
    if not found:
        raise NetlistError(f"{path}: no corners")
    return found


def header(seed, options, corner):
    """The sign-off header of one mismatch sample at a corner."""
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    return "\n".join([
        f"* run at {corner.name}, mismatch seed {seed}",
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{corner.process}_mismatch",
        f".lib {MODELS / 'cornerMOShv.lib'} mos_{corner.process}_mismatch",
        f".lib {MODELS / 'cornerRES.lib'} res_{corner.res}_mismatch",
        f".lib {MODELS / 'cornerCAP.lib'} cap_{corner.cap}_mismatch",
        f".lib {MODELS / 'cornerHBT.lib'} hbt_{corner.hbt}_mismatch",
        f".lib {MODELS / 'cornerDIO.lib'} dio_{diode}",
        f".include {MODELS / 'sg13g2_bondpad.lib'}",
        f".option seed={seed} {options}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]) + "\n"


def spice_init():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {OSDI / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def body(probe="", operating_point=False):
    trims = "\n".join(f"VT{bit} trim{bit}_source 0 {{vdd}}" if CODE >> bit & 1 else f"VT{bit} trim{bit}_source 0 0"
                      for bit in range(BITS))
    return BODY.format(probe=probe, control=CONTROL, trims=trims,
                       operating_point=OPERATING_POINT if operating_point else "")


class Setup(NamedTuple):
    flop_path: Path
    options: str
    cells: str
    corner: Corner


@dataclass(eq=False)
class Run:
    group: str
    seed: int
    folder: Path
    kept: tuple
    probe: str = ""
    operating_point: bool = False


def simulate(run, setup):
    """Frequency in Hz of one run, after writing and running its deck in its own folder."""
    run.folder.mkdir(parents=True, exist_ok=True)
    for stale in ("clock.txt", "bias.params"):
        (run.folder / stale).unlink(missing_ok=True)
    header_path = run.folder / "header.spice"
    header_path.write_text(header(run.seed, setup.options, setup.corner))
    text = spice.deck(body(run.probe, run.operating_point), header_path, setup.flop_path)

    # cells/ may change while the runs go on, and a sample of another netlist would pass unseen.
    if setup.cells not in text:
        raise NetlistError(f"{run.folder}: cells/ changed since the run began")
    spice.run(switch_off(text, run.kept), run.folder, "run")
    return post.clock_frequency(measure.read_wave(run.folder / "clock.txt"), setup.corner.vdd / 2, SKIP, PERIODS)


def run_all(runs, setup, jobs, done=0, total=None):
    """Frequencies by run, and the failures, with every run attempted."""
    total = total or len(runs)
    frequencies, failures = {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, run, setup): run for run in runs}
        for future in as_completed(futures):
            run = futures[future]
            done += 1
            try:
                frequencies[run] = future.result()
            except (spice.SimulationError, MeasureError, NetlistError, OSError) as error:
                failures[run] = str(error)
                progress(f"{done}/{total} {run.group} seed {run.seed}: failed: {error}")
                continue
            progress(f"{done}/{total} {run.group} seed {run.seed}: {frequencies[run] / 1e6:.3f} MHz")
    return frequencies, failures


# Statistics

def spread(frequencies):
    """Mean and sample sigma over mean."""
    if len(frequencies) < 2:
        raise MeasureError(f"{len(frequencies)} samples, at least 2 are needed for a sigma")
    mean = statistics.fmean(frequencies)
    return mean, statistics.stdev(frequencies) / mean


def sigma_interval(ratio, count, confidence=CONFIDENCE):
    """Two-sided interval of a sample sigma from count samples, by the Wilson-Hilferty chi-square quantiles."""
    degrees = count - 1
    z = statistics.NormalDist().inv_cdf((1 + confidence) / 2)

    def quantile(score):
        return degrees * (1 - 2 / (9 * degrees) + score * math.sqrt(2 / (9 * degrees))) ** 3

    return ratio * math.sqrt(degrees / quantile(z)), ratio * math.sqrt(degrees / quantile(-z))


def sensitivity(low, high, step=STEP):
    """Log slope of frequency against a current scaled by 1 - step and 1 + step."""
    return math.log(high / low) / math.log((1 + step) / (1 - step))


# Analytic estimate

def kit_coefficients(path):
    return {name.lower(): float(value) for name, value in KIT_PARAMETER.findall(Path(path).read_text())}


def current_sigma(gm_over_id, width, length, kind, coefficients):
    """Relative drain current sigma of one device from the kit's threshold, mobility, width and length terms."""
    area = width * length * 1e12
    threshold = coefficients[f"sg13g2_{kind}_delvto_mm"] / math.sqrt(area)
    mobility = coefficients[f"sg13g2_{kind}_factuo_mm"] / math.sqrt(area)
    return math.hypot(gm_over_id * threshold, mobility,
                      coefficients[f"sg13g2_{kind}_dw_mm"] / width, coefficients[f"sg13g2_{kind}_dl_mm"] / length)


def estimates(sizes, bias, whole, pmos_half, coefficients, stages=STAGES):
    """Frequency sigma over mean of the NMOS and PMOS groups, with each device's current sigma.

    sizes maps master, starving NMOS, copy, PMOS diode and starving PMOS to (width, length); whole is
    the log slope of frequency against isum, pmos_half that against the PMOS diode's current alone.
    """
    nmos_gm_over_id = bias["nmos_gm"] / bias["nmos_ids"]
    pmos_gm_over_id = bias["pmos_gm"] / bias["pmos_ids"]
    kinds = {"master": ("lv_nmos", nmos_gm_over_id), "starving_nmos": ("lv_nmos", nmos_gm_over_id),
             "copy": ("lv_nmos", nmos_gm_over_id), "pmos_diode": ("lv_pmos", pmos_gm_over_id),
             "starving_pmos": ("lv_pmos", pmos_gm_over_id)}
    current = {role: current_sigma(gm_over_id, *sizes[role], kind, coefficients)
               for role, (kind, gm_over_id) in kinds.items()}

    # add the shared devices whole and each stage's own devices averaged over the stages
    nmos_half = whole - pmos_half
    nmos = math.hypot(whole * current["master"], nmos_half * current["starving_nmos"] / math.sqrt(stages))
    pmos = math.hypot(pmos_half * current["copy"], pmos_half * current["pmos_diode"],
                      pmos_half * current["starving_pmos"] / math.sqrt(stages))
    return {"nmos": nmos, "pmos": pmos}, current


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m talrin.mismatch",
                                     description="Frequency sigma over mean from mismatch, one device group at a time.")
    parser.add_argument("folder", type=Path, help="folder for the decks, logs and waveforms, a subfolder a run")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    parser.add_argument("--samples", type=int, default=SAMPLES, help="seeds 1 to this, for a quick look")
    parser.add_argument("--corner", default=TYPICAL, help="a corner of the locked limits")
    parser.add_argument("--parts", action="store_true", help="split the input stage, master and divider groups")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("--samples must be at least 2 for a sigma")
    seeds = range(1, arguments.samples + 1)
    groups = PARTS if arguments.parts else GROUPS
    folder = arguments.folder.resolve()
    started = time.monotonic()

    # write the shared set-up
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "spice").mkdir(exist_ok=True)
    (folder / "spice" / ".spiceinit").write_text(spice_init())
    os.environ["SPICE_USERINIT_DIR"] = str(folder / "spice")
    try:
        known = corners()
        if arguments.corner not in known:
            raise NetlistError(f"no corner {arguments.corner}; the locked corners are {', '.join(known)}")
        corner = known[arguments.corner]
        options = spice_options()
        flop_path = folder / "flop.spice"
        flop_path.write_text(flop_netlist(STANDARD_CELLS))
        setup = Setup(flop_path, options, spice.flatten(ROOT / "cells" / "talrin.spice", set()), corner)

        # check the groups against the whole deck
        header_path = folder / "header.spice"
        header_path.write_text(header(1, options, corner))
        text = spice.deck(body(), header_path, flop_path)
        if setup.cells not in text:
            raise NetlistError("cells/ changed while the set-up was written")
        found = devices(text)
        check_groups(found, groups)
        progress(f"{len(found)} kit devices in {len(groups)} groups, at {corner.name}")
        sizes = {role: device_size(text, cell, name) for role, (cell, name) in ROLES.items()}
    except (NetlistError, OSError, tomllib.TOMLDecodeError) as error:
        progress(f"error: {error}")
        return 1

    # run the nominal deck for the bias point
    progress("nominal run with every device's mismatch off")
    nominal = Run("nominal", 1, folder / "nominal", (), operating_point=True)
    frequencies, failures = run_all([nominal], setup, 1)
    if failures:
        progress("error: the nominal run failed, so nothing else is run")
        return 1
    try:
        bias = post.read_params(nominal.folder / "bias.params", BIAS_NAMES)
    except MeasureError as error:
        progress(f"error: {error}")
        return 1
    dac = bias["nmos_ids"] + bias["steer_ids"] - bias["input_ids"]
    progress(f"nominal {frequencies[nominal] / 1e6:.3f} MHz; master {bias['nmos_ids'] * 1e6:.2f} uA from "
             f"input {bias['input_ids'] * 1e6:.2f} uA and DAC {dac * 1e6:.2f} uA less the divider's share "
             f"{bias['steer_ids'] * 1e6:.2f} uA; PMOS diode {bias['pmos_ids'] * 1e6:.2f} uA")

    # list the current probes and the samples
    probes = {
        "isum_low": f"IPROBE 0 xdut.xcore.isum {-STEP * bias['nmos_ids']:.6e}",
        "isum_high": f"IPROBE 0 xdut.xcore.isum {STEP * bias['nmos_ids']:.6e}",
        "vbp_low": f"IPROBE xdut.xcore.vbp 0 {-STEP * bias['pmos_ids']:.6e}",
        "vbp_high": f"IPROBE xdut.xcore.vbp 0 {STEP * bias['pmos_ids']:.6e}",
    }
    runs = [Run(f"probe_{name}", 1, folder / f"probe_{name}", (), probe=line) for name, line in probes.items()]
    everything = tuple(members for label, members in groups.values())
    for group in [*groups, "all"]:
        kept = everything if group == "all" else (groups[group][1],)
        runs += [Run(group, seed, folder / group / f"sample_{seed:02d}", kept) for seed in seeds]

    # run them four at a time
    progress(f"{len(runs)} runs, {arguments.jobs} at a time")
    results, failed = run_all(runs, setup, arguments.jobs, 1, len(runs) + 1)
    failures.update(failed)

    # take the slopes for the estimate
    slopes = {}
    probe_frequency = {run.group.removeprefix("probe_"): value for run, value in results.items()
                       if run.group.startswith("probe_")}
    if len(probe_frequency) == len(probes):
        slopes["whole"] = sensitivity(probe_frequency["isum_low"], probe_frequency["isum_high"])
        slopes["pmos_half"] = sensitivity(probe_frequency["vbp_low"], probe_frequency["vbp_high"])
        coefficients = kit_coefficients(MODELS / "sg13g2_moslv_mismatch.lib")
        estimate, current = estimates(sizes, bias, slopes["whole"], slopes["pmos_half"], coefficients)
    else:
        estimate, current = {}, {}

    # take each group's spread, none for a group with a failed run
    order = [*groups, "all"]
    ratios, means, counts, lost = {}, {}, {}, {}
    for group in order:
        values = [results[run] for run in runs if run.group == group and run in results]
        counts[group] = len(values)
        lost[group] = sum(1 for run in failures if run.group == group)
        if not lost[group]:
            means[group], ratios[group] = spread(values)
    complete = all(group in ratios for group in groups)
    squares = sum(ratios[group] ** 2 for group in groups) if complete else 0.0

    # print one row per group
    print("| Group | Devices | Samples | Mean (MHz) | sigma/mean (%) | 90 % interval (%) | Share of variance (%) "
          "| Budget (%) | Estimate (%) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for group in order:
        label = "every device" if group == "all" else groups[group][0]
        budget = f"{BUDGET_PCT[group]:.1f}" if group in BUDGET_PCT else ""
        guess = f"{estimate[group] * 100:.2f}" if group in estimate else ""
        if lost[group]:
            print(f"| {group} | {label} | {counts[group]} of {len(seeds)}, {lost[group]} failed | | | | | "
                  f"{budget} | {guess} |")
            continue
        low, high = sigma_interval(ratios[group], counts[group])
        share = f"{ratios[group] ** 2 / squares * 100:.1f}" if complete and group != "all" and squares else ""
        print(f"| {group} | {label} | {counts[group]} | {means[group] / 1e6:.2f} | {ratios[group] * 100:.2f} | "
              f"{low * 100:.2f} to {high * 100:.2f} | {share} | {budget} | {guess} |")
    if complete:
        print(f"| root sum of squares | groups above | | | {math.sqrt(squares) * 100:.2f} | | | | |")

    # print the estimate's inputs
    if slopes:
        print()
        print(f"gm/id: NMOS master {bias['nmos_gm'] / bias['nmos_ids']:.2f} /V, "
              f"PMOS diode {bias['pmos_gm'] / bias['pmos_ids']:.2f} /V")
        print(f"frequency slope: {slopes['whole']:.3f} against isum, {slopes['pmos_half']:.3f} against the PMOS "
              f"diode's current alone")
        print("current sigma (%): " + ", ".join(f"{role.replace('_', ' ')} {value * 100:.2f}"
                                                for role, value in current.items()))

    # report the cost and the failures
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"{len(runs) + 1} runs, ngspice CPU time {usage.ru_utime + usage.ru_stime:.0f} s, "
             f"wall time {time.monotonic() - started:.0f} s, in {folder}")
    for run, error in sorted(failures.items(), key=lambda item: (item[0].group, item[0].seed)):
        progress(f"failed: {run.group} seed {run.seed}: {error}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
