#------------------------------------------------------------------------------
# headroom.py   saturation margins and gain at output swing
#------------------------------------------------------------------------------

from inicasc import MeasurementError
from inicasc.checks import is_number, number, read_text

# Differential output levels of the swing benches, in V
LEVELS = {"zero": 0.0, "pos": 1.0, "neg": -1.0}

# Largest distance of a held output from its level. A DC sweep step of 2 uV
# moves the output by about 20 mV at 80 dB, and the search interpolates
# between steps, so a level further off means a failed search.
LEVEL_TOLERANCE = 5e-3

# ngspice prints at most this many characters of a device name in a show table
SHOW_NAME_WIDTH = 21

# Operating-point values of the show tables, in V
SHOW_PARAMETERS = ("vds", "vdss")

# Heading of the MOS tables. show n also lists the kit's resistors, which
# are OSDI devices too and have no vds or vdss.
MOS_MODEL = "PSP103VA:"

# Inner device of the kit's MOS subcircuits, by cell
INNER_DEVICE = {"sg13_hv_nmos": "nsg13_hv_nmos", "sg13_hv_pmos": "nsg13_hv_pmos"}


# -- gain at swing ---------------------------------------------------------------

def held_level(vod, target, name):
    """Check that a held differential output sits at its level."""
    vod = number(vod, f"{name} output")
    target = number(target, f"{name} level")
    if abs(vod - target) > LEVEL_TOLERANCE:
        raise MeasurementError(f"the {name} run holds the output at {vod:+.4f} V instead of "
                               f"{target:+.4f} V, so the offset search failed")
    return vod


def worse_gain_db(positive_db, negative_db):
    """The lower of the gains at the two output polarities, in dB."""
    return min(number(positive_db, "gain at the positive level"),
               number(negative_db, "gain at the negative level"))


# -- show tables -----------------------------------------------------------------

def read_show(path):
    """Values by printed device name from the MOS show tables of one operating point."""
    lines = read_text(path).splitlines()
    found = {}
    names = None
    mos = False
    for line_number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}, line {line_number}"

        if not line[0].isspace() or words[0].endswith(":"):
            mos = words[0] == MOS_MODEL
            names = None
        elif not mos:
            continue
        elif words[0] == "device":
            names = words[1:]
            if not names:
                raise MeasurementError(f"{where}: a device row names no device")
            for name in names:
                if name in found:
                    raise MeasurementError(f"{where}: device {name} appears twice")
                found[name] = {}
        elif words[0] in SHOW_PARAMETERS:
            if names is None:
                raise MeasurementError(f"{where}: {words[0]} comes before any device row")
            if len(words) != len(names) + 1:
                raise MeasurementError(f"{where}: {len(words) - 1} values of {words[0]} "
                                       f"for {len(names)} devices")
            for name, text in zip(names, words[1:]):
                if not is_number(text):
                    raise MeasurementError(f"{where}: {text!r} is not a number")
                found[name][words[0]] = number(float(text), f"{words[0]} of {name}")

    if not found:
        raise MeasurementError(f"{path}: no MOS device table")
    for name, values in found.items():
        missing = [parameter for parameter in SHOW_PARAMETERS if parameter not in values]
        if missing:
            raise MeasurementError(f"{path}: device {name} has no {missing[0]}")
    return found


def printed_name(device, cell):
    """A device's name as ngspice prints it in a show table."""
    if cell not in INNER_DEVICE:
        raise MeasurementError(f"{device} is a {cell}, not a kit MOS cell")
    return f"n.{device}.{INNER_DEVICE[cell]}"[:SHOW_NAME_WIDTH]


def margins(table, devices):
    """Vds less Vdsat in V of every device given, by name, in magnitude.

    devices maps each full instance name to its kit cell. Every device must be
    in the table under a printed name of its own.
    """
    if not devices:
        raise MeasurementError("no device to read")
    keys = {}
    for device, cell in devices.items():
        key = printed_name(device, cell)
        if key in keys:
            raise MeasurementError(f"{device} and {keys[key]} print alike as {key}")
        keys[key] = device

    result = {}
    for key, device in keys.items():
        if key not in table:
            raise MeasurementError(f"the show table has no device {key} ({device})")
        values = table[key]
        result[device] = abs(values["vds"]) - abs(values["vdss"])
    return result


def worst(found):
    """Name and value of the smallest margin."""
    if not found:
        raise MeasurementError("no margin given")
    name = min(found, key=lambda device: (found[device], device))
    return name, found[name]
