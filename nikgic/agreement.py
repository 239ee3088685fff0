import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nikgic import model
from nikgic.blocks import CORE, BlockError, Corner, cpu_seconds, run
from nikgic.extractor import ExtractionError, extract
from nikgic.records import read_record, release_time
from nikgic.solver import CONVERGED

F0_CODE = 1
Q_CODE = 1
STEP = 0.1
RECORD_PERIODS = 5.2

# The filter core with the decoder's levels held, as the topologies bench runs it, at f0 code 1,
# bandpass, q code 1, with vb on the test bus. The logic is left out because it makes a run six
# times slower.
CORE_RECORD = """code 1 bandpass step response of the core
.include {header}
.include {netlist}
.include {core}
.csparam vdd={{vdd}}
.param fs={clock}
vsupply vdd 0 {{vdd}}
xbias ibias_a ibias_b ibias_vcm monitor isense vdd 0 bias
xvcm vcm ibias_vcm vdd 0 vcm
xclkbuffer clk clock vdd 0 inputbuffer
xclock clock p1 p1b p2 p2b vdd 0 clockgen
xcore vin vcm a b c va vb vout run reset lowpass highpass bandpass notch_bandpass notch_highpass notch_lowpass cn f0_0 f0_1 f0_2 f0_3 q_0 q_1 q_2 p1 p1b p2 p2b vdd 0 gic
xota_a a b va ibias_a vdd 0 ota
xota_b b c vb ibias_b vdd 0 ota
xtest testbus vout va vb vcm monitor sel_vout sel_va sel_vb sel_vcm sel_monitor vdd 0 testbus
vclk clksource 0 pulse(0 {{vdd}} 0 5n 5n {{0.5/fs-5n}} {{1/fs}})
rclk clksource clk 1k
cclk clk 0 2p
vsource source 0 {{vdd/2+{step}}}
rsource source vin 1k
cvout vout 0 2p
ctestbus testbus 0 10p
vlowpass lowpass 0 0
vhighpass highpass 0 0
vbandpass bandpass 0 {{vdd}}
vnotch_bandpass notch_bandpass 0 {{vdd}}
vnotch_highpass notch_highpass 0 0
vnotch_lowpass notch_lowpass 0 0
vcn cn 0 {{vdd}}
vf0_0 f0_0 0 {{vdd}}
vf0_1 f0_1 0 0
vf0_2 f0_2 0 0
vf0_3 f0_3 0 0
vq_0 q_0 0 {{vdd}}
vq_1 q_1 0 0
vq_2 q_2 0 0
vsel_vout sel_vout 0 0
vsel_va sel_va 0 0
vsel_vb sel_vb 0 {{vdd}}
vsel_vcm sel_vcm 0 0
vsel_monitor sel_monitor 0 0
vrun run 0 pwl(0 0 {{8/fs+5n}} 0 {{8/fs+6n}} {{vdd}})
vreset reset 0 pwl(0 {{vdd}} {{8/fs+5n}} {{vdd}} {{8/fs+6n}} 0)
.options klu rshunt=1e12 method={method} reltol={reltol} vntol={vntol}
.save v(testbus) v(vin) v(vcm) v(run) v(vb)
.control
set num_threads=1
* steps near a clock edge fall under the 10 ps of wrdata's default digits
set numdgt=12
tran {timestep} {stop} 0 {timestep}
wrdata {label}.dat v(testbus) v(vin) v(vcm) v(run) v(vb)
.endc
.end
"""


RECORD_VECTORS = ("testbus", "vin", "vcm", "run", "vb")


def transistor_record(folder, header, netlist, vdd, solver=CONVERGED, label="core"):
    """The core record at one solver setting, its release and the step that the input switch applied."""
    stop = 8 / model.CLOCK_HZ + RECORD_PERIODS / model.design_f0(F0_CODE)
    run(folder, label, CORE_RECORD.format(header=header, netlist=netlist, core=CORE, clock=model.CLOCK_HZ,
                                          step=STEP, stop=f"{stop:.6g}", label=label, **solver.fields()))
    time, record = read_record(folder / f"{label}.dat", RECORD_VECTORS)
    release = release_time(time, record["run"], vdd)
    step = np.interp(release, time, record["vin"]) - np.interp(release, time, record["vcm"])
    return time, record, release, step


def core_fit(time, record, release):
    """f0 and Q of the core record's test bus, timed from the release."""
    return extract(time, record["testbus"], release, model.design_f0(F0_CODE), model.design_q(Q_CODE),
                   clock_hz=model.CLOCK_HZ, phase_origin=release)


def model_record(corner, step):
    values = corner.values("bandpass", F0_CODE, Q_CODE)
    halves = int(np.ceil(2 * RECORD_PERIODS * model.CLOCK_HZ / model.design_f0(F0_CODE)))
    levels = model.step_response(values, corner.dynamics(), "bandpass", step, halves)
    time, value = model.staircase(levels[:, model.COLUMN["vb"]])
    return time, value


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    with ThreadPoolExecutor(2) as pool:
        core = pool.submit(transistor_record, folder, header, netlist, vdd)
        blocks = pool.submit(Corner, folder, header, netlist, temperature, q_codes=range(Q_CODE, Q_CODE + 1))
        time, record, release, step = core.result()
        corner = blocks.result()
    f0_nominal, q_nominal = model.design_f0(F0_CODE), model.design_q(Q_CODE)
    transistors = core_fit(time, record, release)

    time, value = model_record(corner, step)
    modelled = extract(time, value, 0.0, f0_nominal, q_nominal, clock_hz=model.CLOCK_HZ, phase_origin=0.0)
    pole_f0, pole_q = model.poles(corner.values("bandpass", F0_CODE, Q_CODE), corner.dynamics(), "bandpass", f0_nominal)

    print(f"transistor_f0_hz = {transistors.f0_hz:.6g}")
    print(f"transistor_q = {transistors.q:.5g}")
    print(f"model_f0_hz = {modelled.f0_hz:.6g}")
    print(f"model_q = {modelled.q:.5g}")
    print(f"model_pole_f0_hz = {pole_f0:.6g}")
    print(f"model_pole_q = {pole_q:.5g}")
    print(f"q_difference_pct = {100 * abs(modelled.q / transistors.q - 1):.4g}")
    print(f"f0_difference_pct = {100 * abs(modelled.f0_hz / transistors.f0_hz - 1):.4g}")
    print(f"agreement: {cpu_seconds():.0f} s of CPU", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BlockError, ExtractionError, ValueError, KeyError, OSError) as error:
        sys.exit(f"agreement: {error}")
