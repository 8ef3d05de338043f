#!/usr/bin/env python3
"""seqbench: the sequencer's testbench and reset test in Icarus, around the model at the corner."""

import glob
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BENCH_TOP = "clamp_selftest_tb"
RESET_TOP = "clamp_selftest_reset_tb"

# case name and the parameter file it runs on
CASES = [
    ("good", "params.txt"),
    ("no_conduct", "params.txt"),
    ("no_release", "params.txt"),
    ("chatter", "params.txt"),
    ("start_while_busy", "params.txt"),
    ("start_held", "params.txt"),
    ("status_drops", "params.txt"),
    ("vdd_absent", "params.txt"),
    ("vccd_absent", "params.txt"),
    ("status_stuck", "params.txt"),
    ("rerun", "params.txt"),
    ("reset_while_busy", "params.txt"),
    ("weak_stack", "params_weak_stack.txt"),
    ("refire", "params.txt"),
]

RESET_SEEDS = [1, 2, 3, 4]

# Icarus reports some run-time faults with exit status 0, so the log is read for them too
CRASH = re.compile(r"^(VVP ERROR|FATAL|ERROR|SORRY|Segmentation)|internal error", re.IGNORECASE | re.MULTILINE)
FAIL = re.compile(r"^FAIL:", re.MULTILINE)
CHECKS = re.compile(r"^checks = (\d+)\s*$", re.MULTILINE)
CASE = re.compile(r"^case = (\S+)\s*$", re.MULTILINE)
UNKNOWNS = re.compile(r"^unknowns = (\S+)\s*$", re.MULTILINE)
PARAMETER = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*(#.*)?$")

# broken-clamp case: the stack's on-state table at a twentieth, under the status trip current
WEAK_PARAMETERS = r"stack_a_\d+"
WEAK_SCALE = 0.05


class BenchError(Exception):
    pass


def tally(text, returncode, case=None):
    """FAIL lines of one run, plus one when the run crashed, lost its summary or ran another case."""
    failures = len(FAIL.findall(text))
    broken = []
    if returncode != 0:
        broken.append("exit status %d" % returncode)
    if CRASH.search(text):
        broken.append("simulator error")
    checks = CHECKS.findall(text)
    if len(checks) != 1 or int(checks[0]) == 0:
        broken.append("no summary line")
    if case is not None and CASE.findall(text) != [case]:
        broken.append("case %s did not run" % case)
    return failures + (1 if broken else 0), broken


def read_unknowns(text):
    found = UNKNOWNS.findall(text)
    if len(found) != 1:
        raise BenchError("%d unknowns lines in the reset test" % len(found))
    try:
        count = int(found[0])
    except ValueError:
        raise BenchError("unknowns line unreadable: %s" % found[0])
    if count < 0:
        raise BenchError("negative unknowns count %d" % count)
    return count


def weaken(source, target, pattern, scale):
    """Copy a parameter file with every parameter whose name matches pattern scaled."""
    with open(source) as handle:
        lines = handle.read().splitlines()
    found = 0
    for index, line in enumerate(lines):
        match = PARAMETER.match(line)
        if match and re.fullmatch(pattern, match.group(1)):
            lines[index] = "%s = %.6g" % (match.group(1), float(match.group(2)) * scale)
            found += 1
    if found == 0:
        raise BenchError("no parameter matches %s in %s" % (pattern, source))
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, log_name), "w") as log:
        log.write(result.stdout)
    return result.returncode, result.stdout


def compile_bench(folder, top, sources):
    output = os.path.join(folder, top + ".vvp")
    command = ["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-s", top, "-o", output] + sources
    returncode, text = run(command, folder, top + ".compile.log")
    if returncode != 0 or not os.path.isfile(output):
        sys.stderr.write(text)
        return None
    return output


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        sys.exit("seqbench: SIGNOFF_DIR is not set to a folder")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit("seqbench: %s is not installed" % tool)

    params = os.path.join(folder, "params.txt")
    # the extraction prints its parameters, which are no figures of this bench
    extract = [sys.executable, os.path.join(ROOT, "model", "extract_params.py"), params]
    with open(os.path.join(folder, "extract.log"), "w") as log:
        extraction = subprocess.run(extract, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if extraction.returncode != 0 or not os.path.isfile(params):
        sys.exit("seqbench: parameter extraction failed, see extract.log")
    try:
        weaken(params, os.path.join(folder, "params_weak_stack.txt"), WEAK_PARAMETERS, WEAK_SCALE)
    except (BenchError, ValueError) as error:
        sys.exit("seqbench: %s" % error)

    sources = [os.path.join(ROOT, "rtl", "clamp_selftest.sv")]
    sources += sorted(glob.glob(os.path.join(ROOT, "model", "*.sv")))
    sources += sorted(glob.glob(os.path.join(ROOT, "tb", "*.sv")))

    failures = 0
    incomplete = []

    # testbench, one case a run
    bench = compile_bench(folder, BENCH_TOP, sources)
    if bench is None:
        failures += 1
        incomplete.append("testbench compile")
    else:
        for case, parameter_file in CASES:
            command = ["vvp", "-n", bench, "+case=" + case, "+clamp_params=" + os.path.join(folder, parameter_file)]
            returncode, text = run(command, folder, "case_%s.log" % case)
            count, broken = tally(text, returncode, case)
            failures += count
            for line in text.splitlines():
                if line.startswith("FAIL:"):
                    sys.stderr.write(line + "\n")
            if broken:
                incomplete.append("%s: %s" % (case, ", ".join(broken)))

    # reset test, a few fixed seeds
    unknowns = 0
    reset = compile_bench(folder, RESET_TOP, sources)
    if reset is None:
        failures += 1
        incomplete.append("reset test compile")
        unknowns = None
    else:
        for seed in RESET_SEEDS:
            returncode, text = run(["vvp", "-n", reset, "+seed=%d" % seed], folder, "reset_%d.log" % seed)
            count, broken = tally(text, returncode)
            failures += count
            try:
                if broken:
                    raise BenchError(", ".join(broken))
                unknowns += read_unknowns(text)
            except BenchError as error:
                incomplete.append("reset seed %d: %s" % (seed, error))
                unknowns = None
                break

    print("failures = %d" % failures)
    if unknowns is not None:
        print("unknowns = %d" % unknowns)
    if incomplete:
        sys.exit("seqbench: incomplete: " + "; ".join(incomplete))


if __name__ == "__main__":
    main()
