"""Stage model against the transistors at one corner, and the model's SNDR in a 10-bit pipeline."""

import os
import re
import subprocess
import sys

import numpy as np

import linearity
import spectrum
import stage
import waveform

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMPARATORS = stage.COMPARATORS

# sixteen levels a code step apart, shifted by a quarter step so that each lies 15.6 mV from its
# nearest threshold, from -453 to +484 mV: every code from -7 to +7 is met
LEVELS = 16
LEVEL_STEP = 62.5e-3
LOWEST_LEVEL = -453.125e-3
# The first cycle's p1 is held HOLD_PERIODS periods more, at zero input, while the bias cell starts
# (it starts without a clock), and SETTLE_CYCLES cycles at zero input follow, so the measured cycles
# start when they did with eight settle cycles and none held. A held period takes fewer time points
# than a cycle. Six settle cycles with none held read error_mv 3.19 mV at ss, because the linearity
# run then measured before the bias cell had started (doc/failures.rst).
HOLD_PERIODS = 2
SETTLE_CYCLES = 6
# the model's own linearity run: six levels from -62.5 to +62.5 mV, for the three terms of the fit
LINEARITY_LEVELS = 6
LINEARITY_STEP = 25e-3
# The levels are static, so the input is read this long before the sampling instant: the p1e and
# lat edges move the pins by up to 0.15 mV in the last 0.2 ns before p1e crosses half the supply.
INPUT_LEAD = 1e-9

# the settling fit takes the residue's approach to its final value between these errors
FIT_LARGEST_ERROR = 30e-3
FIT_SMALLEST_ERROR = 0.3e-3
FIT_LEAST_POINTS = 4
FIT_PASSES = 3

SINE_POINTS = 4096
SINE_CYCLES = 401
SINE_AMPLITUDE = 0.48
SINE_SEED = 1

# the unit-weight deck's Vref/8, which its weights in LSB at the stage input are errors against
UNIT_STEP = 62.5e-3
UNITS = COMPARATORS // 2

OSDI_MODELS = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|simulation interrupted", re.IGNORECASE)


STARTED = []


class ModelError(Exception):
    pass


def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        value = os.environ.get(name, "")
        if not value:
            raise ModelError(f"{name} is not set")
        values[name] = value
    return values


def write_spiceinit(folder):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI_MODELS:
        path = os.path.join(kit, f"{name}.osdi")
        if not os.path.isfile(path):
            raise ModelError(f"no compiled model {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def deck_text(bench, header, netlist, parameters=None):
    """A bench deck with the run's header and netlist, and some of its .param values replaced."""
    with open(os.path.join(ROOT, "benches", bench)) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if parameters and line.startswith(".param "):
            for name, value in parameters.items():
                line, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", line)
                if count == 0 and name in line:
                    raise ModelError(f"{bench}: cannot set {name}")
        body.append(line.replace("$ROOT", ROOT))
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"
    text = flat_probes(text, extracted_cells(netlist))
    for name, value in (parameters or {}).items():
        if not re.search(rf"^\.param .*\b{name}={re.escape(str(value))}(\s|$)", text, re.MULTILINE):
            raise ModelError(f"{bench}: no parameter {name}")
    return text


def extracted_cells(netlist):
    """Cells that the run's netlist holds as extracted layouts."""
    with open(netlist) as handle:
        return re.findall(r"^\* (\S+), extracted by", handle.read(), re.MULTILINE)


def flat_probes(text, cells):
    """Probes into an extracted cell name its flat nets (xcore.xota.tail becomes xcore.xota_tail)."""
    for cell in cells:
        instances = re.findall(rf"^(x\S+)[ \t].*[ \t]{re.escape(cell)}(?:[ \t].*)?$", text,
                               re.MULTILINE | re.IGNORECASE)
        for instance in set(instances):
            pattern = re.compile(rf"\b({re.escape(instance)})\.([\w.]+)", re.IGNORECASE)
            text = pattern.sub(lambda match: match.group(1) + "." + match.group(2).replace(".", "_"), text)
    return text


def start(folder, name, text):
    """Starts one deck in a folder of its own under the run folder, on one ngspice thread."""
    place = os.path.join(folder, name)
    os.makedirs(place, exist_ok=True)
    write_spiceinit(place)
    with open(os.path.join(place, f"{name}.sp"), "w") as handle:
        handle.write(text)
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=place,
                               stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    STARTED.append(process)
    return place, process


def finish(name, started):
    """Waits for a deck and returns its log, or fails on any ngspice error."""
    place, process = started
    status = process.wait()
    log = os.path.join(place, f"{name}.log")
    if not os.path.isfile(log):
        raise ModelError(f"{name}: ngspice wrote no log")
    with open(log) as handle:
        output = handle.read()
    if status != 0:
        raise ModelError(f"{name}: ngspice exited with {status}")
    for line in output.splitlines():
        if NGSPICE_ERROR.search(line):
            raise ModelError(f"{name}: {line.strip()}")
    return output


def simulate(folder, name, text):
    return finish(name, start(folder, name, text))


def ladder_deck(header, netlist):
    taps = " ".join(f"t{k}" for k in range(3, 30, 2))
    prints = " ".join(f"v(t{k})" for k in range(3, 30, 2))
    return f"""locus-mdac ladder taps for the stage model
.include {header}
.include {netlist}
.include {ROOT}/benches/fixture.spice
vdd vdd 0 {{vdd}}
xref vrefp vrefn vcm vcmi 0 reference_buffers
xladder vrefp vrefn {taps} 0 ladder
.control
op
print v(vrefp) v(vrefn) {prints}
.endc
.end
"""


def printed_values(log, names):
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if match is None:
            raise ModelError(f"no {name} in the log")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise ModelError(f"{name} reads {match.group(1)!r}") from None
    return values


def thresholds(log):
    """Comparator j weighs its input against t(16+m) - t(16-m), m = 2j - 15."""
    names = ["v(vrefp)", "v(vrefn)"] + [f"v(t{k})" for k in range(3, 30, 2)]
    values = printed_values(log, names)
    levels = []
    for j in range(1, COMPARATORS + 1):
        m = 2 * j - 15
        levels.append(values[f"v(t{16 + m})"] - values[f"v(t{16 - m})"])
    return np.array(levels), values["v(vrefp)"] - values["v(vrefn)"]


def settling_time_constant(table, marks):
    """Closed-loop time constant from the largest residue's approach to its held value."""
    time = table["time"]
    vout = table["outp"] - table["outn"]
    held = [abs(waveform.value_at(time, vout, hold)) for _, _, hold in marks]
    _, start, hold = marks[int(np.argmax(held))]
    final = waveform.value_at(time, vout, hold)
    window = (time > start) & (time < hold)
    error = np.abs(vout[window] - final)
    inside = (error < FIT_LARGEST_ERROR) & (error > FIT_SMALLEST_ERROR)
    # only the part after the error first falls under the largest one, so slewing is left out
    first = np.argmax(error < FIT_LARGEST_ERROR)
    inside[:first] = False
    if np.count_nonzero(inside) < FIT_LEAST_POINTS:
        raise ModelError(f"{np.count_nonzero(inside)} points in the settling fit")

    # the held value still lies short of the final one by what is left at the hold instant, so
    # that rest is added back and the fit repeated
    points = time[window][inside]
    rest = 0.0
    for _ in range(FIT_PASSES):
        slope, intercept = np.polyfit(points, np.log(error[inside] + rest), 1)
        if slope >= 0:
            raise ModelError("the residue does not settle in amplify")
        rest = np.exp(intercept + slope * hold)
    return -1.0 / slope


def linearity_parameters(folder):
    """Gain, third-order term, offset, time constant and amplify time from the linearity run."""
    columns = ["time", "vinp", "vinn", "outp", "outn", "p1e", "p2"]
    table = waveform.read_table(os.path.join(folder, "linearity.dat"), columns)
    vin, vres = linearity.sampled_points(table)
    if vin.size != LINEARITY_LEVELS:
        raise ModelError(f"{vin.size} input levels in the linearity run, expected {LINEARITY_LEVELS}")
    marks = waveform.cycles(table["time"], table["p1e"], table["p2"])
    measured = marks[-vin.size:]
    amplify_time = float(np.mean([hold - start for _, start, hold in measured]))
    tau = settling_time_constant(table, measured)
    settled = 1.0 - np.exp(-amplify_time / tau)

    # vres = settled (gain (vin + cubic vin^3) + offset), by least squares
    basis = np.column_stack([np.ones_like(vin), vin, vin ** 3])
    (offset, linear, third), *_ = np.linalg.lstsq(basis, vres, rcond=None)
    gain = linear / settled
    return {"gain": gain, "cubic": third / linear, "offset": offset / settled,
            "tau": tau, "amplify_time": amplify_time}


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for j in range(1, COMPARATORS + 1):
            handle.write(f"threshold{j} {parameters['threshold'][j - 1]:.9e}\n")
            handle.write(f"comparator_offset{j} {parameters['comparator_offset'][j - 1]:.9e}\n")
        handle.write(f"vref {parameters['vref']:.9e}\n")
        for k in range(1, UNITS + 1):
            handle.write(f"weight{k} {parameters['weight'][k - 1]:.9e}\n")
        for name in ("gain", "cubic", "offset", "tau", "amplify_time", "noise"):
            handle.write(f"{name} {parameters[name]:.9e}\n")


def run_model(folder, bench, arguments):
    """Compiles the stage model with a bench and runs it in the folder."""
    program = os.path.join(folder, f"{bench}.vvp")
    sources = [os.path.join(ROOT, "model", "stage_model.sv"), os.path.join(ROOT, "model", f"{bench}.sv")]
    for command in (["iverilog", "-g2012", "-o", program] + sources, ["vvp", "-n", program] + arguments):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, f"{bench}.log"), "a") as log:
            log.write(" ".join(command) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise ModelError(f"{bench}: {' '.join(command[:1])} failed, see {bench}.log")


def read_columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[1] != count:
        raise ModelError(f"{path}: {data.shape[1]} columns, expected {count}")
    return data


def stage_levels(folder, name):
    """Measured cycles of one stage run, each with its input read before the sampling instant."""
    try:
        cycles, settle, _, table = stage.read_cycles(os.path.join(folder, name), least_cycles=LEVELS,
                                                     encoder=False)
        measured = cycles[settle:]
        for cycle in measured:
            cycle["vin"] = waveform.value_at(table["time"], table["vinp"] - table["vinn"], cycle["sample"] - INPUT_LEAD)
    except waveform.MeasurementError as error:
        raise ModelError(f"{name}: {error}") from None
    if len(measured) != LEVELS:
        raise ModelError(f"{len(measured)} measured cycles in {name}, expected {LEVELS}")
    return measured


def main():
    values = environment()
    header, netlist, folder = values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], values["SIGNOFF_DIR"]

    # The linearity run and the stage run at sixteen levels run side by side, each on one thread in
    # its own folder. One stage run, not two of eight levels, because each run repeats the
    # cycles that bias and CMFB take from the supply ramp, and three runs at once on a loaded
    # machine ran each at a third of its speed. The stage run leaves the encoder out and takes the
    # count of comparators high, which the stage bench holds the encoder to.
    span = (LEVELS - 1) * LEVEL_STEP
    runs = {"linearity": start(folder, "linearity", deck_text("linearity.sp", header, netlist, {
        "cycles": SETTLE_CYCLES + LINEARITY_LEVELS, "settle": SETTLE_CYCLES, "step": LINEARITY_STEP,
        "hold": HOLD_PERIODS}))}
    runs["stage"] = start(folder, "stage", deck_text("stage.sp", header, netlist, {
        "cycles": SETTLE_CYCLES + LEVELS, "settle": SETTLE_CYCLES, "span": span,
        "shift": LOWEST_LEVEL + span / 2, "encoder": 0, "hold": HOLD_PERIODS}))

    # ladder: thresholds and reference; the comparators' own offsets are zero in a nominal run
    taps, vref = thresholds(simulate(folder, "ladder", ladder_deck(header, netlist)))
    parameters = {"threshold": taps, "comparator_offset": np.zeros(COMPARATORS), "vref": vref}

    # noise: input-referred, the OTA's and the sampled kT/C together
    noise_log = simulate(folder, "noise", deck_text("noise.sp", header, netlist))
    parameters["noise"] = printed_values(noise_log, ["input_noise_uv"])["input_noise_uv"] * 1e-6

    # unit weights: each unit's step against Vref/8, as a fraction of it
    names = [f"weight{k}_lsb" for k in range(1, UNITS + 1)]
    weights_log = simulate(folder, "unit_weights", deck_text("unit_weights.sp", header, netlist, {"step": UNIT_STEP}))
    weights_lsb = printed_values(weights_log, names)
    parameters["weight"] = [weights_lsb[name] * stage.LSB / UNIT_STEP for name in names]

    # linearity: gain, third-order term, offset, settling
    finish("linearity", runs["linearity"])
    parameters.update(linearity_parameters(os.path.join(folder, "linearity")))
    write_parameters(os.path.join(folder, "model.params"), parameters)

    # transistors at sixteen levels
    finish("stage", runs["stage"])
    measured = stage_levels(folder, "stage")

    # model at the same inputs
    with open(os.path.join(folder, "levels.txt"), "w") as handle:
        for cycle in measured:
            handle.write(f"{cycle['vin']:.9e}\n")
    run_model(folder, "agreement_tb", [f"+params={folder}/model.params", f"+levels={folder}/levels.txt",
                                       f"+out={folder}/agreement.txt"])
    model = read_columns(os.path.join(folder, "agreement.txt"), 3)
    if len(model) != LEVELS:
        raise ModelError(f"the model gave {len(model)} levels, expected {LEVELS}")

    with open(os.path.join(folder, "agreement.csv"), "w") as handle:
        handle.write("vin_v,code_transistors,code_model,residue_transistors_v,residue_model_v,difference_mv\n")
        differences = []
        for cycle, (vin, code, residue) in zip(measured, model):
            difference = (cycle["vres"] - residue) * 1e3
            differences.append(abs(difference))
            handle.write(f"{vin:.6e},{cycle['code']},{int(code)},{cycle['vres']:.6e},{residue:.6e},{difference:.4f}\n")

    # long record: a 10-bit pipeline of the model and an ideal back end
    run_model(folder, "pipeline_tb", [f"+params={folder}/model.params", f"+out={folder}/pipeline.txt",
                                      f"+points={SINE_POINTS}", f"+cycles={SINE_CYCLES}",
                                      f"+amplitude={SINE_AMPLITUDE}", f"+seed={SINE_SEED}"])
    pipeline = read_columns(os.path.join(folder, "pipeline.txt"), 5)
    if len(pipeline) != SINE_POINTS:
        raise ModelError(f"the pipeline gave {len(pipeline)} points, expected {SINE_POINTS}")
    sine = spectrum.figures(pipeline[:, 3], SINE_CYCLES)

    figures = {
        "error_mv": max(differences),
        "sndr_db": sine["sndr_db"],
        "gain": parameters["gain"],
        "cubic_per_v2": parameters["cubic"],
        "offset_mv": parameters["offset"] * 1e3,
        "tau_ns": parameters["tau"] * 1e9,
        "noise_uv": parameters["noise"] * 1e6,
        "vref_mv": parameters["vref"] * 1e3,
    }
    figures.update(weights_lsb)
    waveform.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, waveform.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        # runs left going when another one failed are ended
        for process in STARTED:
            if process.poll() is None:
                process.kill()
                process.wait()
