#------------------------------------------------------------------------------
# stress.py   peak terminal voltages of every MOS device
#------------------------------------------------------------------------------

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from inicasc import MeasurementError
from inicasc.checks import read_text

# Rating of the sg13_hv devices. Their gate rating holds only at or above the
# length given for each type.
RATED_V = 3.3
RATED_L = {"nmos": 0.6e-6, "pmos": 0.5e-6}

# Kit subcircuits, MOS by type, and the others that carry no MOS. The thin
# oxide devices belong to the standard-cell loads of the code pins, outside
# the IP, and the hv rating does not cover them.
MOS_CELLS  = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
KIT_CELLS  = {"cap_cmim", "rppd"}
THIN_CELLS = {"sg13_lv_nmos", "sg13_lv_pmos"}
GROUND     = {"0", "gnd"}

# Stress bench
NETLIST = "run.sp"
WAVEFORM = "stress.raw"
DUT = "xdut"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")
COMMENT = re.compile(r"(\s\$(\s.*)?$)|;.*$")


@dataclass(frozen=True)
class Device:
    name:   str
    cell:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    length: float

    @property
    def kind(self):
        return MOS_CELLS[self.cell]


@dataclass(frozen=True)
class Peak:
    device: Device
    vgs:    float
    vgd:    float
    vds:    float

    @property
    def worst(self):
        return max(self.vgs, self.vgd, self.vds)

    @property
    def gate(self):
        return max(self.vgs, self.vgd)

    def over(self, limit=RATED_V):
        return self.worst > limit

    def gate_over_short(self, limit=RATED_V):
        """Gate above the rating on a device shorter than its rated length."""
        return self.gate > limit and self.device.length < RATED_L[self.device.kind] * (1 - 1e-6)


@dataclass
class Subcircuit:
    name:  str
    ports: list
    lines: list
    where: str

    @property
    def text(self):
        return [line for _, line in self.lines]


def spice_number(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise MeasurementError(f"{where}: {text!r} is not a number")
    value = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {text!r} is not finite")
    return value


# -- netlist -------------------------------------------------------------------

def logical_lines(path, title=False):
    """Lines of a SPICE file, lower case, continuations joined, comments dropped."""
    text = read_text(path)
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if title and number == 1:
            continue
        line = COMMENT.sub("", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}, line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((f"{path}, line {number}", line))
    return lines


def read_netlist(path):
    """Top-level lines, subcircuits and global nets of a deck and its own includes.

    An include with an absolute path is one of the kit's model files and is
    not read. A relative one is read from the folder of the file naming it.
    """
    path = Path(path)
    top, subcircuits, nets = [], {}, set(GROUND)
    state = {"subcircuit": None, "control": False, "ended": False}

    def take(file_path, depth):
        if depth > 8:
            raise MeasurementError(f"{file_path}: includes nest more than 8 deep")
        for where, line in logical_lines(file_path, title=depth == 0):
            if state["ended"]:
                break
            words = line.replace("=", " = ").split()
            keyword = words[0]

            if state["control"]:
                if keyword == ".endc":
                    state["control"] = False
                continue
            if keyword == ".control":
                state["control"] = True
            elif keyword == ".end":
                state["ended"] = depth == 0
                if depth:
                    raise MeasurementError(f"{where}: .end inside an included file")
            elif keyword == ".include" or keyword == ".inc":
                if len(words) != 2:
                    raise MeasurementError(f"{where}: .include needs one file name")
                name = words[1].strip("'\"")
                if not os.path.isabs(name):
                    take(file_path.parent / name, depth + 1)
            elif keyword == ".global":
                nets.update(words[1:])
            elif keyword == ".subckt":
                if state["subcircuit"] is not None:
                    raise MeasurementError(f"{where}: .subckt inside .subckt {state['subcircuit'].name}")
                if len(words) < 2:
                    raise MeasurementError(f"{where}: .subckt with no name")
                ports = []
                for index, word in enumerate(words[2:], 2):
                    if word == "params:" or words[index + 1:index + 2] == ["="]:
                        break
                    ports.append(word)
                state["subcircuit"] = Subcircuit(words[1], ports, [], where)
            elif keyword == ".ends":
                cell = state["subcircuit"]
                if cell is None:
                    raise MeasurementError(f"{where}: .ends with no .subckt")
                if len(words) > 1 and words[1] != cell.name:
                    raise MeasurementError(f"{where}: .ends {words[1]} closes .subckt {cell.name}")
                known = subcircuits.get(cell.name)
                if known is not None and (known.ports, known.text) != (cell.ports, cell.text):
                    raise MeasurementError(f"{where}: subcircuit {cell.name} is defined twice "
                                           f"with different contents ({known.where})")
                subcircuits[cell.name] = cell
                state["subcircuit"] = None
            elif keyword.startswith("."):
                continue
            elif state["subcircuit"] is not None:
                state["subcircuit"].lines.append((where, " ".join(words)))
            else:
                top.append((where, " ".join(words)))

    take(path, 0)
    if state["control"]:
        raise MeasurementError(f"{path}: .control has no .endc")
    if state["subcircuit"] is not None:
        raise MeasurementError(f"{state['subcircuit'].where}: .subckt {state['subcircuit'].name} has no .ends")
    return top, subcircuits, nets


def instance(where, line):
    """Nets, cell and parameters of a subcircuit instance line."""
    words = line.split()
    positional = []
    index = 1
    while index < len(words) and words[index] != "params:":
        if index + 1 < len(words) and words[index + 1] == "=":
            break
        positional.append(words[index])
        index += 1
    if len(positional) < 1:
        raise MeasurementError(f"{where}: instance {words[0]} names no subcircuit")
    parameters = {}
    rest = [word for word in words[index:] if word != "params:"]
    while rest:
        if len(rest) < 3 or rest[1] != "=":
            raise MeasurementError(f"{where}: cannot read the parameters of {words[0]}")
        parameters[rest[0]] = rest[2]
        rest = rest[3:]
    return positional[:-1], positional[-1], parameters


def devices(path, under=None):
    """Every MOS device of the deck, with its nets named as ngspice saves them."""
    top, subcircuits, globals_ = read_netlist(path)
    found = []

    def expand(lines, prefix, ports, stack):
        for where, line in lines:
            name = line.split()[0]
            if name[0] == "m":
                raise MeasurementError(f"{where}: {name} is a MOS model line, and only the "
                                       f"kit's MOS subcircuits are read")
            if name[0] != "x":
                continue
            nodes, cell, parameters = instance(where, line)
            full = prefix + name

            def net(node):
                if node in globals_:
                    return node
                return ports.get(node, prefix + node)

            nets = [net(node) for node in nodes]
            if cell in MOS_CELLS:
                if len(nets) != 4:
                    raise MeasurementError(f"{where}: {name} has {len(nets)} nets where a MOS "
                                           f"device has drain, gate, source and bulk")
                if "l" not in parameters:
                    raise MeasurementError(f"{where}: {name} gives no l")
                found.append(Device(full, cell, *nets, spice_number(parameters["l"], where)))
            elif cell in KIT_CELLS:
                continue
            elif cell in THIN_CELLS:
                if under is not None and full.startswith(under + "."):
                    raise MeasurementError(f"{where}: {name} is a thin-oxide device inside the "
                                           f"IP, which the {RATED_V:g} V rating does not cover")
                continue
            elif cell in subcircuits:
                child = subcircuits[cell]
                if len(nets) != len(child.ports):
                    raise MeasurementError(f"{where}: {name} has {len(nets)} nets where "
                                           f"{cell} has {len(child.ports)} ports")
                if cell in stack:
                    raise MeasurementError(f"{where}: {cell} instantiates itself")
                expand(child.lines, full + ".", dict(zip(child.ports, nets)), stack + [cell])
            else:
                raise MeasurementError(f"{where}: {name} instantiates {cell}, which is neither "
                                       f"a subcircuit of the netlist nor a known kit device")

    expand(top, "", {}, [])
    if under is not None:
        found = [device for device in found if device.name.startswith(under + ".")]
    if not found:
        raise MeasurementError(f"{path}: no MOS device" + (f" under {under}" if under else ""))
    return found


# -- waveform ------------------------------------------------------------------

class Raw:
    """Real vectors of an ngspice binary raw file, read in place."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            with open(self.path, "rb") as stream:
                head = stream.read(1 << 20)
                size = stream.seek(0, 2)
        except FileNotFoundError:
            raise MeasurementError(f"{self.path}: no such file") from None
        except OSError as error:
            raise MeasurementError(f"{self.path}: cannot be read ({error})") from None

        marker = head.find(b"Binary:\n")
        if marker < 0:
            raise MeasurementError(f"{self.path}: no binary section, so not an ngspice binary raw file")
        lines = head[:marker].decode("ascii", "replace").splitlines()
        fields = dict(line.split(":", 1) for line in lines if ":" in line and not line[:1].isspace())
        fields = {key.strip().lower(): value.strip() for key, value in fields.items()}
        if fields.get("flags", "").split() != ["real"]:
            raise MeasurementError(f"{self.path}: flags {fields.get('flags')!r}, a real plot is needed")
        try:
            count = int(fields["no. variables"])
            points = int(fields["no. points"])
        except (KeyError, ValueError):
            raise MeasurementError(f"{self.path}: the header gives no number of variables and points") from None
        if count < 2 or points < 2:
            raise MeasurementError(f"{self.path}: {count} variables and {points} points, "
                                   f"at least 2 of each needed")

        names = [line.split() for line in lines[lines.index("Variables:") + 1:]] \
            if "Variables:" in lines else []
        if len(names) != count or any(len(entry) < 3 or entry[0] != str(index)
                                      for index, entry in enumerate(names)):
            raise MeasurementError(f"{self.path}: the variable list does not match its {count} variables")
        self.names = [self._bare(entry[1].lower()) for entry in names]
        if self.names[0] != "time":
            raise MeasurementError(f"{self.path}: the scale is {self.names[0]!r}, not time")
        self.index = {name: index for index, name in enumerate(self.names)}

        offset = marker + len(b"Binary:\n")
        if size != offset + 8 * count * points:
            raise MeasurementError(f"{self.path}: {size - offset} bytes of data where {count} variables "
                                   f"at {points} points take {8 * count * points}")
        self._data = np.memmap(self.path, dtype="<f8", mode="r", offset=offset, shape=(points, count))

    @staticmethod
    def _bare(name):
        if name.startswith("v(") and name.endswith(")"):
            return name[2:-1]
        return name

    def __len__(self):
        return self._data.shape[0]

    def voltages(self, nets):
        """Node voltages by net name, ground as zeros, read in one pass."""
        wanted = sorted(set(nets) - GROUND)
        missing = [net for net in wanted if net not in self.index]
        if missing:
            raise MeasurementError(f"{self.path}: no voltage for net {missing[0]!r}"
                                   + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
        block = np.array(self._data[:, [self.index[net] for net in wanted]])
        if not np.all(np.isfinite(block)):
            raise MeasurementError(f"{self.path}: a node voltage is nan or infinite")
        found = dict(zip(wanted, block.T))
        found.update({net: np.zeros(len(self)) for net in GROUND})
        return found


# -- peaks ---------------------------------------------------------------------

def peaks(found, raw):
    """Peak |Vgs|, |Vgd| and |Vds| of each device over the whole run."""
    nets = {net for device in found
            for net in (device.drain, device.gate, device.source, device.bulk)}
    volts = raw.voltages(nets)
    result = []
    for device in found:
        drain, gate, source = (volts[net] for net in (device.drain, device.gate, device.source))
        result.append(Peak(device,
                           float(np.max(np.abs(gate - source))),
                           float(np.max(np.abs(gate - drain))),
                           float(np.max(np.abs(drain - source)))))
    return result


# -- bench ---------------------------------------------------------------------

def report(result, limit=RATED_V):
    """Lines of the device table, worst first, with the devices above the limit marked."""
    width = max(len(peak.device.name) for peak in result)
    lines = [f"{'device':<{width}}  {'cell':<12}  {'l/um':>5}  {'|vgs|':>6}  {'|vgd|':>6}  {'|vds|':>6}"]
    for peak in sorted(result, key=lambda peak: (-peak.worst, peak.device.name)):
        mark = ""
        if peak.gate_over_short(limit):
            mark = "  over, gate above the rating below the rated length"
        elif peak.over(limit):
            mark = "  over"
        lines.append(f"{peak.device.name:<{width}}  {peak.device.cell:<12}  "
                     f"{peak.device.length * 1e6:5.2f}  {peak.vgs:6.3f}  {peak.vgd:6.3f}  "
                     f"{peak.vds:6.3f}{mark}")
    return lines


def figures(result, limit=RATED_V):
    return {
        "devices":            len(result),
        "peak_v":             max(peak.worst for peak in result),
        "over_count":         sum(peak.over(limit) for peak in result),
        "gate_short_l_count": sum(peak.gate_over_short(limit) for peak in result),
    }


def bench():
    """Post script of the stress bench, run in the project root by signoff."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set, so the run folder is unknown")
    folder = Path(folder)

    # The next-stage load is outside the IP, so only devices under xdut count.
    found = devices(folder / NETLIST, under=DUT)
    result = peaks(found, Raw(folder / WAVEFORM))
    for line in report(result):
        print(line)
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
