import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nikgic.agreement import core_fit, transistor_record
from nikgic.blocks import BlockError, cpu_seconds, run
from nikgic.extractor import ExtractionError, extract
from nikgic.records import CLOCK_HZ, F0_DESIGN_HZ, Q_DESIGN, half_rate_mv, read_record, release_time

ROOT = Path(__file__).resolve().parent.parent
WHOLE = ROOT / "benches" / "filter.sp"
WHOLE_VECTORS = ("testbus", "vb", "vcm", "run")

# start rises at 70 us, so the third clk edge after it is at 156.25 us and run rises eight periods later
RELEASE_DESIGN = 406.25e-6
# a whole circuit that rings at all lands well within these at its own setting
RINGING_F0_PCT = 3.0
RINGING_Q_PCT = 15.0


def whole_circuit(folder, header, netlist):
    """The whole circuit with its logic at the deck's own setting, for the release, read-back, ringing and power."""
    lines = WHOLE.read_text().splitlines()
    body = [line.replace("../circuits/", f"{ROOT}/circuits/") for line in lines[1:]]
    printed = run(folder, "whole", "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n")
    time, record = read_record(folder / "record.dat", WHOLE_VECTORS)
    return printed, time, record


def ringing_errors(time, record, release):
    try:
        result = extract(time, record["testbus"], release, F0_DESIGN_HZ, Q_DESIGN, clock_hz=CLOCK_HZ,
                         phase_origin=release)
    except ExtractionError as error:
        print(f"the whole circuit's record was refused: {error}", file=sys.stderr)
        return 1
    f0_pct = 100 * (result.f0_hz / F0_DESIGN_HZ - 1)
    q_pct = 100 * (result.q / Q_DESIGN - 1)
    print(f"whole circuit at its own setting: f0 {f0_pct:+.3f} %, Q {q_pct:+.2f} %", file=sys.stderr)
    if abs(f0_pct) > RINGING_F0_PCT or abs(q_pct) > RINGING_Q_PCT:
        print("the whole circuit does not ring at the filter's f0 and Q", file=sys.stderr)
        return 1
    return 0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    with ThreadPoolExecutor(2) as pool:
        core = pool.submit(transistor_record, folder, header, netlist, vdd)
        whole = pool.submit(whole_circuit, folder, header, netlist)
        time, record, release, _ = core.result()
        printed, whole_time, whole_record = whole.result()

    # core at the converged setting
    print(f"vcm_release_error_mv = {1e3 * (np.interp(release, time, record['vcm']) - vdd / 2):.4g}", flush=True)
    print(f"halfrate_vb_mv = {half_rate_mv(time, record['vb'], release, time[-1]):.4g}", flush=True)
    result = core_fit(time, record, release)
    print(f"f0_hz = {result.f0_hz:.6g}")
    print(f"q = {result.q:.6g}")
    print(f"f0_error_pct = {100 * abs(result.f0_hz / F0_DESIGN_HZ - 1):.4g}")
    print(f"q_error_pct = {100 * abs(result.q / Q_DESIGN - 1):.4g}")

    # whole circuit at its own setting
    whole_release = release_time(whole_time, whole_record["run"], vdd)
    print(f"power_uw = {printed['power_uw']:.4g}")
    print(f"scan_readback_errors = {printed['scan_readback_errors']:.0f}")
    print(f"release_error_periods = {round((whole_release - RELEASE_DESIGN) * CLOCK_HZ):d}")
    print(f"ringing_errors = {ringing_errors(whole_time, whole_record, whole_release)}")
    print(f"filter: {cpu_seconds():.0f} s of CPU", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BlockError, ExtractionError, KeyError, OSError, ValueError) as error:
        sys.exit(f"filter: {error}")
