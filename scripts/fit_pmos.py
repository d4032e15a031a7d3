#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit_pmos.py  EKV-style fit of sg13_lv_pmos at L = 1 um
# ----------------------------------------------------------------------------
# Run as: fit_pmos.py [--out FILE] [--keep-logs DIR | --from-logs DIR]
#                     [--corners tt:27,ss:85]
# PDK_ROOT must name the folder that holds ihp-sg13g2.
#
# The fitted form is that of MosFit::id in src/size.rs with voltages taken as
# magnitudes (vsg, vsd):
#   id = isq * squares * (F(vsg) - F(vsg - n vsd)) * (1 + lambda vsd)
#   F(v) = ln(1 + exp((v - vth) / (2 n VT)))^2
# Every corner is one .op run of independent devices. The residual is the
# natural log of fitted over simulated current, so the fit weighs every point
# by its relative error.

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

from standin import InputError, check_output, write_output

KIT = "ihp-sg13g2"
MODEL = "sg13_lv_pmos"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

PROCESSES = ["tt", "ss", "ff"]
TEMPS = [27.0, 85.0, -40.0]

# ---- Points -------------------------------------------------------------------
# Fitted device: one 10 um finger at L = 1 um, bulk at its source
WIDTH_UM = 10.0
LENGTH_UM = 1.0
FINGERS = 1

DIODE_UA = [1, 1.2, 1.5, 2, 2.5, 3, 4, 5, 6, 8,
            10, 12, 15, 20, 25, 30, 40, 50, 60, 80,
            100, 120, 150, 200]

# The output devices share the gate of the 10 uA diode, so they carry about
# 10 uA at 0.5 V source-drain, as the output of a 1:1 mirror would.
MIRROR_UA = 10
OUTPUT_V = [round(0.05 + 0.025 * step, 4) for step in range(31)]

# Driver of ten fingers, never used in the fit
DRIVER_WIDTH_UM = 100.0
DRIVER_FINGERS = 10
DRIVER_UA = [100, 200]
DRIVER_V = [0.12, 0.15, 0.20, 0.25]

# The ammeter of a diode must read its source current within this fraction.
DIODE_CURRENT_TOLERANCE = 0.01

# ---- Fit settings -------------------------------------------------------------
GRID_VTH = [round(0.15 + 0.01 * step, 3) for step in range(66)]
GRID_N = [round(1.0 + 0.05 * step, 3) for step in range(21)]
GRID_LAMBDA = 0.1
ITERATIONS = 100
STEP = 1e-6

# Printed precision of vth, n and lambda, applied in this order with the
# remaining parameters fitted again after each rounding
ROUNDING = [(1, 2), (0, 3), (3, 3)]
ISQ_DIGITS = 5

# ngspice writes these where a run went wrong.
ERROR_MARKS = [
    "error",
    "fatal",
    "failed",
    "aborted",
    "timestep too small",
    "no such command",
    "no such vector",
    "unable to open",
    "could not find a valid modelname",
    "cannot open",
    "singular matrix",
    "iteration limit",
    "no convergence",
    "warning",
]


class FitError(Exception):
    pass


# ---- Corners ------------------------------------------------------------------

def corner_name(process, temp):
    return f"{process}_{temp:g}"


def parse_corners(text):
    corners = []
    for item in text.split(","):
        process, _, temp = item.strip().partition(":")
        if process not in PROCESSES:
            raise FitError(f"--corners: unknown process {process!r} (known: {', '.join(PROCESSES)})")
        try:
            value = float(temp)
        except ValueError:
            raise FitError(f"--corners: {item.strip()!r} is not PROCESS:TEMP")
        if value not in TEMPS:
            raise FitError(f"--corners: no temperature {temp!r} (known: {', '.join(f'{t:g}' for t in TEMPS)})")
        if (process, value) in corners:
            raise FitError(f"--corners: {item.strip()!r} is named twice")
        corners.append((process, value))
    return corners


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


# ---- Deck ---------------------------------------------------------------------

def names():
    """Figure names of the deck, with the point each one belongs to."""
    diode = [(f"vsg_a{index:02d}", f"id_a{index:02d}") for index in range(1, len(DIODE_UA) + 1)]
    output = [f"id_b{index:02d}" for index in range(1, len(OUTPUT_V) + 1)]
    driver_diode = [(f"vsg_c{index}", f"id_c{index}") for index in range(1, len(DRIVER_UA) + 1)]
    driver_output = [[f"id_e{gate}_{index}" for index in range(1, len(DRIVER_V) + 1)]
                     for gate in range(1, len(DRIVER_UA) + 1)]
    return diode, output, driver_diode, driver_output


def number_text(value):
    return f"{value:.6g}"


def deck(process, temp):
    mirror_gate = f"nga{DIODE_UA.index(MIRROR_UA) + 1:02d}"
    device = f"{MODEL} w={number_text(WIDTH_UM)}u l={number_text(LENGTH_UM)}u ng={FINGERS}"
    driver = f"{MODEL} w={number_text(DRIVER_WIDTH_UM)}u l={number_text(LENGTH_UM)}u ng={DRIVER_FINGERS}"
    lines = [
        f"* fit_pmos  {MODEL} points at {process} {temp:g} C",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp:g}",
        "",
        "* diode points",
    ]
    for index, current in enumerate(DIODE_UA, 1):
        lines += [
            f"XMa{index:02d} nda{index:02d} nga{index:02d} 0 0 {device}",
            f"Vma{index:02d} nda{index:02d} nga{index:02d} 0",
            f"Ia{index:02d} nga{index:02d} 0 dc {number_text(current * 1e-6)}",
        ]

    lines += ["", f"* output points on the gate of the {MIRROR_UA} uA diode"]
    for index, voltage in enumerate(OUTPUT_V, 1):
        lines += [
            f"XMb{index:02d} ndb{index:02d} {mirror_gate} 0 0 {device}",
            f"Vdb{index:02d} ndb{index:02d} 0 dc {number_text(-voltage)}",
        ]

    lines += ["", "* driver diodes and their outputs"]
    for gate, current in enumerate(DRIVER_UA, 1):
        lines += [
            f"XMc{gate} ndc{gate} ngc{gate} 0 0 {driver}",
            f"Vmc{gate} ndc{gate} ngc{gate} 0",
            f"Ic{gate} ngc{gate} 0 dc {number_text(current * 1e-6)}",
        ]
        for index, voltage in enumerate(DRIVER_V, 1):
            lines += [
                f"XMe{gate}_{index} nde{gate}_{index} ngc{gate} 0 0 {driver}",
                f"Vde{gate}_{index} nde{gate}_{index} 0 dc {number_text(-voltage)}",
            ]

    # figures
    lines += ["", ".control", "set numdgt=10", "op"]
    diode, output, driver_diode, driver_output = names()
    for index, (vsg, current) in enumerate(diode, 1):
        lines += [f"let {vsg} = -v(nga{index:02d})", f"let {current} = i(vma{index:02d})"]
    for index, current in enumerate(output, 1):
        lines.append(f"let {current} = i(vdb{index:02d})")
    for gate, (vsg, current) in enumerate(driver_diode, 1):
        lines += [f"let {vsg} = -v(ngc{gate})", f"let {current} = i(vmc{gate})"]
        for index, name in enumerate(driver_output[gate - 1], 1):
            lines.append(f"let {name} = i(vde{gate}_{index})")
    for name in expected_names():
        lines.append(f"print {name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def expected_names():
    diode, output, driver_diode, driver_output = names()
    found = [name for pair in diode for name in pair] + output
    for pair, outputs in zip(driver_diode, driver_output):
        found += list(pair) + outputs
    return found


# ---- ngspice ------------------------------------------------------------------

def kit_spiceinit():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise FitError(f"PDK_ROOT is not set: it must name the folder that holds {KIT}")
    path = os.path.join(root, KIT, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(path):
        raise FitError(f"{path}: the kit's ngspice start-up file is missing")
    return root, path


def spiceinit_text():
    root, path = kit_spiceinit()
    with open(path, encoding="utf-8") as handle:
        kit_text = handle.read()
    # The machine may export another PDK, so the copy names its own.
    return (f"* ngspice start-up for the {KIT} fit, the kit's file follows\n"
            f"setcs PDK_ROOT = {root}\nsetcs PDK = {KIT}\nset num_threads=1\n\n{kit_text}")


def ngspice_environment():
    root, _ = kit_spiceinit()
    environment = dict(os.environ)
    environment.update({"PDK_ROOT": root, "PDK": KIT, "OMP_NUM_THREADS": "1"})
    return environment


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True,
                                env=ngspice_environment())
    except OSError as error:
        raise FitError(f"ngspice did not start ({error.strerror})")
    for line in (result.stdout + result.stderr).splitlines():
        found = re.search(r"\bngspice-\d+\b", line)
        if found:
            return found.group(0)
    raise FitError("`ngspice -v` printed no version line")


def run_ngspice(folder, process, temp):
    name = corner_name(process, temp)
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(spiceinit_text())
    with open(os.path.join(folder, f"{name}.sp"), "w", encoding="utf-8") as handle:
        handle.write(deck(process, temp))
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, env=ngspice_environment())
    except OSError as error:
        raise FitError(f"ngspice did not start for {name} ({error.strerror})")
    text = result.stdout + "\n" + result.stderr
    if result.returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-5:])
        raise FitError(f"ngspice failed on {name} (exit {result.returncode}): {tail}")
    return text


# ---- Log ----------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S*)\s*$", re.IGNORECASE)
PLAIN_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def read_log(text, source):
    """Every expected figure of one run. An error line, a missing, repeated
    or garbled figure fails."""
    if not text.strip():
        raise FitError(f"{source}: ngspice printed nothing")
    wanted = set(expected_names())
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        lower = line.strip().lower()
        if any(mark in lower for mark in ERROR_MARKS):
            raise FitError(f"{source}:{number}: ngspice reported {line.strip()!r}")
        found = FIGURE.match(line)
        if not found or found.group(1).lower() not in wanted:
            continue
        name, word = found.group(1).lower(), found.group(2)
        if not PLAIN_NUMBER.match(word) or not math.isfinite(float(word)):
            raise FitError(f"{source}:{number}: {name} = {word!r} is not a finite number")
        if name in figures:
            raise FitError(f"{source}:{number}: {name} is printed twice")
        figures[name] = float(word)
    missing = [name for name in expected_names() if name not in figures]
    if missing:
        raise FitError(f"{source}: figures not printed: {', '.join(missing)}")
    return figures


def points(figures, temp, source):
    """Fit and driver points as (label, squares, vsg, vsd, vt, id)."""
    vt = thermal_voltage(temp)
    squares = WIDTH_UM / LENGTH_UM
    driver_squares = DRIVER_WIDTH_UM / LENGTH_UM
    diode, output, driver_diode, driver_output = names()

    def diode_point(label, squares, vsg_name, id_name, set_current):
        vsg, current = figures[vsg_name], figures[id_name]
        if not 0.0 < vsg < 1.5:
            raise FitError(f"{source}: {vsg_name} = {vsg} V is outside 0 to 1.5 V")
        if abs(current / set_current - 1.0) > DIODE_CURRENT_TOLERANCE:
            raise FitError(f"{source}: {id_name} = {current} A is not the diode's {set_current} A "
                           f"within {DIODE_CURRENT_TOLERANCE:.0%}")
        return (label, squares, vsg, vsg, vt, current)

    def output_point(label, squares, vsg, vsd, id_name):
        current = figures[id_name]
        if not current > 0.0:
            raise FitError(f"{source}: {id_name} = {current} A, the source-drain current must be positive")
        return (label, squares, vsg, vsd, vt, current)

    fitted = {"diode": [], "output": []}
    for (vsg_name, id_name), current in zip(diode, DIODE_UA):
        label = f"diode {current:g} uA"
        fitted["diode"].append(diode_point(label, squares, vsg_name, id_name, current * 1e-6))
    mirror_vsg = fitted["diode"][DIODE_UA.index(MIRROR_UA)][2]
    for id_name, voltage in zip(output, OUTPUT_V):
        fitted["output"].append(output_point(f"output {voltage:g} V", squares, mirror_vsg, voltage, id_name))

    held_out = []
    for (vsg_name, id_name), outputs, current in zip(driver_diode, driver_output, DRIVER_UA):
        gate = diode_point(f"driver diode {current:g} uA", driver_squares, vsg_name, id_name, current * 1e-6)
        held_out.append(gate)
        for id_name, voltage in zip(outputs, DRIVER_V):
            label = f"driver {current:g} uA gate, {voltage:g} V"
            held_out.append(output_point(label, driver_squares, gate[2], voltage, id_name))
    return fitted, held_out


# ---- Model and fit ------------------------------------------------------------

def softplus(value):
    return value if value > 40.0 else math.log1p(math.exp(value))


def current(params, squares, vsg, vsd, vt):
    vth, n, isq, lam = params
    forward = softplus((vsg - vth) / (2.0 * n * vt))
    reverse = softplus((vsg - vth - n * vsd) / (2.0 * n * vt))
    return isq * squares * (forward * forward - reverse * reverse) * (1.0 + lam * vsd)


def residuals(params, data):
    found = []
    for _, squares, vsg, vsd, vt, simulated in data:
        fitted = current(params, squares, vsg, vsd, vt)
        found.append(math.log(fitted / simulated) if fitted > 0.0 else 50.0)
    return found


def cost(params, data):
    return sum(value * value for value in residuals(params, data))


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[row]) + [vector[row]] for row in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0.0:
            raise FitError("singular normal equations in the fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for entry in range(column, size + 1):
                rows[row][entry] -= factor * rows[column][entry]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][entry] * result[entry] for entry in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def closed_form_isq(params, data):
    """The isq that zeroes the mean log residual of the other parameters."""
    trial = (params[0], params[1], 1.0, params[3])
    logs = [math.log(simulated / current(trial, squares, vsg, vsd, vt))
            for _, squares, vsg, vsd, vt, simulated in data]
    return math.exp(sum(logs) / len(logs))


def levenberg_marquardt(params, free, data):
    """Log-residual least squares over the free parameters, isq on a log scale."""
    def unpack(vector):
        full = list(params)
        for index, value in zip(free, vector):
            full[index] = math.exp(value) if index == 2 else value
        return full

    vector = [math.log(params[index]) if index == 2 else params[index] for index in free]
    damping = 1e-3
    present = residuals(unpack(vector), data)
    present_cost = sum(value * value for value in present)
    for _ in range(ITERATIONS):
        columns = []
        for position in range(len(vector)):
            moved = list(vector)
            moved[position] += STEP
            shifted = residuals(unpack(moved), data)
            columns.append([(after - before) / STEP for after, before in zip(shifted, present)])
        normal = [[sum(a * b for a, b in zip(columns[i], columns[j])) for j in range(len(vector))]
                  for i in range(len(vector))]
        gradient = [sum(a * b for a, b in zip(columns[i], present)) for i in range(len(vector))]
        for i in range(len(vector)):
            normal[i][i] *= 1.0 + damping
        step = solve(normal, [-value for value in gradient])
        trial = [value + delta for value, delta in zip(vector, step)]
        trial_residuals = residuals(unpack(trial), data)
        trial_cost = sum(value * value for value in trial_residuals)
        if trial_cost < present_cost:
            vector, present, present_cost = trial, trial_residuals, trial_cost
            damping = max(damping / 3.0, 1e-12)
        else:
            damping = min(damping * 4.0, 1e12)
    return unpack(vector)


def significant(value, digits):
    return float(f"{value:.{digits - 1}e}")


def fit(data):
    """vth, n, isq and lambda: grid start, full fit, then rounding with refits."""
    best = None
    for vth in GRID_VTH:
        for n in GRID_N:
            params = [vth, n, 1.0, GRID_LAMBDA]
            params[2] = closed_form_isq(params, data)
            trial_cost = cost(params, data)
            if best is None or trial_cost < best[0]:
                best = (trial_cost, params)
    params = levenberg_marquardt(best[1], [0, 1, 2, 3], data)

    free = [0, 1, 2, 3]
    for index, decimals in ROUNDING:
        params[index] = round(params[index], decimals)
        free.remove(index)
        params = levenberg_marquardt(params, free, data)
    params[2] = significant(params[2], ISQ_DIGITS)
    return params


def worst_error(params, data):
    """Largest relative error of the fitted current and the point it is at."""
    worst = None
    for label, squares, vsg, vsd, vt, simulated in data:
        error = current(params, squares, vsg, vsd, vt) / simulated - 1.0
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, label)
    if worst is None:
        raise FitError("no points to take the error over")
    return worst


# ---- Report -------------------------------------------------------------------

def rust_number(value, digits):
    mantissa, exponent = f"{value:.{digits - 1}e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def report(results, version, command):
    lines = [
        f"# fit_pmos.txt  generated by `{command}`, do not edit",
        "",
        f"# {MODEL} of {KIT}, W = {WIDTH_UM:g} um, L = {LENGTH_UM:g} um, ng = {FINGERS}, bulk at source,",
        f"# one .op run a corner in {version} with the kit's cornerMOSlv libraries.",
        f"# Diode points at {DIODE_UA[0]:g} to {DIODE_UA[-1]:g} uA ({len(DIODE_UA)}), output points at "
        f"{OUTPUT_V[0]:g} to {OUTPUT_V[-1]:g} V source-drain ({len(OUTPUT_V)})",
        f"# on the gate of the {MIRROR_UA} uA diode. The driver points (W = {DRIVER_WIDTH_UM:g} um, "
        f"ng = {DRIVER_FINGERS}, gates of",
        f"# {' and '.join(f'{value:g}' for value in DRIVER_UA)} uA diodes, outputs at "
        f"{', '.join(f'{value:g}' for value in DRIVER_V)} V) are not used in the fit.",
        "",
        "    // process  temp    vth    n     isq         lambda",
        f"    const TABLE: [(&str, f64, f64, f64, f64, f64); {len(results)}] = [",
    ]
    for result in results:
        vth, n, isq, lam = result["params"]
        lines.append(f"        (\"{result['process']}\", {result['temp']:5.1f}, {vth:.3f}, {n:.2f}, "
                     f"{rust_number(isq, ISQ_DIGITS)}, {lam:.3f}),")
    lines += ["    ];", ""]

    lines += [
        "# Worst relative error of the fitted current (table values as printed), percent",
        "# process  temp   mirror_vsg_v  id_at_0.5v_ua  diode   output  fit_points  driver  worst fit point",
    ]
    for result in results:
        lines.append(
            f"# {result['process']:<7}  {result['temp']:5.1f}  {result['mirror_vsg']:12.4f}  "
            f"{result['id_half_volt'] * 1e6:13.3f}  {result['diode'][0] * 100:+6.2f}  "
            f"{result['output'][0] * 100:+6.2f}  {result['all'][0] * 100:+10.2f}  "
            f"{result['held_out'][0] * 100:+6.2f}  {result['all'][1]}"
        )
    return lines


# ---- Main ---------------------------------------------------------------------

def fit_corner(process, temp, text, source):
    figures = read_log(text, source)
    fitted, held_out = points(figures, temp, source)
    data = fitted["diode"] + fitted["output"]
    params = fit(data)
    half_volt = OUTPUT_V.index(0.5)
    return {
        "process": process,
        "temp": temp,
        "params": params,
        "mirror_vsg": fitted["output"][0][2],
        "id_half_volt": fitted["output"][half_volt][5],
        "diode": worst_error(params, fitted["diode"]),
        "output": worst_error(params, fitted["output"]),
        "all": worst_error(params, data),
        "held_out": worst_error(params, held_out),
    }


def main():
    parser = argparse.ArgumentParser(prog="fit_pmos.py")
    parser.add_argument("--out", help="write the table here instead of to stdout")
    parser.add_argument("--corners", help="PROCESS:TEMP list, all nine when left out")
    logs = parser.add_mutually_exclusive_group()
    logs.add_argument("--keep-logs", help="copy each ngspice log to DIR/PROCESS_TEMP.log")
    logs.add_argument("--from-logs", help="read DIR/PROCESS_TEMP.log instead of running ngspice")
    arguments = parser.parse_args()

    command = "python3 scripts/fit_pmos.py" + "".join(
        f" --{flag} {value}" for flag, value in [("corners", arguments.corners), ("out", arguments.out)] if value)
    try:
        if arguments.out:
            check_output(arguments.out)
        corners = (parse_corners(arguments.corners) if arguments.corners
                   else [(process, temp) for process in PROCESSES for temp in TEMPS])
        results = []
        if arguments.from_logs:
            version = f"the logs of {arguments.from_logs}"
            for process, temp in corners:
                path = os.path.join(arguments.from_logs, f"{corner_name(process, temp)}.log")
                try:
                    with open(path, encoding="utf-8") as handle:
                        text = handle.read()
                except (OSError, UnicodeDecodeError) as error:
                    raise FitError(f"{path}: cannot be read ({error})")
                results.append(fit_corner(process, temp, text, path))
        else:
            version = ngspice_version()
            with tempfile.TemporaryDirectory(prefix="fit_pmos.") as scratch:
                for process, temp in corners:
                    folder = os.path.join(scratch, corner_name(process, temp))
                    os.mkdir(folder)
                    text = run_ngspice(folder, process, temp)
                    if arguments.keep_logs:
                        os.makedirs(arguments.keep_logs, exist_ok=True)
                        shutil.copyfile(os.path.join(folder, f"{corner_name(process, temp)}.sp"),
                                        os.path.join(arguments.keep_logs, f"{corner_name(process, temp)}.sp"))
                        with open(os.path.join(arguments.keep_logs, f"{corner_name(process, temp)}.log"),
                                  "w", encoding="utf-8") as handle:
                            handle.write(text)
                    results.append(fit_corner(process, temp, text, corner_name(process, temp)))
        lines = report(results, version, command)
        if arguments.out:
            write_output(arguments.out, lines)
        else:
            print("\n".join(lines))
    except (FitError, InputError) as error:
        print(f"fit_pmos.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
