import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from nikgic import model
from nikgic.agreement import F0_CODE, core_fit, transistor_record
from nikgic.blocks import BlockError
from nikgic.extractor import ExtractionError
from nikgic.solver import CONVERGED, Solver

# reltol 1e-5 also tightens vntol, so that the tightest rung is tighter in every tolerance
LADDER = [Solver(method, timestep, reltol, 1e-7 if reltol < 1e-4 else 1e-6)
          for reltol in (1e-5, 1e-4, 1e-3) for timestep in (0.05e-6, 0.1e-6, 0.5e-6) for method in ("trap", "gear")]
REFERENCE = Solver("trap", 0.05e-6, 1e-5, 1e-7)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(folder, header, netlist, vdd, solver):
    """f0, Q and CPU seconds of the core record at one setting, in its own run folder."""
    folder = folder / solver.name
    folder.mkdir(parents=True, exist_ok=True)
    before = children_cpu()
    time, record, release, _ = transistor_record(folder, header, netlist, vdd, solver)
    cpu = children_cpu() - before
    result = core_fit(time, record, release)
    return result.f0_hz, result.q, cpu


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    workers = int(os.environ.get("CONVERGENCE_WORKERS", "3"))
    settings = list(dict.fromkeys(LADDER + [REFERENCE, CONVERGED]))

    with ProcessPoolExecutor(workers) as pool:
        futures = {solver: pool.submit(measure, folder, header, netlist, vdd, solver) for solver in settings}
        results = {solver: future.result() for solver, future in futures.items()}

    f0_design = model.design_f0(F0_CODE)
    reference_f0, reference_q, _ = results[REFERENCE]
    lines = ["| method | step (us) | reltol | vntol | f0 error (%) | Q | f0 against reference (%) | Q against reference (%) | CPU (s) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for solver in settings:
        f0, q, cpu = results[solver]
        lines.append(f"| {solver.method} | {solver.timestep * 1e6:g} | {solver.reltol:g} | {solver.vntol:g} "
                     f"| {100 * (f0 / f0_design - 1):+.3f} | {q:.4f} | {100 * (f0 / reference_f0 - 1):+.3f} "
                     f"| {100 * (q / reference_q - 1):+.3f} | {cpu:.0f} |")
    (folder / "convergence.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    f0, q, cpu = results[CONVERGED]
    print(f"solver_f0_difference_pct = {100 * abs(f0 / reference_f0 - 1):.4g}")
    print(f"solver_q_difference_pct = {100 * abs(q / reference_q - 1):.4g}")
    print(f"converged_cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, ExtractionError, ValueError, KeyError, OSError) as error:
        sys.exit(f"convergence: {error}")
