import argparse
import math
import re
import sys
import time
from pathlib import Path

from .. import bench, blocks, design, kit, spice
from . import metrics, text_file

STEPPED = "vga_tb_states"
COPIES = "vga_tb_states_copies"
COPY = "states_copy"
PHASE_LIMIT_DEG = 0.01
GAIN_LIMIT_DB = 0.01

# xschem code block markers
BEGIN = "**** begin user architecture code"
END = "**** end user architecture code"
LOAD = re.compile(r"^\s*load_inductance_ph\s*=\s*(.*?)\s*$")
ASSIGNMENTS = re.compile(r"(?:\s*\w+\s*=\s*\S+)*\s*")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")
# settings for the copies
CONTROL_PARAMETERS = ("frequency", "supply", "logic_supply")

# The readings mirror xschem/tb/vga_tb_states.ctl, with every node and source inside copy k.
CONTROL = """\
.control
set num_threads=1

* operating point of every copy
op
foreach index {states}
  let vcc_ma = -1e3*i(v.xstate{{$index}}.vvcc)
  let vdd_ma = -1e3*i(v.xstate{{$index}}.vlogic)
  let power_mw = supply*vcc_ma + logic_supply*vdd_ma
  echo "state{{$index}}_vcc_ma = $&vcc_ma"
  echo "state{{$index}}_vdd_ma = $&vdd_ma"
  echo "state{{$index}}_power_mw = $&power_mw"

  * largest and least Vce of the 48 npn13G2
  let vce_largest = -1e9
  let vce_least = 1e9
  foreach unit xvga_i.xu1 xvga_i.xu2 xvga_i.xu3 xvga_q.xu1 xvga_q.xu2 xvga_q.xu3
    let vce = vector(8)
    let vce[0] = v(xstate{{$index}}.{{$unit}}.bottom_p) - v(xstate{{$index}}.{{$unit}}.tail)
    let vce[1] = v(xstate{{$index}}.{{$unit}}.bottom_n) - v(xstate{{$index}}.{{$unit}}.tail)
    let vce[2] = v(xstate{{$index}}.{{$unit}}.collector_3) - v(xstate{{$index}}.{{$unit}}.bottom_p)
    let vce[3] = v(xstate{{$index}}.{{$unit}}.collector_4) - v(xstate{{$index}}.{{$unit}}.bottom_n)
    let vce[4] = v(xstate{{$index}}.{{$unit}}.collector_5) - v(xstate{{$index}}.{{$unit}}.bottom_p)
    let vce[5] = v(xstate{{$index}}.{{$unit}}.collector_6) - v(xstate{{$index}}.{{$unit}}.bottom_n)
    let vce[6] = v(xstate{{$index}}.vcc) - v(xstate{{$index}}.{{$unit}}.bottom_p)
    let vce[7] = v(xstate{{$index}}.vcc) - v(xstate{{$index}}.{{$unit}}.bottom_n)
    let most = vecmax(vce)
    let fewest = vecmin(vce)
    let vce_largest = (most + vce_largest + abs(most - vce_largest))/2
    let vce_least = (fewest + vce_least - abs(fewest - vce_least))/2
  end
  echo "state{{$index}}_vce_largest_v = $&vce_largest"
  echo "state{{$index}}_vce_least_v = $&vce_least"
end

* one AC point for every copy
ac lin 1 $&frequency $&frequency
foreach index {states}
  let gain = 2*(v(xstate{{$index}}.outp) - v(xstate{{$index}}.outn))
  let zin = (v(xstate{{$index}}.inp) - v(xstate{{$index}}.inn))/(-i(v.xstate{{$index}}.vinp))
  let gain_real = real(gain)
  let gain_imag = imag(gain)
  let zin_real = real(zin)
  let zin_imag = imag(zin)
  echo "state{{$index}}_gain_real = $&gain_real"
  echo "state{{$index}}_gain_imag = $&gain_imag"
  echo "state{{$index}}_zin_real = $&zin_real"
  echo "state{{$index}}_zin_imag = $&zin_imag"
end
.endc"""


class CopiesError(Exception):
    pass


def load_inductance_ph(text, source="bench log"):
    found = [match.group(1) for match in map(LOAD.match, text.splitlines()) if match]
    if not found:
        raise CopiesError(f"{source}: no load_inductance_ph")
    if len(found) > 1:
        raise CopiesError(f"{source}: load_inductance_ph is printed {len(found)} times")
    if not re.fullmatch(spice.NUMBER, found[0]):
        raise CopiesError(f"{source}: unreadable value {found[0]!r} for load_inductance_ph")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise CopiesError(f"{source}: load_inductance_ph is {found[0]}, not a positive inductance")
    return value


def fixed_load(line, inductance_ph, source):
    """The bench's .param line with the load tuned and its inductance fixed."""
    rest = line.strip()[len(".param"):]
    if not ASSIGNMENTS.fullmatch(rest):
        raise CopiesError(f"{source}: unreadable parameter line {line.strip()!r}")
    fixed = {"tuned": "1", "load_l": f"{inductance_ph:.6g}p"}
    pairs = ASSIGNMENT.findall(rest)
    return ".param " + " ".join(f"{name}={fixed.get(name.lower(), value)}" for name, value in pairs)


def sections(text, source):
    lines = text.splitlines()
    if len(lines) < 2:
        raise CopiesError(f"{source}: the bench has no circuit")
    markers = {marker: [index for index, line in enumerate(lines) if line.strip() == marker] for marker in (BEGIN, END)}
    for marker, found in markers.items():
        if len(found) != 1:
            raise CopiesError(f"{source}: {len(found)} lines {marker!r}, not one")
    begin, end = markers[BEGIN][0], markers[END][0]
    if end < begin:
        raise CopiesError(f"{source}: the code block ends before it begins")
    return lines[0], lines[1:begin], lines[begin + 1:end], lines[end + 1:]


def deck(text, inductance_ph, source="bench"):
    """The stepped bench's circuit as one subcircuit with the code as its parameter, 16 copies of it,
    the load fixed at the given inductance, and one op and one AC point."""
    title, circuit, code, tail = sections(text, source)

    # circuit
    elements = []
    for line in circuit:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("."):
            raise CopiesError(f"{source}: unexpected {stripped!r} among the bench's elements")
        if not (stripped[0].isalpha() or stripped.startswith("+")):
            raise CopiesError(f"{source}: unreadable line {stripped!r}")
        elements.append(line)
    if not elements or elements[0].strip().startswith("+"):
        raise CopiesError(f"{source}: the bench has no elements before its code block")

    # settings without the stepped control
    settings = []
    control = False
    loads = 0
    for line in code:
        stripped = line.strip()
        keyword = stripped.split()[0].lower() if stripped else ""
        if keyword == ".control":
            if control:
                raise CopiesError(f"{source}: .control inside .control")
            control = True
        elif keyword == ".endc":
            if not control:
                raise CopiesError(f"{source}: .endc without .control")
            control = False
        elif control or not stripped:
            continue
        elif keyword == ".param" and {"tuned", "load_l"} <= {name.lower() for name, _ in ASSIGNMENT.findall(stripped)}:
            settings.append(fixed_load(stripped, inductance_ph, source))
            loads += 1
        else:
            settings.append(line)
    if control:
        raise CopiesError(f"{source}: .control without .endc")
    if loads != 1:
        raise CopiesError(f"{source}: {loads} parameter lines set tuned and load_l, not one")
    present = {name.lower() for line in settings if line.strip().lower().startswith(".csparam")
               for name, _ in ASSIGNMENT.findall(line)}
    missing = [name for name in CONTROL_PARAMETERS if name not in present]
    if missing:
        raise CopiesError(f"{source}: no .csparam {', '.join(missing)}")

    # globals after the code block
    global_nets = []
    for line in tail:
        stripped = line.strip()
        keyword = stripped.split()[0].lower() if stripped else ""
        if keyword == ".global":
            global_nets.append(stripped)
        elif stripped and not stripped.startswith("*") and keyword != ".end":
            raise CopiesError(f"{source}: unexpected {stripped!r} after the code block")

    states = " ".join(str(state) for state in range(metrics.STATES))
    body = [title, f".subckt {COPY} params: code=0", *elements, f".ends {COPY}"]
    body += [f"xstate{state} {COPY} code={state}" for state in range(metrics.STATES)]
    body += ["", *settings, "", CONTROL.format(states=states), "", *global_nets, ".end"]
    return "\n".join(body) + "\n"


def relative_phases(gains):
    angles = metrics.phases(gains)
    return [metrics.wrap(angle - angles[0]) for angle in angles]


def worst(values):
    """The state with the largest magnitude, and its value."""
    state = max(range(len(values)), key=lambda index: abs(values[index]))
    return state, values[state]


def compare(stepped, copies):
    """Worst phase (from code 0) and gain differences, each as its state and the copies less the stepped run."""
    stepped = [state.gain for state in stepped]
    copies = [state.gain for state in copies]
    phase = [metrics.wrap(one - other) for one, other in zip(relative_phases(copies), relative_phases(stepped))]
    gain = [one - other for one, other in zip(metrics.gains_db(copies), metrics.gains_db(stepped))]
    return worst(phase), worst(gain)


def verdict(stepped_text, copies_text, stepped_source, copies_source):
    """Report lines and whether both differences are within their limits."""
    try:
        stepped = metrics.states(stepped_text, stepped_source)
        copies = metrics.states(copies_text, copies_source)
        (phase_state, phase), (gain_state, gain) = compare(stepped, copies)
    except metrics.MetricsError as error:
        raise CopiesError(str(error)) from None
    report = [f"phase_difference_worst_deg = {phase:.6g}", f"phase_difference_worst_state = {phase_state}",
              f"gain_difference_worst_db = {gain:.6g}", f"gain_difference_worst_state = {gain_state}"]
    passed = abs(phase) <= PHASE_LIMIT_DEG and abs(gain) <= GAIN_LIMIT_DB
    return report, passed


def read(path, what):
    return text_file(path, what, CopiesError)


def run(folder, corner, stepped_text, stepped_source):
    """Runs the 16 copies on the cells of the plain run. Gives the log, the load inductance in pH and the seconds taken."""
    inductance = load_inductance_ph(stepped_text, stepped_source)
    netlisted = Path(folder) / "benches" / f"{STEPPED}.spice"
    work = bench.work(COPIES, corner, folder)
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{COPIES}.log").unlink(missing_ok=True)

    # deck of the copies
    made = work / f"{COPIES}.netlisted.spice"
    made.write_text(deck(read(netlisted, "netlisted bench"), inductance, str(netlisted)))

    # run on the plain run's cells
    limits = blocks.owner(blocks.bench_cell(STEPPED)).LIMITS
    cells = bench.netlists(folder, True).values()
    text = bench.compose(made, bench.header(corner, limits), cells)
    start = time.monotonic()
    spice.run(text, work, COPIES)
    return work / f"{COPIES}.log", inductance, time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altbeam.checks.copies",
                                     description="the stepped states bench against 16 copies in one deck")
    parser.add_argument("--design", default=design.DEFAULT)
    parser.add_argument("--build", default="build")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--stepped", help="the stepped run's log; the plain run's log of the corner unless given")
    parser.add_argument("--copies", help="a log of the 16 copies to compare instead of running them")
    arguments = parser.parse_args(argv)
    try:
        folder = design.folder(arguments.design, arguments.build)
        stepped_log = Path(arguments.stepped or bench.work(STEPPED, arguments.corner, folder) / f"{STEPPED}.log")
        stepped_text = read(stepped_log, "stepped bench log")

        # copies given or run
        if arguments.copies:
            copies_log = Path(arguments.copies)
        else:
            copies_log, inductance, seconds = run(folder, arguments.corner, stepped_text, str(stepped_log))
            print(f"load_inductance_ph = {inductance:.6g}")
            print(f"copies_run_s = {seconds:.0f}")
        report, passed = verdict(stepped_text, read(copies_log, "copies log"), str(stepped_log), str(copies_log))
    except (CopiesError, blocks.BlockError, design.DesignError, kit.KitError, spice.SpiceError) as error:
        print(f"copies: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    if not passed:
        print(f"copies: beyond {PHASE_LIMIT_DEG:g} degree or {GAIN_LIMIT_DB:g} dB in {copies_log} against {stepped_log}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
