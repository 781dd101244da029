# ------------------------------------------------------------------
# logic.py  rxdll_ctrl around the model, and the reset test
# ------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ROOT / "model" / "rxdll.f"
PARAMS = ROOT / "tests" / "cases"

# ---------------- cases and their parameter files ----------------
CASES = [
    ("cold_1g6",        "model_tt.params"),
    ("cold_2g0",        "model_tt.params"),
    ("cold_2g4",        "model_tt.params"),
    ("range_low",       "model_tt.params"),
    ("range_high",      "model_tt.params"),
    ("band_step",       "model_ss.params"),
    ("drift",           "model_tt.params"),
    ("phase_loss",      "model_tt.params"),
    ("harmonic",        "model_tt.params"),
    ("standby",         "model_tt.params"),
    ("refstop",         "model_tt.params"),
    ("regs",            "model_tt.params"),
    ("regs_fast_bus",   "model_tt.params"),
    ("hold_with_run",   "model_tt.params"),
    ("hold_with_run_fast_bus", "model_tt.params"),
]

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)$")
CHECK = re.compile(r"^CHECK (PASS|FAIL) (\S+) (.+)$")
ASSERT = re.compile(r"^ASSERT FAIL \S+ .+$")
UNKNOWN = re.compile(r"^UNKNOWN (\S+) \S+$")
DONE = re.compile(r"^LOGIC DONE (\S+) (\d+) (\d+)$")


class LogicError(RuntimeError):
    pass


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no log {path}")
    return path.read_text()


# ---------------- parsing ----------------

def parse_case(text, name):
    """Failed checks and model assertions of one case, with the misses."""
    passed, failed, asserts, done = 0, [], [], None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.match(line) or UNKNOWN.match(line):
            continue
        if match := CHECK.match(line):
            if match.group(2) != name:
                raise LogicError(f"{name}: check of another case: {line}")
            if match.group(1) == "PASS":
                passed += 1
            else:
                failed.append(match.group(3))
        elif ASSERT.match(line):
            asserts.append(line)
        elif match := DONE.match(line):
            if done is not None or match.group(1) != name:
                raise LogicError(f"{name}: unexpected end line: {line}")
            done = (int(match.group(2)), int(match.group(3)))
        else:
            raise LogicError(f"{name}: unparsed line: {line}")
    if done is None:
        raise LogicError(f"{name}: no LOGIC DONE line")
    if done != (passed + len(failed), len(failed)):
        raise LogicError(f"{name}: end line {done} disagrees with "
                         f"{passed + len(failed)} checks and {len(failed)} failures")
    return len(failed) + len(asserts), failed + asserts


def parse_reset(text):
    """Unknown output bits summed over the reset test's samples."""
    unknowns, samples, done = None, None, False
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        if match := re.match(r"^RESET_UNKNOWNS (\d+)$", line):
            unknowns = int(match.group(1))
        elif match := re.match(r"^RESET_SAMPLES (\d+)$", line):
            samples = int(match.group(1))
        elif line == "RESET DONE":
            done = True
        else:
            raise LogicError(f"reset: unparsed line: {line}")
    if unknowns is None or not samples or not done:
        raise LogicError("reset: incomplete output")
    return unknowns


# ---------------- tools ----------------

def run(command, cwd, log):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        proc = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise LogicError(f"cannot run {command[0]}: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    Path(log).write_text(proc.stdout)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if proc.returncode != 0:
        raise LogicError(f"{command[0]} exit {proc.returncode}, see {log}")
    return proc.stdout, cpu


def compile_bench(top, source, out):
    image = out / f"{top}.vvp"
    text, cpu = run(["iverilog", "-g2012", "-s", top, "-o", str(image), "-f", str(SOURCES),
                     str(ROOT / "model" / source)], ROOT, out / f"{top}.compile.log")
    if text.strip():
        raise LogicError(f"iverilog printed messages for {top}, see {out / f'{top}.compile.log'}")
    return image, cpu


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    out.mkdir(parents=True, exist_ok=True)
    cpu_total, failures, misses = 0.0, 0, []

    # ---------------- self-checking cases ----------------
    image, cpu = compile_bench("tb_logic", "tb_logic.sv", out)
    cpu_total += cpu
    for name, params in CASES:
        log = out / f"{name}.log"
        _, cpu = run(["vvp", "-n", str(image), f"+case={name}", f"+params={PARAMS / params}"],
                     out, log)
        cpu_total += cpu
        count, lines = parse_case(read_log(log), name)
        failures += count
        misses += [f"{name}: {line}" for line in lines]

    # ---------------- reset test ----------------
    image, cpu = compile_bench("tb_reset", "tb_reset.sv", out)
    cpu_total += cpu
    log = out / "reset.log"
    _, cpu = run(["vvp", "-n", str(image)], out, log)
    cpu_total += cpu
    unknowns = parse_reset(read_log(log))

    for line in misses:
        print(f"miss {line}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cases = {len(CASES)}")
    print(f"cpu_s = {cpu_total:.1f}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
