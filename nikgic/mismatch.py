import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from nikgic import model

MIM = "sky130_fd_pr__cap_mim_m3_1"
BANK_BITS = (38, 76, 152, 304)
CR_CELLS = 4
BILINEAR = {"y1": "xcore.xy1", "y4": "xcore.xy4", "g3": "xcore.xg3", "g4": "xcore.xg4"}
BANKS = {"bank1": "xcore.xbank1", "bank2": "xcore.xbank2"}
Q_HALVES = {"q1": "xcore.xq1", "q2": "xcore.xq2"}
SWITCHED_AT_Q_CODE_1 = ("ftop", "top0")  # fixed part and bit 0, by their top plates
CN = 20e-15
VCM_DECOUPLING = 20e-12

# the sample's capacitors in the charge-balance model, with ideal otas and buffer, so that the shift is theirs
IDEAL = {"gain_va": 1e7, "gain_vb": 1e7, "settling": 0.0, "vcm_conductance": 1.0, "vcm_total": VCM_DECOUPLING}

# bandpass, f0 code 1, q code 1, clock frozen in phase 1
DECK = """mismatch sample
.include {header}
.include {netlist}
.include {core}

vsupply vdd 0 {{vdd}}
xbias ibias_a ibias_b ibias_vcm monitor isense vdd 0 bias
xvcm vcm ibias_vcm vdd 0 vcm

* followers at vcm, each output error its offset
xota_a vcm outa outa ibias_a vdd 0 ota
xota_b vcm outb outb ibias_b vdd 0 ota

* The core is here for its capacitors alone. Its signal nodes sit on vcm, which they load
* with switch leakage only, and rshunt gives the series nodes of the q halves a level.
xcore vcm vcm vcm vcm vcm vcm vcm vcm run reset lowpass highpass bandpass notch_bandpass notch_highpass notch_lowpass cn f0_0 f0_1 f0_2 f0_3 q_0 q_1 q_2 p1 p1b p2 p2b vdd 0 gic
.options rshunt=1e12

vrun run 0 {{vdd}}
vreset reset 0 0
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
vp1 p1 0 {{vdd}}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {{vdd}}

.control
set num_threads=1
op
print v(vdd) v(vcm) v(outa) v(outb)
{capacitors}
.endc
.end
"""


class MismatchError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s[$;](\s.*)?$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read(path):
    """The file's lines in lower case, with every .include read in."""
    lines = []
    for line in logical_lines(Path(path).read_text()):
        included = re.match(r"""(?i)\.inc\w*\s+['"]?([^'"\s]+)""", line)
        lines += read(Path(path).parent / included[1]) if included else [line.lower()]
    return lines


def subcircuits(lines):
    """Ports and body of each subcircuit. ngspice keeps the first of two definitions, and so does this."""
    found, body = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            body = []
            found.setdefault(words[1], ([word for word in words[2:] if "=" not in word], body))
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body.append(words)
    return found


def flatten(top, library):
    """Every MIM cell under the top lines, as its path and nets, and the nets that any device other than a capacitor reaches."""
    cells, driven = [], set()

    def walk(body, prefix, nets):
        def net(node):
            return "0" if node in ("0", "gnd") else nets.get(node, prefix + node)

        for words in body:
            kind = words[0][0]
            if kind == "x":
                plain = [word for word in words if "=" not in word]
                path, nodes, model = prefix + plain[0], [net(node) for node in plain[1:-1]], plain[-1]
                if model == MIM:
                    cells.append((path, nodes))
                elif model in library:
                    ports, inner = library[model]
                    if len(ports) != len(nodes):
                        raise MismatchError(f"{path} has {len(nodes)} nodes, {model} has {len(ports)} ports")
                    walk(inner, path + ".", dict(zip(ports, nodes)))
                else:
                    driven.update(nodes)
            elif kind in "mbeg":
                driven.update(net(node) for node in words[1:5])
            elif kind not in "c.":
                driven.update(net(node) for node in words[1:3])

    walk(top, "", {})
    return cells, driven


def networks(cells, values, driven):
    """The cells joined by shared nets. Each network is given as its two terminals, its cell count and its
    capacitance between them; a network with other than two driven nets (a dummy) is left out."""
    # a dummy with both plates on one net holds no charge
    cells = [(path, nets) for path, nets in cells if nets[0] != nets[1]]
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    for _, (top, bottom) in cells:
        parent[root(top)] = root(bottom)
    groups = {}
    for path, nets in cells:
        groups.setdefault(root(nets[0]), []).append((path, nets))

    found = []
    for members in groups.values():
        nets = sorted({net for _, pair in members for net in pair})
        terminals = [net for net in nets if net in driven]
        if len(terminals) != 2:
            continue
        inner = [net for net in nets if net not in driven]
        order = {net: index for index, net in enumerate(terminals + inner)}
        laplacian = np.zeros((len(order), len(order)))
        for path, (top, bottom) in members:
            i, j, value = order[top], order[bottom], values[path]
            laplacian[i, i] += value
            laplacian[j, j] += value
            laplacian[i, j] -= value
            laplacian[j, i] -= value

        # series nodes hold no charge of their own, so they are eliminated
        outer, rest = laplacian[:2, :2], laplacian[:2, 2:]
        reduced = outer - rest @ np.linalg.solve(laplacian[2:, 2:], rest.T) if inner else outer
        found.append((terminals, len(members), -reduced[0, 1]))
    return found


def under(cells, instance):
    return [cell for cell in cells if cell[0].startswith(instance + ".")]


def elements(cells, values, driven):
    """Switched capacitance of each element at f0 code 1 and q code 1, from the capacitors that ngspice gave."""
    found = {}
    for name, instance in BILINEAR.items():
        parts = networks(under(cells, instance), values, driven)
        if [count for _, count, _ in parts] != [CR_CELLS]:
            raise MismatchError(f"{instance} holds networks of {[count for _, count, _ in parts]} cells, not one of {CR_CELLS}")
        found[name] = parts[0][2]

    for name, instance in BANKS.items():
        inside = under(cells, instance)
        parts = sorted(networks(inside, values, driven), key=lambda part: part[1])
        counts = tuple(count for _, count, _ in parts)
        if counts != BANK_BITS:
            raise MismatchError(f"{instance} holds {len(inside)} MIM cells in bits of {counts}, not {sum(BANK_BITS)} in bits of {BANK_BITS}")
        found[name] = parts[0][2]

    for name, instance in Q_HALVES.items():
        parts = networks(under(cells, instance), values, driven)
        switched = [capacitance for terminals, _, capacitance in parts
                    if any(terminal == f"{instance}.{local}" for terminal in terminals for local in SWITCHED_AT_Q_CODE_1)]
        if len(parts) != 4 or len(switched) != len(SWITCHED_AT_Q_CODE_1):
            raise MismatchError(f"{instance} holds {len(parts)} networks, and {len(switched)} of them are on at q code 1")
        found[name] = sum(switched)
    return found


def simulate(folder, label, header, netlist, core, cells):
    names = [f"@c.{path}.c1[capacitance]" for path, _ in cells]
    deck = DECK.format(header=header, netlist=netlist, core=core, capacitors="\n".join(f"print {name}" for name in names))
    (folder / f"{label}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{label}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{label}.log").write_text(done.stdout + done.stderr)
    failed = [line.strip() for line in (done.stdout + done.stderr).split("\n") if re.search(
        r"(?i)^\s*error|fatal|aborted|interrupted|timestep too small|transient op|singular|too (few|many) parameters|unable to", line)]
    if done.returncode or failed:
        raise MismatchError(f"ngspice failed in {label}.sp (exit {done.returncode}): {'; '.join(failed[:2])}")

    printed = {}
    for match in re.finditer(r"(?m)^(\S+) = (\S+)$", done.stdout):
        try:
            printed[match[1].lower()] = float(match[2])
        except ValueError:
            pass
    missing = [name for name in ["v(vdd)", "v(vcm)", "v(outa)", "v(outb)", *names] if not np.isfinite(printed.get(name, np.nan))]
    if missing:
        raise MismatchError(f"{label}.sp gave no value for {len(missing)} of its figures, {missing[0]} first")
    values = {path: printed[name] for (path, _), name in zip(cells, names)}
    offsets = {"offset_a": printed["v(outa)"] - printed["v(vcm)"],
               "offset_b": printed["v(outb)"] - printed["v(vcm)"],
               "vcm_error": printed["v(vcm)"] - printed["v(vdd)"] / 2}
    return values, offsets


def modelled(found, offsets):
    """f0 and Q of the charge-balance model in bandpass at f0 code 1 and q code 1 with these capacitors."""
    values = dict(model.checked(found))
    values.update({f"{name}_plates": 0.0 for name in BILINEAR}, trim=0.0, cn=CN, stray_a=0.0, stray_b=0.0,
                  stray_c=0.0, vcm_capacitance=VCM_DECOUPLING)
    dynamics = IDEAL | {"offset_va": -offsets["offset_a"], "offset_vb": -offsets["offset_b"],
                        "vcm_error": offsets["vcm_error"]}
    return model.poles(values, dynamics, "bandpass", model.design_f0(1))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    core = Path("circuits/gic.spice").resolve()

    library = subcircuits(read(netlist) + read(core))
    top = [line.lower().split() for line in logical_lines(DECK.split(".control")[0])[1:] if not line.startswith(".")]
    cells, driven = flatten(top, library)

    # the same corner with the kit's mismatch switch off
    text, switched = re.subn(r"(?im)^(\.param\s+mc_mm_switch\s*=\s*)1\b", r"\g<1>0", header.read_text())
    if os.environ.get("SIGNOFF_SEED") and not switched:
        raise MismatchError(f"{header} draws a sample but sets no MC_MM_SWITCH=1 to turn off")
    plain = folder / "nominal_header.spice"
    plain.write_text(text)

    nominal_values, nominal_offsets = simulate(folder, "nominal", plain, netlist, core, cells)
    sample_values, sample_offsets = simulate(folder, "sample", header, netlist, core, cells)
    with open(folder / "capacitors.csv", "w") as table:
        table.write("capacitor,nominal_f,sample_f\n")
        for path, _ in cells:
            table.write(f"{path},{nominal_values[path]:.10e},{sample_values[path]:.10e}\n")

    nominal_f0, nominal_q = modelled(elements(cells, nominal_values, driven), nominal_offsets)
    sample_f0, sample_q = modelled(elements(cells, sample_values, driven), sample_offsets)
    print(f"f0_shift_pct = {100 * (sample_f0 / nominal_f0 - 1):.6g}")
    print(f"q_shift_pct = {100 * (sample_q / nominal_q - 1):.6g}")
    print(f"ota_a_offset_mv = {1e3 * sample_offsets['offset_a']:.6g}")
    print(f"ota_b_offset_mv = {1e3 * sample_offsets['offset_b']:.6g}")
    print(f"vcm_error_mv = {1e3 * sample_offsets['vcm_error']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MismatchError, ValueError, KeyError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
