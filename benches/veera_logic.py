#!/usr/bin/env python3
"""Logic bench around the analog model, and the reset test of the logic top."""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DEFAULT_PARAMS = [ROOT / "tests" / "cases" / f"model_{corner}.params" for corner in ("tt", "slow", "fast")]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def read_figure(text, name):
    """Return the one integer printed as 'name = N' in a log."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                values.append(int(match.group(2)))
            except ValueError as error:
                raise BenchError(f"{name} is not a count: {match.group(2)}") from error
    if not values:
        raise BenchError(f"no {name} in the log")
    if len(values) > 1:
        raise BenchError(f"{name} printed {len(values)} times")
    return values[0]


def run(command, log, cwd):
    """Run one tool, keep its output in a log, and stop on a failure."""
    print("run:", " ".join(str(part) for part in command), flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    text = pathlib.Path(log).read_text()
    if result.returncode != 0:
        print(text[-3000:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def model_sources():
    """The model's files, the parameter package first, without its own testbench."""
    sources = sorted(path for path in (ROOT / "model").glob("*.sv") if not path.name.endswith("_tb.sv"))
    if not any(path.name == "veera_model.sv" for path in sources):
        raise BenchError("model/veera_model.sv is missing")
    packages = [path for path in sources if re.search(r"^\s*package\b", path.read_text(), re.M)]
    return packages + [path for path in sources if path not in packages]


def parameter_set_name(params):
    """Name a parameter file by its corner: model_slow.params gives slow."""
    stem = pathlib.Path(params).stem
    name = stem[len("model_"):] if stem.startswith("model_") else stem
    if not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise BenchError(f"{params}: can't name a figure after {name!r}")
    return name


def logic_bench(work, params_files):
    """Build the bench with Verilator once, run it on each parameter file, and return the failed checks of each."""
    if not params_files:
        raise BenchError("no model parameter files")
    names = [parameter_set_name(params) for params in params_files]
    if len(set(names)) != len(names):
        raise BenchError(f"two parameter files share a name: {', '.join(names)}")
    for params in params_files:
        if not params.is_file():
            raise BenchError(f"no model parameters at {params}")

    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    bench = ROOT / "tests" / "rtl" / "tb_logic.sv"
    objects = work / "logic_obj"
    print("logic bench: building with Verilator", flush=True)
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-j", "1", "--top-module", "tb_logic",
         "-I" + str(ROOT / "tests" / "rtl"), "-Mdir", str(objects), "-o", "tb_logic",
         *map(str, model_sources()), *map(str, rtl), str(bench)],
        work / "logic_build.log", work)

    failures = {}
    for name, params in zip(names, params_files):
        print(f"logic bench: running on {params}", flush=True)
        text = run([str(objects / "tb_logic"), f"+params={params}"], work / f"logic_run_{name}.log", work)
        for line in text.splitlines():
            if not line.startswith("- ") and not FIGURE.match(line):
                print(f"  [{name}] {line}", flush=True)
        failures[name] = read_figure(text, "failures")
        print(f"logic bench: {failures[name]} failed checks on {name}", flush=True)
    return failures


def reset_test(work):
    """Build the reset test with Icarus and return the count of unknown output bits."""
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    bench = ROOT / "tests" / "rtl" / "tb_reset_logic.sv"
    image = work / "tb_reset_logic.vvp"
    print("reset test: building with Icarus", flush=True)
    run(["iverilog", "-g2012", "-I", str(ROOT / "tests" / "rtl"), "-s", "tb_reset_logic", "-o", str(image),
         *map(str, rtl), str(bench)], work / "reset_build.log", work)
    print("reset test: running", flush=True)
    text = run(["vvp", "-n", str(image)], work / "reset_run.log", work)
    return read_figure(text, "unknown_outputs")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=pathlib.Path, action="append",
                        help="model parameter file, repeated for more than one "
                             "(default: tests/cases/model_tt.params, model_slow.params and model_fast.params)")
    parser.add_argument("--work", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "run")),
                        help="folder for the builds and logs")
    args = parser.parse_args()
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    params_files = [path.resolve() for path in (args.params or DEFAULT_PARAMS)]

    try:
        failures = logic_bench(work, params_files)
        unknown = reset_test(work)
        status = 0
    except (BenchError, OSError) as error:
        print(f"veera_logic: {error}", file=sys.stderr)
        failures = None
        unknown = None
        status = 1

    if failures is not None:
        for name, count in failures.items():
            print(f"failures_{name} = {count}")
        print(f"failures = {sum(failures.values())}")
        print(f"unknown_outputs = {unknown}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_s = {cpu:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
