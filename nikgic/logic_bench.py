import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ("rtl/scan_register.sv", "rtl/decoder.sv", "rtl/sequencer.sv", "rtl/controller.sv")
BENCH = ("benches/logic/logic_bench.sv", "benches/logic/controller_model.sv")
NETLIST = "build/controller.v"
# the flow resynthesises what it routes and times, so its netlist can differ from NETLIST
ROUTED = "build/flow/results/sky130hd/controller/base/6_final.v"
FLOW = ("scripts/logic_flow.sh", "scripts/logic_flow/config.mk", "scripts/logic_flow/controller.sdc",
        "scripts/logic_flow/figures.tcl")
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


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def simulate(folder, label, sources, defines=()):
    program = folder / f"{label}.vvp"
    begun = cpu_seconds()
    run(["iverilog", "-g2012", *defines, "-o", str(program), *BENCH, *sources], folder / f"{label}_compile.log")
    run(["vvp", "-n", str(program)], folder / f"{label}.log")
    values = figures(folder / f"{label}.log")
    print(f"{label}: {values['checks']} checks, {values['failures']} failures, "
          f"{values['reset_unknowns']} unknown output bits in the reset test, "
          f"{cpu_seconds() - begun:.2f} CPU s", file=sys.stderr)
    return values


def current(path, sources, targets):
    """A built netlist that exists and is newer than what it is built from."""
    if not Path(path).exists():
        raise BenchError(f"{path} is missing; {targets} writes it")
    if any(Path(source).stat().st_mtime > Path(path).stat().st_mtime for source in sources):
        raise BenchError(f"{path} is older than its sources; {targets} rewrites it")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic/bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    current(NETLIST, RTL, "make logic")
    # signoff runs benches side by side, so the logic_flow bench's own netlist is not there to read
    current(ROUTED, (*RTL, *FLOW), "make logic or make logic-flow")
    cells = [str(Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog")) / name)
             for name in CELLS]
    gates = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")

    begun = cpu_seconds()
    results = [simulate(folder, "rtl", RTL),
               simulate(folder, "netlist", [NETLIST, *cells], gates),
               simulate(folder, "routed", [ROUTED, *cells], gates)]
    print(f"logic bench: {cpu_seconds() - begun:.2f} CPU s", file=sys.stderr)
    print(f"failures = {sum(result['failures'] for result in results)}")
    print(f"reset_unknowns = {sum(result['reset_unknowns'] for result in results)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
