import csv
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from nikgic import model
from nikgic.blocks import F0_CODES, Q_CODES, BlockError, Corner, cpu_seconds
from nikgic.extractor import ExtractionError, extract

NOISE_SETTING = ("lowpass", 1, 7)
NOISE_BAND = (100.0, 2000.0)
THD_SETTING = ("lowpass", 1, 7)
THD_AMPLITUDE = 0.25
# the ota's white density is taken well above its flicker corner and below its loop crossover
WHITE_HZ = 50e3
TESTER_PERIODS = 8
F0_LIMIT_PCT = 2.0
Q_LIMIT_PCT = 15.0


def tester_step(q_code):
    """The step falls with Q, so that the peaking inside the filter stays in range."""
    return 0.2 if model.design_q(q_code) <= 2 else 0.1


def log_interpolant(frequencies, density):
    """Power density at any frequency from a .noise spectrum in V per root Hz."""
    frequencies, power = np.asarray(frequencies), np.asarray(density) ** 2
    if np.any(power <= 0):
        raise BlockError(".noise gave a density that is not positive")
    return lambda f: float(np.exp(np.interp(np.log(f), np.log(frequencies), np.log(power))))


def densities(corner):
    """The ota's input density with its sampled white part folded into the band, and the vcm buffer's."""
    ota = log_interpolant(corner.ota_noise_frequency, corner.ota_noise_density)
    vcm = log_interpolant(corner.vcm_noise_frequency, corner.vcm_noise_density)
    # The switched elements sample each ota output at the end of every phase, so its white noise up to
    # the loop's noise bandwidth folds into the band between 0 and fs, which adds this much density.
    folding = (math.pi / 2) * corner.ota_crossover_hz / model.CLOCK_HZ
    white = ota(WHITE_HZ)
    return {"ota": lambda f: ota(f) + folding * white, "vcm": vcm}, folding


def noise(corner, temperature):
    topology, f0_code, q_code = NOISE_SETTING
    frequencies = np.geomspace(*NOISE_BAND, 241)
    sources, folding = densities(corner)
    total, shares = model.input_noise(corner.values(topology, f0_code, q_code), corner.dynamics(), topology,
                                      frequencies, sources, temperature)
    groups = {"switched": [key for key in shares if not key.startswith(("ota", "vcm"))],
              "ota": [key for key in shares if key.startswith("ota")], "vcm": ["vcm"]}
    parts = {group: model.band_rms(frequencies, sum(shares[key] for key in keys)) for group, keys in groups.items()}
    return model.band_rms(frequencies, total), parts, folding, frequencies, total


def tester_topology(corner, topology):
    """One topology at every f0 and q code, recorded as the test bus holds it and through the extractor."""
    rows, misses = [], []
    dynamics = corner.dynamics()
    for f0_code in F0_CODES:
        for q_code in Q_CODES:
            f0_nominal, q_nominal = model.design_f0(f0_code), model.design_q(q_code)
            halves = int(math.ceil(2 * TESTER_PERIODS * model.CLOCK_HZ / f0_nominal))
            values = corner.values(topology, f0_code, q_code)
            levels = model.step_response(values, dynamics, topology, tester_step(q_code), halves)
            time, value = model.staircase(levels[:, model.COLUMN[model.RESPONSE_NODE[topology]]])
            row = {"topology": topology, "f0_code": f0_code, "q_code": q_code,
                   "f0_nominal_hz": f0_nominal, "q_nominal": q_nominal}
            try:
                found = extract(time, value, 0.0, f0_nominal, q_nominal, clock_hz=model.CLOCK_HZ,
                                phase_origin=0.0, response=topology)
            except ExtractionError as error:
                row.update(f0_hz="", q="", f0_error_pct="", q_error_pct="", note=str(error))
                misses.append(f"{topology} f0 code {f0_code} q code {q_code}: {error}")
                rows.append(row)
                continue
            f0_error = 100 * (found.f0_hz / f0_nominal - 1)
            q_error = 100 * (found.q / q_nominal - 1)
            row.update(f0_hz=f"{found.f0_hz:.6g}", q=f"{found.q:.5g}", f0_error_pct=f"{f0_error:.4g}",
                       q_error_pct=f"{q_error:.4g}", note="")
            if abs(f0_error) > F0_LIMIT_PCT or abs(q_error) > Q_LIMIT_PCT:
                misses.append(f"{topology} f0 code {f0_code} q code {q_code}: f0 {f0_error:+.3g} %, Q {q_error:+.3g} %")
            rows.append(row)
    return rows, misses


def tester(corner, folder):
    """Every topology at every f0 and q code, the topologies side by side."""
    with ProcessPoolExecutor(len(model.TOPOLOGIES)) as pool:
        parts = list(pool.map(tester_topology, [corner] * len(model.TOPOLOGIES), model.TOPOLOGIES))
    rows = [row for part, _ in parts for row in part]
    misses = [miss for _, part in parts for miss in part]
    with open(folder / "tester.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return rows, misses


def largest_eigenvalue(corner):
    dynamics = corner.dynamics()
    worst = (0.0, None)
    for topology in model.TOPOLOGIES:
        for f0_code in F0_CODES:
            for q_code in Q_CODES:
                radius = float(np.max(np.abs(model.eigenvalues(corner.values(topology, f0_code, q_code), dynamics, topology))))
                worst = max(worst, (radius, (topology, f0_code, q_code)), key=lambda pair: pair[0])
    return worst


def saved(corner, folder, noise_frequencies, noise_density):
    """The corner's figures, for the datasheet's plots."""
    record = {
        "values": {f"{topology}_{code}_{q_code}": corner.values(topology, code, q_code)
                   for topology in model.TOPOLOGIES for code in (1, 15) for q_code in Q_CODES},
        "dynamics": corner.dynamics(),
        "ota_output": list(corner.ota_output),
        "ota_input": list(corner.ota_input),
        "noise_hz": list(noise_frequencies),
        "noise_v2_per_hz": list(noise_density),
    }
    (folder / "model.json").write_text(json.dumps(record, default=float))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    corner = Corner(folder, header, netlist, temperature)

    if not corner.bias_resistor_noise_v > 0:
        raise BlockError("the bias block's resistors make no noise in .noise")
    print(f"bias_resistor_noise_nv = {1e9 * corner.bias_resistor_noise_v:.4g}")
    print(f"ota_gain_db = {20 * math.log10(corner.ota_gain):.4g}")
    print(f"ota_settling_error = {corner.dynamics()['settling']:.3g}")

    radius, where = largest_eigenvalue(corner)
    print(f"largest eigenvalue at {where[0]} f0 code {where[1]} q code {where[2]}")
    print(f"map_radius = {radius:.6g}")

    total, parts, folding, frequencies, density = noise(corner, temperature)
    print("noise_uvrms is an estimate: each switched element as the thermal noise of the resistor it stands for,")
    print("and the ota and vcm buffer densities from .noise, the ota's white part folded by the sampling")
    print(f"ota_folding = {folding:.4g}")
    for group, value in parts.items():
        print(f"noise_{group}_uvrms = {1e6 * value:.4g}")
    print(f"noise_uvrms = {1e6 * total:.4g}")

    topology, f0_code, q_code = THD_SETTING
    transfer = model.inverse_transfer(corner.ota_output, corner.ota_input)
    thd = model.harmonic_distortion(corner.values(topology, f0_code, q_code), corner.dynamics(), topology,
                                    transfer, THD_AMPLITUDE)
    print(f"thd_db = {thd:.4g}")

    rows, misses = tester(corner, folder)
    measured = [row for row in rows if row["f0_error_pct"] != ""]
    print(f"tester_f0_error_worst_pct = {max(abs(float(row['f0_error_pct'])) for row in measured):.4g}")
    print(f"tester_q_error_worst_pct = {max(abs(float(row['q_error_pct'])) for row in measured):.4g}")
    print(f"tester_misses = {len(misses)}")
    for miss in misses:
        print(f"tester miss: {miss}")
    saved(corner, folder, frequencies, density)
    print(f"model: {cpu_seconds():.0f} s of CPU", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BlockError, ValueError, KeyError, OSError, np.linalg.LinAlgError) as error:
        sys.exit(f"model: {error}")
