# ==============================================================================
# blocks.py  Block simulations that parameterise the model
# ==============================================================================
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import loop, measures, netlist, noise

ROOT   = Path(__file__).resolve().parent.parent
DECKS  = ROOT / "benches" / "model"

# DC sweep of the differential output, past the peak states of a full-scale
# input so that the model never extrapolates inside the loop's range
SWEEP_SPAN = 0.8
SWEEP_STEP = 0.05

# comparator staircase, differential at the adder top plates
STAIR_STEP   = 0.2e-3
STAIR_LEVELS = 11
STAIR_SETTLE = 2
TCLK         = 151.5e-9
TSTART       = 5e-9

FLICKER_LOW  = 1.0           # lowest frequency of the .noise sweep, in Hz
SEED         = 1


class BlockError(RuntimeError):
    """A block simulation failed or left a result that cannot be read."""


@dataclass(frozen=True)
class NoiseInputs:
    thermal1: float
    thermal2: float
    frequency: np.ndarray
    flicker1: np.ndarray
    flicker2: np.ndarray
    comparator_node: float
    period: float
    temp: float
    strongarm: float = 0.0


# ------------------------------------------------------------------------------
# Running decks
# ------------------------------------------------------------------------------
def _deck(name, header, cells, folder, **fields):
    text = (DECKS / name).read_text()
    text = text.replace(".include HEADER", f".include {header}")
    text = text.replace(".include NETLIST", f".include {cells}")
    text = text.replace("FOLDER", str(folder))
    for key, field in fields.items():
        text = text.replace(key, field)
    path = folder / name
    path.write_text(text)
    return path


def _run(path):
    run = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    path.with_suffix(".log").write_text(log)
    if run.returncode != 0:
        raise BlockError(f"ngspice failed on {path.name} with exit code {run.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "aborted" in lowered:
            raise BlockError(f"{path.name}: {line.strip()}")
    return log


def echoed(log, name):
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == name:
            try:
                return float(words[1])
            except ValueError:
                break
    raise BlockError(f"no figure {name} in the log")


def table(path):
    """Columns of a wrdata file by name (the first of repeated names)."""
    if not path.is_file():
        raise BlockError(f"no result file {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise BlockError(f"{path.name} holds no rows")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BlockError(f"{path.name}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.isfinite(rows).all():
        raise BlockError(f"{path.name}: ragged or non-numeric rows")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, rows[:, index])
    return columns


def column(columns, name, path):
    if name not in columns:
        raise BlockError(f"no column {name} in {path}")
    return columns[name]


# ------------------------------------------------------------------------------
# Integrators
# ------------------------------------------------------------------------------
def _mim_lines(sizes):
    units, saves, currents = [], [], []
    for index, (width, length) in enumerate(sizes):
        units.append(f"vmim{index} mim{index} 0 dc 0 ac 1\n"
                     f"xmim{index} mim{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}")
        saves.append(f"i(vmim{index})")
        currents.append(f"cmim{index}")
    lets = "".join(f"let cmim{index} = mag(i(vmim{index}))\n" for index in range(len(sizes)))
    return "\n".join(units), " ".join(saves), " ".join(currents), lets


def integrators(header, cells, folder, sizes):
    units, saves, currents, lets = _mim_lines(sizes)
    path = _deck("integrators.sp", header, cells, folder, MIM_UNITS=units,
                 MIM_SAVES=saves, SWEEP_SPAN=f"{SWEEP_SPAN:g}", SWEEP_STEP=f"{SWEEP_STEP:g}",
                 MIM_CURRENTS=currents)
    text = path.read_text().replace("ac lin 1 1meg 1meg\n", "ac lin 1 1meg 1meg\n" + lets)
    path.write_text(text)
    log = _run(path)

    static = table(folder / "static.txt")
    measured = table(folder / "units.txt")
    frequency = column(measured, "frequency", "units.txt")[0]
    unit_values = {}
    for index, size in enumerate(sizes):
        current = column(measured, f"cmim{index}", "units.txt")[0]
        unit_values[size] = current / (2 * np.pi * frequency)
        if not unit_values[size] > 0:
            raise BlockError(f"MIM unit {size} measured no capacitance")

    return {
        "static1": measures.static_transfer(column(static, "x1", "static.txt"),
                                            column(static, "e1", "static.txt")),
        "static2": measures.static_transfer(column(static, "x2", "static.txt"),
                                            column(static, "e2", "static.txt")),
        "units": unit_values,
        "ota1_ua": echoed(log, "ota1_supply_ua"),
        "ota2_ua": echoed(log, "ota2_supply_ua"),
    }


def steps(header, cells, folder):
    path = _deck("step.sp", header, cells, folder)
    log = _run(path)
    wave = table(folder / "step.txt")
    time = column(wave, "time", "step.txt")
    edge, end = echoed(log, "edge_s"), echoed(log, "end_s")
    slew1, kick1, step1 = measures.step_response(time, column(wave, "out1", "step.txt"), edge, end)
    slew2, kick2, step2 = measures.step_response(time, column(wave, "out2", "step.txt"), edge, end)
    return {"slew1": slew1, "kick1": kick1, "slew2": slew2, "kick2": kick2}


def spectra(header, cells, folder):
    path = _deck("noise.sp", header, cells, folder)
    _run(path)
    result = {}
    for index in (1, 2):
        name = f"noise{index}.txt"
        columns = table(folder / name)
        frequency = column(columns, "frequency", name)
        total = column(columns, "onoise_spectrum", name) ** 2
        flicker = sum((values ** 2 for key, values in columns.items()
                       if key.startswith("onoise.") and key.endswith(".1overf")),
                      np.zeros_like(total))
        if not flicker.any():
            raise BlockError(f"{name} holds no flicker noise")
        thermal = np.clip(total - flicker, 0.0, None)
        result[index] = (frequency, np.sqrt(flicker), float(np.sqrt(np.trapezoid(thermal, frequency))))
    closed = table(folder / "closed.txt")
    frequency = column(closed, "frequency", "closed.txt")
    result["tau1"] = measures.closed_loop_tau(frequency, column(closed, "hs1m", "closed.txt"))
    result["tau2"] = measures.closed_loop_tau(frequency, column(closed, "hs2m", "closed.txt"))
    return result


# ------------------------------------------------------------------------------
# Comparator and clocks
# ------------------------------------------------------------------------------
def staircase():
    """Levels of the staircase, one a cycle, rising then falling."""
    rising = STAIR_STEP * (np.arange(STAIR_LEVELS) - (STAIR_LEVELS - 1) / 2)
    settle = np.full(STAIR_SETTLE, rising[0])
    return np.concatenate((settle, rising, rising[-2::-1]))


def _pwl(levels, sign):
    """The operating point sees zero, because the plates reach the comparator
    through capacitors; each level is set in phi2 before its decision."""
    points = [(0.0, 0.0)]
    before = 0.0
    for index, level in enumerate(levels):
        change = TSTART + (index - 1) * TCLK + 0.75 * TCLK
        points += [(max(change, 1e-9), before), (max(change, 1e-9) + 1e-9, level)]
        before = level
    return " ".join(f"{time:.6g} {sign * 0.5 * level:.6g}" for time, level in points)


def comparator(header, cells, folder, vdd):
    levels = staircase()
    stop = TSTART + (levels.size + 0.5) * TCLK
    path = _deck("comparator.sp", header, cells, folder, RAMP_P=_pwl(levels, 1),
                 RAMP_N=_pwl(levels, -1), STOP_TIME=f"{stop:.6g}")
    _run(path)
    wave = table(folder / "comparator.txt")
    time = column(wave, "time", "comparator.txt")
    half = 0.5 * vdd
    phi1 = column(wave, "phi1", "comparator.txt")
    phi2 = column(wave, "phi2", "comparator.txt")
    phi2d = column(wave, "phi2d", "comparator.txt")
    bit = column(wave, "bit", "comparator.txt")
    diff = column(wave, "cmp_p", "comparator.txt") - column(wave, "cmp_n", "comparator.txt")

    inputs, decisions = [], []
    for cycle in range(STAIR_SETTLE, levels.size):
        strobe = measures.crossing(time, phi1, half, False, TSTART + cycle * TCLK)
        inputs.append(np.interp(strobe - 2e-9, time, diff))
        decisions.append(int(np.interp(strobe + TCLK / 4, time, bit) > half))
    rising, falling = measures.trip_points(inputs, decisions)

    # windows of the cycle after the settling cycles
    start = TSTART + STAIR_SETTLE * TCLK
    fall1 = measures.crossing(time, phi1, half, False, start)
    rise2 = measures.crossing(time, phi2, half, True, fall1)
    rise2d = measures.crossing(time, phi2d, half, True, fall1)
    fall2 = measures.crossing(time, phi2, half, False, rise2)
    next_fall1 = measures.crossing(time, phi1, half, False, fall2)
    return {"offset": 0.5 * (rising + falling), "hysteresis": rising - falling,
            "window1": fall2 - rise2d, "window2": fall2 - rise2,
            "period": next_fall1 - fall1}


def strongarm(header, cells, folder):
    """The StrongARM's own input noise per decision, from its input-referred
    density in the integration phase at 100 MHz (white there) over the
    integration time: a current integrated on the latch nodes for T has a
    noise bandwidth of 1 / (2 T), so sigma = sqrt(density^2 / (2 T)). The
    integration ends when the output common mode has fallen 0.4 V, about one
    PMOS threshold, where the cross-coupled PMOS pair takes over."""
    integration = echoed(_run(_deck("strongarm_time.sp", header, cells, folder)), "integration_s")
    density = echoed(_run(_deck("strongarm_noise.sp", header, cells, folder)), "input_density")
    if not (0 < integration < 10e-9) or not density > 0:
        raise BlockError(f"StrongARM: integration {integration:.3g} s, density {density:.3g} V/rtHz")
    return {"integration": integration, "density": density,
            "sigma": float(np.sqrt(density ** 2 / (2 * integration)))}


# ------------------------------------------------------------------------------
# Whole characterisation
# ------------------------------------------------------------------------------
def characterise(header, cells, folder, vdd, temp):
    """Parameters and noise inputs of the model from the block runs."""
    folder = Path(folder)
    text = Path(cells).read_text()
    try:
        int1 = netlist.capacitors(text, "gibis_int1")
        int2 = netlist.capacitors(text, "gibis_int2")
        adder = netlist.capacitors(text, "gibis_adder")
        quantizer = netlist.capacitors(text, "gibis_comparator")
    except netlist.NetlistError as error:
        raise BlockError(str(error)) from None
    sizes = sorted(set(int1.sizes()) | set(int2.sizes()) | set(adder.sizes()))

    blocks = integrators(header, cells, folder, sizes)
    slewing = steps(header, cells, folder)
    noise_runs = spectra(header, cells, folder)
    timing = comparator(header, cells, folder, vdd)
    latch = strongarm(header, cells, folder)
    unit = lambda width, length: blocks["units"][(width, length)]  # noqa: E731

    # both halves averaged
    def mean(caps, pairs, around=None):
        values = []
        for side in "pn":
            if around:
                net, exclude = around
                values.append(caps.around(net + side, unit,
                                          tuple(name + side for name in exclude)))
            else:
                a, b = pairs
                values.append(caps.between(a + side, b + side, unit))
        return 0.5 * sum(values)

    cin1 = mean(int1, ("cs_top_", "cs_in_"))
    cz1 = mean(int1, ("cs_top_", "cs_z_"))
    cf1 = mean(int1, ("sum_", "out_"))
    cp1 = mean(int1, None, ("sum_", ("out_",)))
    ct1 = mean(int1, None, ("cs_top_", ("cs_in_", "cs_z_")))
    cs2 = mean(int2, ("cs_top_", "cs_bot_"))
    cf2 = mean(int2, ("cf_sum_", "cf_out_"))
    cp2 = mean(int2, None, ("sum_", ())) + mean(int2, None, ("cf_sum_", ("cf_out_",)))
    ct2 = mean(int2, None, ("cs_top_", ("cs_bot_",)))
    adder_g = mean(adder, ("cmp_", "bg_"))
    adder_x1 = mean(adder, ("cmp_", "b1_"))
    adder_x2 = mean(adder, ("cmp_", "b2_"))
    node = mean(adder, None, ("cmp_", ())) + mean(quantizer, None, ("cmp_", ()))
    for name, capacitance in (("Cs1", cin1), ("Cf1", cf1), ("Cs2", cs2), ("Cf2", cf2),
                              ("adder input", adder_g)):
        if not capacitance > 0:
            raise BlockError(f"the netlist holds no {name} capacitor")

    # quantizer input referred to y = g u + c1 x1 + c2 x2
    to_y = loop.ideal.GAIN * node / adder_g
    params = loop.Parameters(
        cin1=cin1, cz1=cz1, cf1=cf1, cp1=cp1, ct1=ct1,
        cs2=cs2, cf2=cf2, cp2=cp2, ct2=ct2,
        adder_g=adder_g, adder_x1=adder_x1, adder_x2=adder_x2,
        static1=blocks["static1"], static2=blocks["static2"],
        settle1=loop.Settling(tau=noise_runs["tau1"], slew=slewing["slew1"],
                              kick=slewing["kick1"], window=timing["window1"]),
        settle2=loop.Settling(tau=noise_runs["tau2"], slew=slewing["slew2"],
                              kick=slewing["kick2"], window=timing["window2"]),
        comparator_offset=to_y * timing["offset"],
        comparator_hysteresis=to_y * timing["hysteresis"])

    frequency, flicker1, thermal1 = noise_runs[1]
    frequency2, flicker2, thermal2 = noise_runs[2]
    if not np.array_equal(frequency, frequency2):
        raise BlockError("the two noise sweeps differ in frequency")
    inputs = NoiseInputs(thermal1=thermal1, thermal2=thermal2, frequency=frequency,
                         flicker1=flicker1, flicker2=flicker2, comparator_node=node,
                         period=timing["period"], temp=temp, strongarm=latch["sigma"])
    figures = {
        "ota1_supply_ua": blocks["ota1_ua"], "ota2_supply_ua": blocks["ota2_ua"],
        "ota1_tau_ns": 1e9 * noise_runs["tau1"], "ota2_tau_ns": 1e9 * noise_runs["tau2"],
        "ota1_slew_v_per_us": 1e-6 * slewing["slew1"],
        "ota2_slew_v_per_us": 1e-6 * slewing["slew2"],
        "integration_window_ns": 1e9 * timing["window1"],
        "comparator_offset_mv": 1e3 * timing["offset"],
        "comparator_hysteresis_mv": 1e3 * timing["hysteresis"],
        "strongarm_integration_ns": 1e9 * latch["integration"],
        "strongarm_density_nv": 1e9 * latch["density"],
        "strongarm_noise_uv": 1e6 * latch["sigma"],
        "cs1_ff": 1e15 * (cin1 + cz1), "cf1_ff": 1e15 * cf1, "cp1_ff": 1e15 * cp1,
        "cs2_ff": 1e15 * cs2, "cf2_ff": 1e15 * cf2,
        "a1": params.a1, "g": params.g, "a2": params.a2, "c1": params.c1, "c2": params.c2,
    }
    return params, inputs, figures


def from_environment(folder=None):
    """characterise() at the corner that signoff describes in the environment."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        folder = Path(folder or os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        raise BlockError(f"the signoff environment is incomplete: {error}") from None
    init = os.environ.get("SPICE_USERINIT_DIR")
    if not init or not (Path(init) / ".spiceinit").is_file():
        raise BlockError("SPICE_USERINIT_DIR holds no .spiceinit, so ngspice would miss"
                         " the [spice] init lines")
    folder.mkdir(parents=True, exist_ok=True)
    return characterise(header, cells, folder, vdd, temp)
