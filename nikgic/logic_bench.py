import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ("rtl/scan_register.sv", "rtl/decoder.sv", "rtl/sequencer.sv", "rtl/controller.sv")
BENCH = ("benches/logic/logic_bench.sv", "benches/logic/controller_model.sv")
NETLIST = "build/controller.v"
CELLS = ("primitives.v", "sky130_fd_sc_hd.v")
FIGURES = ("checks", "failures", "reset_unknowns")


class BenchError(Exception):
    pass


def run(command, log):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")


def figures(log):
    """The bench's own counts, which it prints only once it has reached its end."""
    text = Path(log).read_text()
    if not re.search(r"(?m)^bench end$", text):
        raise BenchError(f"the bench did not reach its end, see {log}")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^bench {name} (\d+)$", text)
        if len(found) != 1:
            raise BenchError(f"{log} has {len(found)} lines of bench {name}")
        values[name] = int(found[0])
    if values["checks"] == 0:
        raise BenchError(f"the bench in {log} made no check")
    return values


def simulate(folder, label, sources, defines=()):
    program = folder / f"{label}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", str(program), *BENCH, *sources], folder / f"{label}_compile.log")
    run(["vvp", "-n", str(program)], folder / f"{label}.log")
    values = figures(folder / f"{label}.log")
    print(f"{label}: {values['checks']} checks, {values['failures']} failures, "
          f"{values['reset_unknowns']} unknown output bits in the reset test", file=sys.stderr)
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic/bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(NETLIST)
    if not netlist.exists():
        raise BenchError(f"{NETLIST} is missing; make logic writes it")
    if any(Path(source).stat().st_mtime > netlist.stat().st_mtime for source in RTL):
        raise BenchError(f"{NETLIST} is older than the RTL; make logic rewrites it")
    cells = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"))

    results = [simulate(folder, "rtl", RTL),
               simulate(folder, "netlist", [NETLIST, *(str(cells / name) for name in CELLS)],
                        ("-DFUNCTIONAL", "-DUNIT_DELAY=#1"))]
    print(f"failures = {sum(result['failures'] for result in results)}")
    print(f"reset_unknowns = {sum(result['reset_unknowns'] for result in results)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
