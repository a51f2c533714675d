import contextlib
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402
PERIOD = 1 / 2.048e6
STEP_AT = 20e-9          # the reference swap in the OTA decks
GAIN_SPAN = 0.72         # X over which the gain is quoted, as in ota1_dc
LIMIT_GAIN = 100.0       # incremental gain that ends the usable swing
SETTLE_TIME = 230e-9     # least integration time the clock leaves integrator 1
FLICKER_BAND = (31.0, 8e3)


class CharacterisationError(Exception):
    pass


# RUNNING NGSPICE

def spiceinit(folder):
    """The kit's device models compiled for ngspice, loaded before every deck, on one thread."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (kit / name).is_file():
            raise CharacterisationError(f"missing device model {kit / name}")
        lines.append(f"osdi {kit / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(body, folder, includes=(), params=""):
    """Runs a deck of the project in its own folder, with the corner's models and cells from sign-off
    in front of it. Relative includes of the deck are made absolute, and extra parameter lines go
    after the deck's own, so that they win."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise CharacterisationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
    text = Path(body).read_text().splitlines()
    lines = [text[0], f".include {header}", f".include {netlist}"]
    lines += [f".include {Path(name).resolve()}" for name in includes]
    for line in text[1:]:
        found = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if found:
            line = f".include {(Path(body).parent / found.group(1)).resolve()}"
        lines.append(line)
    if params:
        control = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
        lines.insert(control, params)
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    failed = [line for line in log.splitlines()
              if re.search(r"(?i)^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted", line)]
    if done.returncode != 0 or failed:
        raise CharacterisationError(f"{deck}: " + (failed[0] if failed else f"ngspice exited {done.returncode}"))


def read_table(path):
    """A wrdata table with a header line of vector names, as a dict of columns."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CharacterisationError(f"missing table {path}") from error
    if len(lines) < 3:
        raise CharacterisationError(f"{path} holds no data")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise CharacterisationError(f"{path}: a vector name is repeated (a complex vector?)")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise CharacterisationError(f"{path}: unreadable number") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path}: rows do not match the header {names}")
    return {name: data[:, k] for k, name in enumerate(names)}


# OTA IN ITS PHASE 2 NETWORK

def ota_transfer(rising, falling):
    """The summing-node voltage s against the output X, both differential, from the two halves of the
    DC sweep. Returns (X, s) over the usable swing, the smallest gain over plus and minus GAIN_SPAN, the
    offset (s at X = 0, referred to the input with the sign that adds to it) and the output limit: the
    smaller |X| at which the incremental gain first falls below LIMIT_GAIN."""
    output, summing = [], []
    for table in (falling, rising):
        output.append(table["v(np)"] - table["v(nn)"])
        summing.append(table["v(sump)"] - table["v(sumn)"])
    output, summing = np.concatenate(output), np.concatenate(summing)
    order = np.argsort(output)
    output, summing = output[order], summing[order]
    keep = np.concatenate(([True], np.diff(output) > 1e-6))
    output, summing = output[keep], summing[keep]
    if output.size < 10 or output[0] > -GAIN_SPAN or output[-1] < GAIN_SPAN:
        raise CharacterisationError(f"the sweep reaches only {output[0]:.3f} to {output[-1]:.3f} V")
    gains = -np.diff(output) / np.diff(summing)
    middle = (output[1:] + output[:-1]) / 2
    centre = int(np.argmin(np.abs(middle)))
    if gains[centre] < LIMIT_GAIN:
        raise CharacterisationError(f"the gain at zero output is {gains[centre]:.3g}, below {LIMIT_GAIN:g}")
    low = centre
    while low > 0 and gains[low - 1] >= LIMIT_GAIN:
        low -= 1
    high = centre
    while high < gains.size - 1 and gains[high + 1] >= LIMIT_GAIN:
        high += 1
    usable = slice(low, high + 2)
    limit = float(min(-output[low], output[high + 1]))
    span = np.abs(middle) <= GAIN_SPAN
    offset = float(np.interp(0.0, output, summing))
    return (output[usable], summing[usable], float(20 * np.log10(gains[span].min())), -offset, limit)


def ota_step(table, step_at=STEP_AT):
    """Slew rate, linear time constant and first kick of the output after the reference swap. The
    time constant comes from the passage from 10 % to 1 % of the step left; the slew rate is the
    steepest 1 ns slope after the kick; the kick is the output's move against the step, as a share
    of the step."""
    time, output = table["time"], table["v(np)"] - table["v(nn)"]
    before = output[time < step_at]
    if before.size < 2 or time[-1] < step_at + 200e-9:
        raise CharacterisationError("the step table does not cover the step")
    start, final = float(before[-1]), float(output[-1])
    step = final - start
    if abs(step) < 0.1:
        raise CharacterisationError(f"the output stepped only {step:.3g} V")
    after = time >= step_at
    against = -(output[after] - start) * np.sign(step)
    kick = max(float(against.max()), 0.0) / abs(step)
    turn = np.nonzero(after)[0][int(np.argmax(against))]

    left = np.abs(output - final) / abs(step)
    def last_above(share):
        found = np.nonzero(left > share)[0]
        return float(time[found[-1]]) if found.size else step_at

    tail = time >= time[-1] - 50e-9
    if np.ptp(output[tail]) > 1e-4 * abs(step):
        raise CharacterisationError("the output is still moving at the end of the step table")
    ten, one = last_above(0.1), last_above(0.01)
    if one <= ten:
        raise CharacterisationError("the output does not settle from 10 % to 1 %")
    tau = (one - ten) / np.log(10)
    grid = np.arange(time[turn], ten, 0.1e-9)
    if grid.size < 12:
        slew = abs(step) / max(ten - step_at, 1e-9)
    else:
        smooth = np.interp(grid, time, output)
        slew = float(np.max(np.abs(smooth[10:] - smooth[:-10])) / 1e-9)
    return {"tau": tau, "slew": slew, "kick": kick, "step": step}


def ota_noise(table):
    """OTA noise referred to its input from .noise in the phase 2 network: the white floor, the flicker
    coefficient K of K/f fitted over the signal band, and the rms of the white part as the integrator
    samples it, taken through the network's own noise bandwidth (pi/2 times its -3 dB frequency). An
    estimate: ngspice has no periodic noise analysis."""
    frequency = table["frequency"]
    output, referred = table["onoise_spectrum"], table["inoise_spectrum"]
    density = referred ** 2
    white_band = (frequency >= 1e5) & (frequency <= 1e7)
    if not np.any(white_band) or frequency[0] > FLICKER_BAND[0]:
        raise CharacterisationError("the noise sweep does not span 31 Hz to 10 MHz")
    white = float(density[white_band].min())
    band = (frequency >= FLICKER_BAND[0]) & (frequency <= FLICKER_BAND[1])
    flicker = float(np.median(np.clip(density[band] - white, 0, None) * frequency[band]))
    gain = output / referred
    flat = float(np.interp(1e4, frequency, gain))
    falling = np.nonzero((frequency > 1e4) & (gain < flat / np.sqrt(2)))[0]
    if not falling.size:
        raise CharacterisationError("the network's noise gain never falls by 3 dB")
    k = falling[0]
    corner = float(np.exp(np.interp(flat / np.sqrt(2), [gain[k], gain[k - 1]],
                                     [np.log(frequency[k]), np.log(frequency[k - 1])])))
    bandwidth = np.pi / 2 * corner
    return {"white": white, "flicker": flicker, "thermal_rms": float(np.sqrt(white * bandwidth)),
            "noise_bandwidth": bandwidth}


def characterise_ota(which, folder):
    """Every figure of OTA1 or OTA2 that the model takes, from one run of its phase 2 deck."""
    run_deck(ROOT / "model" / f"ota{which}_phase2.sp", folder)
    output, summing, gain_db, offset, limit = ota_transfer(read_table(folder / "transfer_rising.txt"),
                                                           read_table(folder / "transfer_falling.txt"))
    step = ota_step(read_table(folder / "step.txt"))
    noise = ota_noise(read_table(folder / "noise.txt"))
    return {"output": output, "summing": summing, "gain_db": gain_db, "offset": offset, "limit": limit,
            **step, **noise}


# CAPACITORS

def unit_capacitance(folder):
    """One 12.9 um cap_cmim unit at the corner, from its current at 1 MHz."""
    run_deck(ROOT / "model" / "unit_capacitor.sp", folder)
    table = read_table(folder / "unit_capacitor.txt")
    value = float(np.median(table["capacitance"]))
    if not 100e-15 < value < 500e-15:
        raise CharacterisationError(f"a unit capacitor of {value * 1e15:.1f} fF is not a cap_cmim unit")
    return value


def capacitor_units(netlist):
    """cap_cmim units of each capacitor of the two integrators in the netlist that is simulated: Cs1
    and Ci1 of integrator1_network, Cs2, Cd2 and Ci2 of integrator2_network, counted on the P side and
    checked against the N side."""
    text = Path(netlist).read_text()
    nets = {"integrator1_network": {"cs1": ("tp", "bp"), "ci1": ("sum_p", "outp")},
            "integrator2_network": {"cs2": ("tp", "bp"), "cd2": ("tp", "dp"), "ci2": ("sum_p", "outp")}}
    mirror = {"tp": "tn", "bp": "bn", "dp": "dn", "sum_p": "sum_n", "outp": "outn"}
    units = {}
    for cell, wanted in nets.items():
        found = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", text)
        if not found:
            raise CharacterisationError(f"the netlist has no subcircuit {cell}")
        pairs = []
        for line in found.group(1).splitlines():
            fields = line.lower().split()
            if len(fields) >= 4 and fields[0].startswith("x") and fields[3] == "cap_cmim":
                size = {key: value for key, _, value in (f.partition("=") for f in fields[4:])}
                if "m" in size:
                    raise CharacterisationError(f"{cell}: a cap_cmim with m=, which counts one draw: {line.strip()}")
                if size.get("w") != "12.9u" or size.get("l") != "12.9u":
                    raise CharacterisationError(f"{cell}: a cap_cmim of another size: {line.strip()}")
                pairs.append(frozenset(fields[1:3]))
        for name, (one, two) in wanted.items():
            p_side = pairs.count(frozenset((one, two)))
            n_side = pairs.count(frozenset((mirror[one], mirror[two])))
            if p_side == 0 or p_side != n_side:
                raise CharacterisationError(f"{cell}: {name} has {p_side} units on the P side and {n_side} on the N side")
            units[name] = p_side
    return units


# COMPARATOR

@contextlib.contextmanager
def reading(folder):
    """post's measurements read their tables from SIGNOFF_DIR."""
    previous = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(folder)
    try:
        yield
    finally:
        if previous is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = previous


def characterise_comparator(folder):
    """Offset and hysteresis from the comparator's two binary searches at the corner."""
    run_deck(ROOT / "benches" / "comparator_offset.sp", folder, params=".param steps=11")
    with reading(folder):
        figures = post.comparator_offset()
    return {"offset": figures["offset_mv"] * 1e-3, "hysteresis": figures["hysteresis_mv"] * 1e-3}


# PARAMETERS OF THE MODEL

def parameters(folder, netlist, temperature, comparator=True):
    """Runs the block decks in folder and returns the model's parameters and the figures to print."""
    ota1 = characterise_ota(1, folder / "ota1")
    ota2 = characterise_ota(2, folder / "ota2")
    unit = unit_capacitance(folder / "capacitor")
    units = capacitor_units(netlist)
    comparator_figures = characterise_comparator(folder / "comparator") if comparator else {"offset": 0.0, "hysteresis": 0.0}
    values = {"temperature": temperature, "period": PERIOD, "vref": 1.0,
              **{name: count * unit for name, count in units.items()},
              "x1_limit": ota1["limit"], "x2_limit": ota2["limit"],
              "tau1": ota1["tau"], "tau2": ota2["tau"], "slew1": ota1["slew"], "slew2": ota2["slew"],
              "kick1": ota1["kick"], "kick2": ota2["kick"],
              "settle_time1": SETTLE_TIME, "settle_time2": SETTLE_TIME,
              "comparator_offset": comparator_figures["offset"],
              "comparator_hysteresis": comparator_figures["hysteresis"],
              "ota1_thermal": ota1["thermal_rms"], "ota1_flicker": ota1["flicker"],
              "ota2_thermal": ota2["thermal_rms"]}
    points = {"ota1_point": (ota1["output"], ota1["summing"]), "ota2_point": (ota2["output"], ota2["summing"])}
    figures = {"ota1_gain_db": ota1["gain_db"], "ota2_gain_db": ota2["gain_db"],
               "ota1_offset_mv": ota1["offset"] * 1e3, "ota2_offset_mv": ota2["offset"] * 1e3,
               "x1_limit_v": ota1["limit"], "x2_limit_v": ota2["limit"],
               "tau1_ns": ota1["tau"] * 1e9, "tau2_ns": ota2["tau"] * 1e9,
               "slew1_v_per_us": ota1["slew"] * 1e-6, "slew2_v_per_us": ota2["slew"] * 1e-6,
               "ota1_white_nv": np.sqrt(ota1["white"]) * 1e9, "ota1_flicker_k": ota1["flicker"],
               "ota1_thermal_uv": ota1["thermal_rms"] * 1e6, "ota2_thermal_uv": ota2["thermal_rms"] * 1e6,
               "unit_ff": unit * 1e15, **{f"{name}_units": count for name, count in units.items()},
               "comparator_offset_mv": comparator_figures["offset"] * 1e3,
               "comparator_hysteresis_mv": comparator_figures["hysteresis"] * 1e3}
    return values, points, figures


def write_parameters(path, values, points):
    lines = [f"{name} {value:.9g}" for name, value in values.items()]
    for name, (output, summing) in points.items():
        lines += [f"{name} {x:.9g} {s:.9g}" for x, s in zip(output, summing)]
    Path(path).write_text("\n".join(lines) + "\n")
