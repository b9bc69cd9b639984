#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from haald_lin import SweepError, analyse, read_sweep  # noqa: E402

LSB = 2.0e-6
SECTION_NAMES = ["keep_alive_ua", *(f"section{bit}_ua" for bit in range(8)), "full_scale_ua",
                 "conductance_ns", "output_voltage", "output_swing"]
STEP_NAMES = ["settle_up_ns", "settle_down_ns", "final_up_A", "final_down_A"]
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|failed!|cannot open|unable to open", re.I | re.M)


class BenchError(Exception):
    pass


def compose(deck, folder, header, netlist, extra=()):
    """The deck with the corner's header, the bench's cells and any extra lines, and its includes
    made absolute."""
    lines = Path(deck).read_text().split("\n")
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"', *extra]
    for line in lines[1:]:
        match = re.match(r"(?i)\.include\s+(\S+)\s*$", line)
        if match:
            line = f'.include "{(Path(deck).parent / match[1]).resolve()}"'
        body.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / Path(deck).name
    path.write_text("\n".join(body))
    return path


def start(deck, folder):
    log = open(folder / (deck.stem + ".log"), "w")
    return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(process, deck, folder, wanted):
    code = process.wait()
    log = (folder / (deck.stem + ".log")).read_text(errors="replace")
    problem = FAILED.search(log)
    if code != 0 or problem:
        raise BenchError(f"ngspice on {deck.name} stopped (exit {code}): "
                         f"{problem[0].strip() if problem else 'see the log'}")
    for name in wanted:
        if not (folder / name).is_file():
            raise BenchError(f"ngspice on {deck.name} wrote no {name}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: not finite: {text!r}")
    return value


def read_pairs(path, names):
    values = {}
    for line in path.read_text().split("\n"):
        fields = line.split()
        if len(fields) == 2:
            values[fields[0]] = number(fields[1], path.name)
        elif fields:
            raise BenchError(f"{path.name}: unparsed line {line!r}")
    if missing := [name for name in names if name not in values]:
        raise BenchError(f"{path.name}: no {', '.join(missing)}")
    return values


def parameters(sections, step):
    """Model parameters from the block runs."""
    values = {"KEEP_ALIVE": sections["keep_alive_ua"] * 1e-6}
    for bit in range(8):
        values[f"SECTION{bit}"] = sections[f"section{bit}_ua"] * 1e-6
    if sections["output_swing"] < 0.1:
        raise BenchError(f"IOUT moved only {sections['output_swing']:.3f} V in the conductance slots")
    values["OUTPUT_CONDUCTANCE"] = sections["conductance_ns"] * 1e-9
    values["OUTPUT_VOLTAGE"] = sections["output_voltage"]

    # one time constant that gives the slower full-scale step its settling time to 0.5 LSB
    settle_ns = max(step["settle_up_ns"], step["settle_down_ns"])
    span = abs(step["final_up_A"] - step["final_down_A"])
    if settle_ns <= 0 or span < 100 * LSB:
        raise BenchError(f"step: settling {settle_ns} ns over {span * 1e6:.1f} uA")
    values["TAU_NS"] = settle_ns / math.log(span / (0.5 * LSB))
    return values, settle_ns


def run_model(values, folder):
    binary = folder / "model_sweep.vvp"
    sweep = folder / "model_sweep.txt"
    overrides = [f"-Phaald_model_sweep.{name}={value:.12g}" for name, value in values.items()]
    subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(binary),
                    str(ROOT / "tb/model/haald_model_sweep.sv"), str(ROOT / "model/haald_model.sv")],
                   check=True, stdout=sys.stderr)
    done = subprocess.run(["vvp", "-n", str(binary), f"+sweep={sweep}"], check=True,
                          capture_output=True, text=True)
    (folder / "model_sweep.log").write_text(done.stdout + done.stderr)
    printed = dict(re.findall(r"(?m)^(model_\w+) = (\S+)$", done.stdout))
    figures = {name: number(printed.get(name, ""), "model_sweep") for name in ("model_settle_ns", "model_fs_change_lsb")}
    return read_sweep(sweep), figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder.mkdir(parents=True, exist_ok=True)

    # bench model: the model against the transistors' staircase, run in two halves (codes 0 to
    # 127 and 128 to 255) beside the two block decks, three ngspice at most; bench
    # model_corners (--model-only): the two block decks side by side and the model's own figures
    against_transistors = "--model-only" not in sys.argv[1:]
    block = {name: compose(ROOT / "tb" / name, folder, header, netlist)
             for name in ("model/sections.spice", "model/step.spice")}
    halves = {}
    if against_transistors:
        for half, msb in (("lower", "0"), ("upper", "{vdd}")):
            halves[half] = compose(ROOT / "tb/model/staircase.spice", folder / half, header, netlist,
                                   [f".param msb = {msb}"])

    runs = {}
    try:
        for half, deck in halves.items():
            runs[half] = start(deck, folder / half)
        runs["sections"] = start(block["model/sections.spice"], folder)
        if against_transistors:
            finish(runs["sections"], block["model/sections.spice"], folder, ["sections.txt"])
            runs["step"] = start(block["model/step.spice"], folder)
        else:
            runs["step"] = start(block["model/step.spice"], folder)
            finish(runs["sections"], block["model/sections.spice"], folder, ["sections.txt"])
        finish(runs["step"], block["model/step.spice"], folder, ["step.txt"])
        sections = read_pairs(folder / "sections.txt", SECTION_NAMES)
        step = read_pairs(folder / "step.txt", STEP_NAMES)
        values, settle_ns = parameters(sections, step)
        model_current, model_figures = run_model(values, folder)
        model = analyse(model_current)
        if against_transistors:
            lines = []
            for half, deck in halves.items():
                finish(runs[half], deck, folder / half, ["staircase.txt"])
                lines += (folder / half / "staircase.txt").read_text().split("\n")
            # both halves in one file; read_sweep stops on a missing or repeated code
            (folder / "staircase_sweep.txt").write_text("\n".join(lines))
            transistors = analyse(read_sweep(folder / "staircase_sweep.txt"))
    finally:
        for process in runs.values():
            if process.poll() is None:
                process.kill()

    for bit in range(8):
        print(f"section{bit}_ratio = {values[f'SECTION{bit}'] / (LSB * 2 ** bit):.6f}")
    print(f"keep_alive_ua = {values['KEEP_ALIVE'] * 1e6:.6f}")
    print(f"output_conductance_ns = {sections['conductance_ns']:.4f}")
    print(f"settle_blocks_ns = {settle_ns:.3f}")
    print(f"tau_ns = {values['TAU_NS']:.4f}")
    superposition = (sections["full_scale_ua"] * 1e-6 - model_current[255]) / LSB
    print(f"superposition_error_lsb = {superposition:.6f}")
    print(f"model_full_scale_ua = {model_current[255] * 1e6:.4f}")
    print(f"model_dnl_lsb = {model.dnl_lsb:.6f}")
    print(f"model_inl_lsb = {model.inl_lsb:.6f}")
    print(f"model_step_min_lsb = {model.step_min_lsb:.6f}")
    for name, value in model_figures.items():
        print(f"{name} = {value:.6f}")
    if against_transistors:
        difference = [abs(a - b) for a, b in zip(model.inl, transistors.inl)]
        worst = max(range(256), key=difference.__getitem__)
        print(f"extracted_dnl_lsb = {transistors.dnl_lsb:.6f}")
        print(f"extracted_inl_lsb = {transistors.inl_lsb:.6f}")
        print(f"inl_error_code = {worst}")
        print(f"inl_error_lsb = {difference[worst]:.6f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SweepError, subprocess.CalledProcessError, OSError, KeyError) as problem:
        sys.stderr.write(f"model bench: {problem}\n")
        sys.exit(1)
