import math
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nikgic import mismatch
from nikgic.model import CLOCK_HZ, HALF_PERIOD, TOPOLOGIES
from nikgic.solver import CONVERGED

CORE = Path(__file__).resolve().parent.parent / "circuits" / "gic.spice"
Q_CODES = range(8)
F0_CODES = range(1, 16)
STRAY_CODES = (1, 15)
DV = 0.02

# decoder levels of each topology: lowpass highpass bandpass notch_bandpass notch_highpass notch_lowpass cn
LEVELS = {
    "notch": (0, 0, 0, 1, 1, 1, 1),
    "highpass": (0, 1, 0, 0, 1, 0, 1),
    "bandpass": (0, 0, 1, 1, 0, 0, 1),
    "lowpass": (1, 0, 0, 0, 0, 1, 0),
}
LEVEL_SOURCES = ("vlowpass", "vhighpass", "vbandpass", "vnotch_bandpass", "vnotch_highpass", "vnotch_lowpass", "vcn")

# Each element twice at plus and minus dv on one terminal, so that charge injection cancels, once with
# x moved and once with y moved, and the current taken at both terminals. The current at the still
# terminal is what the element moves between its nodes. What the moved terminal takes beyond it goes
# to ground, as the node-side junctions and the channel charge of the switches do.
ELEMENTS = """effective switched capacitance of a bilinear element and of a q half
.include {header}
.include {netlist}
.csparam vdd={{vdd}}
vsupply vdd 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} 0 5n 5n {half_period_less_edge} {period})
xclock clk p1 p1b p2 p2b vdd 0 clockgen
vcm vcm 0 {{vdd/2}}
vmid mid 0 {{vdd/2}}
vplus plus 0 {{vdd/2+{dv}}}
vminus minus 0 {{vdd/2-{dv}}}
{instances}
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0
.options rshunt=1e12 reltol={reltol} vntol={vntol}

* a bilinear element moves 2 c dv at each phase
.control
set num_threads=1
let code = {first_code}
while code lt {end_code}
  alter vq0 dc = vdd*(code%2)
  alter vq1 dc = vdd*(floor(code/2)%2)
  alter vq2 dc = vdd*(floor(code/4)%2)
  tran 0.1u 300u 0 0.1u
{measures}
  setplot const
  let code = code + 1
end
.endc
.end
"""

BANK = """f0 bank capacitance at every code
.include {header}
.include {netlist}
.csparam vdd={{vdd}}
vsupply vdd 0 {{vdd}}
vvcm vcm 0 {{vdd/2}}
vtop top 0 dc {{vdd/2}} ac 1
vbottom bottom 0 dc {{vdd/2}} ac 0
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
xbank top bottom vcm s0 s1 s2 s3 vdd 0 f0bank
.control
set num_threads=1
let code = 1
while code le 15
  let level0 = vdd*(code % 2)
  let level1 = vdd*(floor(code/2) % 2)
  let level2 = vdd*(floor(code/4) % 2)
  let level3 = vdd*(floor(code/8) % 2)
  alter vs0 dc = $&level0
  alter vs1 dc = $&level1
  alter vs2 dc = $&level2
  alter vs3 dc = $&level3
  ac lin 1 1k 1k
  let across = imag(i(vbottom))/(2*pi*1k)
  echo "bank_$&code = $&across"
  setplot const
  let code = code + 1
end
.endc
.end
"""

# The same measurement as the strays bench, in each topology: every signal node, va, vb, the input
# and bank 2's bottom plates move together, so no element carries current, and vcm stays still.
STRAYS = """capacitance to ground on a, b and c
.include {header}
.include {netlist}
.csparam vdd={{vdd}}
.include {core}
vsupply vdd 0 {{vdd}}
xbias ibias_a ibias_b ibias_vcm monitor isense vdd 0 bias
xcore vin vcm a b c va vb vout run reset lowpass highpass bandpass notch_bandpass notch_highpass notch_lowpass cn f0_0 f0_1 f0_2 f0_3 q_0 q_1 q_2 p1 p1b p2 p2b vdd 0 gic
xota_a a b va ibias_a vdd 0 ota
xota_b b c vb ibias_b vdd 0 ota
xtest testbus vout va vb vcm monitor sel_vout sel_va sel_vb sel_vcm sel_monitor vdd 0 testbus
xvcm buffered ibias_vcm vdd 0 vcm
vvcm vcm 0 dc {{vdd/2}}
vsource vin 0 dc {{vdd/2}} ac 1
cvout vout 0 2p
ctestbus testbus 0 10p
vdrivea a 0 dc {{vdd/2}} ac 1
vdriveb b 0 dc {{vdd/2}} ac 1
vdrivec c 0 dc {{vdd/2}} ac 1
vdriveva va 0 dc {{vdd/2}} ac 1
vdrivevb vb 0 dc {{vdd/2}} ac 1
vdrivebank xcore.bank2bottom 0 dc {{vdd/2}} ac 1
cfirsta xota_a.first 0 1u
cfirstb xota_b.first 0 1u
.options rshunt=1e12
vrun run 0 {{vdd}}
vreset reset 0 0
vlowpass lowpass 0 0
vhighpass highpass 0 0
vbandpass bandpass 0 0
vnotch_bandpass notch_bandpass 0 0
vnotch_highpass notch_highpass 0 0
vnotch_lowpass notch_lowpass 0 0
vcn cn 0 0
vf0_0 f0_0 0 {{vdd}}
vf0_1 f0_1 0 0
vf0_2 f0_2 0 0
vf0_3 f0_3 0 0
vq_0 q_0 0 {{vdd}}
vq_1 q_1 0 0
vq_2 q_2 0 0
vp1 p1 0 0
vp1b p1b 0 {{vdd}}
vp2 p2 0 0
vp2b p2b 0 {{vdd}}
vsel_vout sel_vout 0 {{vdd}}
vsel_va sel_va 0 0
vsel_vb sel_vb 0 0
vsel_vcm sel_vcm 0 0
vsel_monitor sel_monitor 0 0
.save i(vdrivea) i(vdriveb) i(vdrivec)
.control
set num_threads=1
{cases}
.endc
.end
"""

STRAY_CASE = """{levels}
let level = {wide}
alter vf0_1 dc = $&level
alter vf0_2 dc = $&level
alter vf0_3 dc = $&level
ac lin 1 2k 2k
let stray = -imag(i(vdrivea))/(2*pi*2k)
echo "stray_a_{topology}_{code} = $&stray"
let stray = -imag(i(vdriveb))/(2*pi*2k)
echo "stray_b_{topology}_{code} = $&stray"
let stray = -imag(i(vdrivec))/(2*pi*2k)
echo "stray_c_{topology}_{code} = $&stray"
"""

# The output sweep holds the ota at vcm plus vtarget through a level shift, so the differential
# input at each output level is the inverse of its large-signal transfer, offset included. The half
# loop is broken at the inverting input, with a feedback factor near one half as ota b has.
OTA = """ota transfer, loop crossover and noise
.include {header}
.include {netlist}
.csparam vdd={{vdd}}
vsupply vdd 0 {{vdd}}
xbias ibias_a ibias_b ibias_vcm monitor isense vdd 0 bias
xvcmdiode ibias_vcm ibias_vcm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

vcmswing inswing 0 {{vdd/2}}
xswing inswing feedbackswing outswing ibias_a vdd 0 ota
vtarget outswing feedbackswing dc 0
cswing outswing 0 2p

vcmhalf inhalf 0 {{vdd/2}}
xhalf inhalf feedbackhalf outhalf ibias_b vdd 0 ota
rlevelhalf outhalf levelhalf 100g
clevelhalf levelhalf 0 1
ebreakhalf returnhalf injecthalf levelhalf 0 1
vinjecthalf injecthalf 0 dc 0 ac 1
cfeedback returnhalf feedbackhalf 220f
cground feedbackhalf inhalf 230f
rfeedback returnhalf feedbackhalf 10g
cvouthalf outhalf 0 2p
xbushalf outhalf padhalf 0 sky130_fd_pr__res_high_po w=0.35 l=200
cpadhalf padhalf 0 10p
.options reltol=1e-5
.control
set num_threads=1
dc vtarget -0.7 0.7 0.005
let differential = v(inswing)-v(feedbackswing)
let output = v(outswing)-vdd/2
wrdata ota_transfer.dat output differential
ac dec 50 1k 100meg
let loop = -v(outhalf)/v(returnhalf)
let magnitude = db(loop)
let crossover = 0
meas ac crossover when magnitude=0
if crossover = 0
  echo "error: the half loop has no crossover"
  quit 1
end
echo "ota_crossover_hz = $&crossover"
.endc
.end
"""

# follower from a clean level, so that the input-referred figure is the ota's own with its bias
OTA_NOISE = """ota input noise with its bias
.include {header}
.include {netlist}
.csparam vdd={{vdd}}
vsupply vdd 0 {{vdd}}
xbias ibias_a ibias_b ibias_vcm monitor isense vdd 0 bias
xdiodeb ibias_b ibias_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcmdiode ibias_vcm ibias_vcm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsource inp 0 dc {{vdd/2}} ac 1
xota inp out out ibias_a vdd 0 ota
cload out 0 2p
.control
set num_threads=1
noise v(out) vsource dec 20 100 2k 1
let resistors = sqrt({resistors})
echo "bias_resistor_noise_v = $&resistors"
echo "ota_band_noise_v = $&inoise_total"
noise v(out) vsource dec 10 10 10meg
setplot previous
wrdata ota_noise.dat inoise_spectrum
.endc
.end
"""

# The clock is held between its phases, so every clocked gate is open, and both plates move together,
# so the cells carry no current. What the drive sees is the plates' capacitance to the rails and to
# the clock lines, as the strays bench measures the nodes.
PLATES = """plate capacitance of a bilinear element
.include {header}
.include {netlist}
.csparam vdd={{vdd}}
vsupply vdd 0 {{vdd}}
vx x 0 {{vdd/2}}
vy y 0 {{vdd/2}}
xr x y p1 p1b p2 p2b vdd 0 bilinear
vtop xr.top 0 dc {{vdd/2}} ac 1
vbottom xr.bottom 0 dc {{vdd/2}} ac 1
vp1 p1 0 0
vp1b p1b 0 {{vdd}}
vp2 p2 0 0
vp2b p2b 0 {{vdd}}
.control
set num_threads=1
ac lin 1 2k 2k
let plates = -imag(i(vtop)+i(vbottom))/(2*pi*2k)
echo "bilinear_plates = $&plates"
.endc
.end
"""

VCM = """vcm output admittance and noise
.include {header}
.include {netlist}
.csparam vdd={{vdd}}
vsupply vdd 0 {{vdd}}
xbias ibias_a ibias_b ibias_vcm monitor isense vdd 0 bias
xdiodea ibias_a ibias_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiodeb ibias_b ibias_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcm out ibias_vcm vdd 0 vcm
iprobe 0 out dc 0 ac 1
.control
set num_threads=1
op
let level = v(out)-vdd/2
echo "vcm_error_v = $&level"
ac lin 1 100 100
let admittance = 1/v(out)
let conductance = real(admittance)
echo "vcm_conductance_s = $&conductance"
ac lin 1 2k 2k
let admittance = 1/v(out)
let capacitance = imag(admittance)/(2*pi*2k)
echo "vcm_capacitance_f = $&capacitance"
noise v(out) iprobe dec 10 10 100k
setplot previous
wrdata vcm_noise.dat onoise_spectrum
.endc
.end
"""

FAILED = re.compile(
    r"(?i)^\s*error|fatal|aborted|interrupted|timestep too small|singular|too (few|many) parameters|unable to|no such vector")


class BlockError(Exception):
    pass


def cpu_seconds():
    """This process and every process that it waited for, the decks and any workers."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def run(folder, label, deck):
    """Run one deck in the folder and return every 'name = number' that it printed."""
    (folder / f"{label}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{label}.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{label}.log").write_text(output)
    failed = [line.strip() for line in output.split("\n") if FAILED.search(line)]
    if done.returncode or failed:
        raise BlockError(f"ngspice failed in {label}.sp (exit {done.returncode}): {'; '.join(failed[:2])}")
    printed = {}
    for match in re.finditer(r"(?m)^(\w+) = (\S+)\s*$", done.stdout):
        try:
            printed[match[1].lower()] = float(match[2])
        except ValueError:
            raise BlockError(f"{label}.sp printed {match[1]} = {match[2]}, not a number") from None
    return printed


def wanted(printed, label, names):
    missing = [name for name in names if not math.isfinite(printed.get(name, math.nan))]
    if missing:
        raise BlockError(f"{label}.sp gave no value for {missing[0]}")
    return [printed[name] for name in names]


def table(path, columns):
    """A wrdata file of real vectors as one array a column: the first time or sweep column, then each value."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BlockError(f"{path} holds no usable table")
    return [data[:, 0], *(data[:, 2 * index + 1] for index in range(columns))]


ELEMENT_PARTS = ("across", "x", "y")


def element_deck(files, q_codes):
    """Each element with x moved and with y moved, a probe on each terminal, at each of a run of q codes."""
    instances, measures = [], []
    for element in ("bilinear", "qhalf"):
        controls = "p1 p1b p2 p2b vdd 0" if element == "bilinear" else "q0 q1 q2 vcm p1 p1b p2 p2b vdd 0"
        for moved in ("x", "y"):
            for level in ("plus", "minus"):
                name = f"{element}{moved}{level}"
                x, y = (level, "mid") if moved == "x" else ("mid", level)
                instances += [f"vx{name} {x} x{name} 0", f"vy{name} {y} y{name} 0",
                              f"x{name} x{name} y{name} {controls} {element}"]
                for side in "xy":
                    measures += [f"  let i{side}{name} = 1e3",
                                 f"  meas tran i{side}{name} avg i(v{side}{name}) from=100u to=300u",
                                 f"  if i{side}{name} gt 999",
                                 f"    echo \"error: a measurement failed at q code $&code\"",
                                 f"    quit 1", "  end"]
        scale = f"(8*{CLOCK_HZ}*{DV})"
        parts = {
            "across": f"(iy{element}xminus-iy{element}xplus)",
            "x": f"(ix{element}xplus-ix{element}xminus)",
            "y": f"(iy{element}yplus-iy{element}yminus)",
        }
        for part, expression in parts.items():
            measures += [f"  let value = {expression}/{scale}", f"  echo \"{element}_{part}_$&code = $&value\""]
    return ELEMENTS.format(instances="\n".join(instances), measures="\n".join(measures),
                           first_code=q_codes[0], end_code=q_codes[-1] + 1, **files)


def stray_cases():
    lines = []
    for topology, levels in LEVELS.items():
        settings = "\n".join(f"let level = {level}*vdd\nalter {source} dc = $&level" for source, level in zip(LEVEL_SOURCES, levels))
        for code in STRAY_CODES:
            lines.append(STRAY_CASE.format(levels=settings, wide="vdd" if code == 15 else "0*vdd", topology=topology, code=code))
    return "\n".join(lines)


class Corner:
    """Every figure that the model takes at one corner, each from a block simulation made here."""

    def __init__(self, folder, header, netlist, temperature, q_codes=Q_CODES):
        self.temperature = temperature
        files = {"header": header, "netlist": netlist, "core": CORE, "dv": DV, "clock": CLOCK_HZ,
                 "period": 1 / CLOCK_HZ, "half_period_less_edge": HALF_PERIOD - 5e-9,
                 "reltol": CONVERGED.reltol, "vntol": CONVERGED.vntol}

        library = mismatch.subcircuits(mismatch.read(netlist) + mismatch.read(CORE))
        top = [line.lower().split() for line in mismatch.logical_lines(mismatch.DECK.split(".control")[0])[1:]
               if not line.startswith(".")]
        cells, driven = mismatch.flatten(top, library)
        values, offsets = mismatch.simulate(folder, "capacitors", header, netlist, CORE, cells)
        self.cells = mismatch.elements(cells, values, driven)
        self.trim = sum(values[f"xcore.xtrim{index}"] for index in range(1, 5))
        self.cn = values["xcore.xcn4"]
        self.offsets = {"va": -offsets["offset_a"], "vb": -offsets["offset_b"]}

        # Each q code is a transient of its own, so the codes run in decks of two side by side and give
        # the same figures as one deck of all eight.
        groups = [q_codes[start:start + 2] for start in range(0, len(q_codes), 2)]
        with ThreadPoolExecutor(len(groups)) as pool:
            decks = pool.map(lambda group: run(folder, f"elements_{group[0]}", element_deck(files, group)), groups)
            printed = {name: value for deck in decks for name, value in deck.items()}
        self.bilinear = {part: wanted(printed, "elements", [f"bilinear_{part}_{q_codes[0]}"])[0] for part in ELEMENT_PARTS}
        self.q_half = {part: dict(zip(q_codes, wanted(printed, "elements", [f"qhalf_{part}_{code}" for code in q_codes])))
                       for part in ELEMENT_PARTS}

        printed = run(folder, "plates", PLATES.format(**files))
        self.plates = wanted(printed, "plates", ["bilinear_plates"])[0]

        printed = run(folder, "bank", BANK.format(**files))
        self.bank = wanted(printed, "bank", [f"bank_{code}" for code in F0_CODES])

        printed = run(folder, "strays", STRAYS.format(cases=stray_cases(), **files))
        self.strays = {
            (node, topology, code): value
            for node in "abc" for topology in TOPOLOGIES for code in STRAY_CODES
            for value in wanted(printed, "strays", [f"stray_{node}_{topology}_{code}"])
        }

        printed = run(folder, "ota", OTA.format(**files))
        self.ota_crossover_hz = wanted(printed, "ota", ["ota_crossover_hz"])[0]
        _, self.ota_output, self.ota_input = table(folder / "ota_transfer.dat", 2)
        slope = np.gradient(self.ota_input, self.ota_output)
        self.ota_gain = 1 / float(np.interp(0.0, self.ota_output, slope))
        if not self.ota_gain > 100:
            raise BlockError(f"the ota's gain at mid-swing is {self.ota_gain:.4g}")

        resistors = " + ".join(f"onoise_total_r.xbias.xres{index}.r{part}_thermal^2"
                               for index in range(1, 9) for part in ("body", "head"))
        printed = run(folder, "ota_noise", OTA_NOISE.format(resistors=resistors, **files))
        self.bias_resistor_noise_v, self.ota_band_noise_v = wanted(printed, "ota_noise", ["bias_resistor_noise_v", "ota_band_noise_v"])
        self.ota_noise_frequency, self.ota_noise_density = table(folder / "ota_noise.dat", 1)

        printed = run(folder, "vcm", VCM.format(**files))
        self.vcm_error, self.vcm_conductance, self.vcm_capacitance = wanted(
            printed, "vcm", ["vcm_error_v", "vcm_conductance_s", "vcm_capacitance_f"])
        self.vcm_noise_frequency, self.vcm_noise_density = table(folder / "vcm_noise.dat", 1)

    def values(self, topology, f0_code, q_code):
        """The capacitors of one setting, as nikgic.model.network takes them."""
        found = {}
        for name in ("y1", "y4", "g3", "g4"):
            found[name] = self.cells[name]
            # The plates' capacitance from the ac run, not what the switched run moves beyond the cells:
            # in the filter the elements act as the ac figure gives (design notes, Model).
            found[f"{name}_plates"] = self.plates
        found["q1"] = found["q2"] = self.q_half["across"][q_code]
        found["bank1"] = found["bank2"] = self.bank[f0_code - 1]
        found["trim"], found["cn"] = self.trim, self.cn
        # the bank's plates and switches scale with the code, so the strays go linearly between codes 1 and 15
        share = (f0_code - 1) / 14
        for node in "abc":
            low, high = self.strays[(node, topology, 1)], self.strays[(node, topology, 15)]
            found[f"stray_{node}"] = low + share * (high - low)
        found["vcm_capacitance"] = self.vcm_capacitance
        return found

    def dynamics(self):
        """Ota gain, offset and settling, and the vcm buffer, as nikgic.model.phase_map takes them."""
        return {
            "gain_va": self.ota_gain,
            "gain_vb": self.ota_gain,
            "offset_va": self.offsets["va"],
            "offset_vb": self.offsets["vb"],
            "settling": math.exp(-2 * math.pi * self.ota_crossover_hz * HALF_PERIOD),
            "vcm_conductance": self.vcm_conductance,
            "vcm_total": self.vcm_capacitance,
            "vcm_error": self.vcm_error,
        }
