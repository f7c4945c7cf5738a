#------------------------------------------------------------------------------
# decoder.py   sub-ADC decoder layout, logic and driver rows
#------------------------------------------------------------------------------
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/decoder.py
# Coordinates are in um. Devices sit in rows, each with a channel of Metal4
# tracks above it. Nets that leave a row run on Metal3 lanes right of the
# rows, and every port lane runs down to the bottom edge in port order. An
# avss line runs between every two tracks and every two lanes, because
# neighbouring tracks of a gate's input and output, or of two complements,
# kicked their nodes up to 0.28 V beyond the rails.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import CHANNEL_GAP, PITCH, WIRE, Sheet, device_row, write  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "decoder.gds")

#------------------------------------------------------------------------------
# Devices (spice/decoder.spice)
#------------------------------------------------------------------------------
#  name          model   w(um)  l(um)  ng   drain        gate         source     bulk
DEVICES = {
    "xclkp":    ("pmos",   8.0,  0.5,   2,  "clk",       "phi1e",     "avdd",    "avdd"),
    "xclkn":    ("nmos",   4.0,  0.6,   2,  "clk",       "phi1e",     "avss",    "avss"),
    "xqhbp":    ("pmos",   6.0,  0.5,   1,  "qhb",       "qh",        "avdd",    "avdd"),
    "xqhbn":    ("nmos",   3.0,  0.6,   1,  "qhb",       "qh",        "avss",    "avss"),
    "xqlbp":    ("pmos",   6.0,  0.5,   1,  "qlb",       "ql",        "avdd",    "avdd"),
    "xqlbn":    ("nmos",   1.0,  0.6,   1,  "qlb",       "ql",        "avss",    "avss"),
    "xp2bp":    ("pmos",   2.0,  0.5,   1,  "phi2b",     "phi2",      "avdd",    "avdd"),
    "xp2bn":    ("nmos",   1.0,  0.6,   1,  "phi2b",     "phi2",      "avss",    "avss"),
    "xupap":    ("pmos",   2.0,  0.5,   1,  "upb_int",   "qh",        "avdd",    "avdd"),
    "xupbp":    ("pmos",   2.0,  0.5,   1,  "upb_int",   "phi2",      "avdd",    "avdd"),
    "xupbn":    ("nmos",   2.0,  0.6,   1,  "upb_int",   "phi2",      "up_s1",   "avss"),
    "xupan":    ("nmos",   2.0,  0.6,   1,  "up_s1",     "qh",        "avss",    "avss"),
    "xupk1":    ("nmos",   2.0,  0.6,   1,  "up_s1",     "phi2b",     "avss",    "avss"),
    "xmidap":   ("pmos",   2.0,  0.5,   1,  "midb_int",  "ql",        "avdd",    "avdd"),
    "xmidbp":   ("pmos",   2.0,  0.5,   1,  "midb_int",  "qhb",       "avdd",    "avdd"),
    "xmidcp":   ("pmos",   2.0,  0.5,   1,  "midb_int",  "phi2",      "avdd",    "avdd"),
    "xmidcn":   ("nmos",   3.0,  0.6,   1,  "midb_int",  "phi2",      "mid_s1",  "avss"),
    "xmidan":   ("nmos",   3.0,  0.6,   1,  "mid_s1",    "ql",        "mid_s2",  "avss"),
    "xmidbn":   ("nmos",   3.0,  0.6,   1,  "mid_s2",    "qhb",       "avss",    "avss"),
    "xmidk1":   ("nmos",   2.0,  0.6,   1,  "mid_s1",    "phi2b",     "avss",    "avss"),
    "xmidk2":   ("nmos",   2.0,  0.6,   1,  "mid_s2",    "phi2b",     "avss",    "avss"),
    "xdownap":  ("pmos",   2.0,  0.5,   1,  "downb_int", "qlb",       "avdd",    "avdd"),
    "xdownbp":  ("pmos",   2.0,  0.5,   1,  "downb_int", "qhb",       "avdd",    "avdd"),
    "xdowncp":  ("pmos",   2.0,  0.5,   1,  "downb_int", "phi2",      "avdd",    "avdd"),
    "xdowncn":  ("nmos",   3.0,  0.6,   1,  "downb_int", "phi2",      "down_s1", "avss"),
    "xdownan":  ("nmos",   3.0,  0.6,   1,  "down_s1",   "qlb",       "down_s2", "avss"),
    "xdownbn":  ("nmos",   3.0,  0.6,   1,  "down_s2",   "qhb",       "avss",    "avss"),
    "xdownk1":  ("nmos",   2.0,  0.6,   1,  "down_s1",   "phi2b",     "avss",    "avss"),
    "xdownk2":  ("nmos",   2.0,  0.6,   1,  "down_s2",   "phi2b",     "avss",    "avss"),
    "xupip":    ("pmos",   4.0,  0.5,   1,  "up_int",    "upb_int",   "avdd",    "avdd"),
    "xupin":    ("nmos",   2.0,  0.6,   1,  "up_int",    "upb_int",   "avss",    "avss"),
    "xmidip":   ("pmos",   4.0,  0.5,   1,  "mid_int",   "midb_int",  "avdd",    "avdd"),
    "xmidin":   ("nmos",   2.0,  0.6,   1,  "mid_int",   "midb_int",  "avss",    "avss"),
    "xdownip":  ("pmos",   4.0,  0.5,   1,  "down_int",  "downb_int", "avdd",    "avdd"),
    "xdownin":  ("nmos",   2.0,  0.6,   1,  "down_int",  "downb_int", "avss",    "avss"),
    "xupp":     ("pmos",  16.0,  0.5,   4,  "up",        "upb_int",   "avdd",    "avdd"),
    "xupn":     ("nmos",   8.0,  0.6,   2,  "up",        "upb_int",   "avss",    "avss"),
    "xupbp2":   ("pmos",  16.0,  0.5,   4,  "upb",       "up_int",    "avdd",    "avdd"),
    "xupbn2":   ("nmos",   8.0,  0.6,   2,  "upb",       "up_int",    "avss",    "avss"),
    "xmidp":    ("pmos",  16.0,  0.5,   4,  "mid",       "midb_int",  "avdd",    "avdd"),
    "xmidn":    ("nmos",   8.0,  0.6,   2,  "mid",       "midb_int",  "avss",    "avss"),
    "xmidbp2":  ("pmos",  16.0,  0.5,   4,  "midb",      "mid_int",   "avdd",    "avdd"),
    "xmidbn2":  ("nmos",   8.0,  0.6,   2,  "midb",      "mid_int",   "avss",    "avss"),
    "xdownp":   ("pmos",  16.0,  0.5,   4,  "down",      "downb_int", "avdd",    "avdd"),
    "xdownn":   ("nmos",   8.0,  0.6,   2,  "down",      "downb_int", "avss",    "avss"),
    "xdownbp2": ("pmos",  16.0,  0.5,   4,  "downb",     "down_int",  "avdd",    "avdd"),
    "xdownbn2": ("nmos",   8.0,  0.6,   2,  "downb",     "down_int",  "avss",    "avss"),
    "xdhp":     ("pmos",   2.0,  0.5,   1,  "dha",       "qhb",       "avdd",    "avdd"),
    "xdhn":     ("nmos",   1.0,  0.6,   1,  "dha",       "qhb",       "avss",    "avss"),
    "xdlap":    ("pmos",   2.0,  0.5,   1,  "dla",       "qhb",       "avdd",    "avdd"),
    "xdlbp":    ("pmos",   2.0,  0.5,   1,  "dla",       "qlb",       "avdd",    "avdd"),
    "xdlbn":    ("nmos",   2.0,  0.6,   1,  "dla",       "qlb",       "dl_s1",   "avss"),
    "xdlan":    ("nmos",   2.0,  0.6,   1,  "dl_s1",     "qhb",       "avss",    "avss"),
    "xdlk":     ("nmos",   2.0,  0.6,   1,  "dl_s1",     "qh",        "avss",    "avss"),
    "xdh1p":    ("pmos",   2.0,  0.5,   1,  "dhb",       "dha",       "dvdd",    "dvdd"),
    "xdh1n":    ("nmos",   0.3,  3.0,   1,  "dhb",       "dha",       "avss",    "avss"),
    "xdh2p":    ("pmos",   6.0,  0.5,   1,  "dh",        "dhb",       "dvdd",    "dvdd"),
    "xdh2n":    ("nmos",   4.0,  0.6,   1,  "dh",        "dhb",       "avss",    "avss"),
    "xdl1p":    ("pmos",   2.0,  0.5,   1,  "dlb",       "dla",       "dvdd",    "dvdd"),
    "xdl1n":    ("nmos",   0.3,  3.0,   1,  "dlb",       "dla",       "avss",    "avss"),
    "xdl2p":    ("pmos",   6.0,  0.5,   1,  "dl",        "dlb",       "dvdd",    "dvdd"),
    "xdl2n":    ("nmos",   4.0,  0.6,   1,  "dl",        "dlb",       "avss",    "avss"),
}

#------------------------------------------------------------------------------
# Rows, bottom to top
#------------------------------------------------------------------------------
# Each select chain has a row of its own, NMOS left and PMOS right, so its
# inner nets stay in the row. The code-pin buffers take the bottom row, which
# puts a channel (about 6 um) between their dvdd well and the nearest avdd
# well.
ROWS = [
    ["xdh1n", "xdh2n", "xdl1n", "xdl2n", "xdh1p", "xdh2p", "xdl1p", "xdl2p"],
    ["xclkn", "xp2bn", "xqhbn", "xqlbn", "xdhn", "xdlbn", "xdlan", "xdlk",
     "xclkp", "xp2bp", "xqhbp", "xqlbp", "xdhp", "xdlap", "xdlbp"],
    ["xupbn", "xupan", "xupk1", "xupin", "xupn", "xupbn2",
     "xupap", "xupbp", "xupip", "xupp", "xupbp2"],
    ["xmidcn", "xmidan", "xmidbn", "xmidk1", "xmidk2", "xmidin", "xmidn", "xmidbn2",
     "xmidap", "xmidbp", "xmidcp", "xmidip", "xmidp", "xmidbp2"],
    ["xdowncn", "xdownan", "xdownbn", "xdownk1", "xdownk2", "xdownin", "xdownn", "xdownbn2",
     "xdownap", "xdownbp", "xdowncp", "xdownip", "xdownp", "xdownbp2"],
]

# ports in the order of the subcircuit, left to right along the bottom edge
PORTS = ["qh", "ql", "phi1e", "phi2", "clk", "up", "upb", "mid", "midb", "down", "downb",
         "dh", "dl", "dvdd", "avdd", "avss"]

#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------
def shielded_channel(stubs, y):
    """One Metal4 track for each net of a row, an avss line below each."""
    nets = []
    for _, _, net in stubs:
        if net not in nets and net != "avss":
            nets.append(net)
    shields = [y + WIRE / 2 + 2 * PITCH * index for index in range(len(nets) + 1)]
    tracks = {net: shield + PITCH for net, shield in zip(nets, shields)}
    tracks["avss"] = shields[0]
    return tracks, shields, y + 2 * PITCH * len(nets) + PITCH


def draw(layout):
    sheet = Sheet(layout, "decoder")

    # rows and their channels
    channels = []                       # (tracks, shields, stubs)
    y = 0.0
    for names in ROWS:
        stubs, top = device_row(sheet, DEVICES, names, y)
        tracks, shields, y = shielded_channel(stubs, top + CHANNEL_GAP)
        channels.append((tracks, shields, stubs))
        y += CHANNEL_GAP + 0.8
    rows_left = min(shape.left for _, _, shape in sheet.wires) / 1000
    rows_right = max(shape.right for _, _, shape in sheet.wires) / 1000

    # lanes for nets that leave their row, internal nets nearest the rows,
    # each lane with an avss line on either side and avss last
    count = {}
    for tracks, _, _ in channels:
        for net in tracks:
            count[net] = count.get(net, 0) + 1
    internal = sorted(net for net, rows in count.items() if rows > 1 and net not in PORTS)
    order = [net for net in internal + PORTS if net != "avss"]
    lanes = {net: rows_right + 1.2 + 2 * PITCH * index + PITCH for index, net in enumerate(order)}
    lane_shields = [rows_right + 1.2 + 2 * PITCH * index for index in range(len(order) + 1)]
    lanes["avss"] = lane_shields[-1]
    reach = {net: [] for net in lanes}

    # stubs, tracks and their shields, every shield running to the avss lane
    for tracks, shields, stubs in channels:
        for x, bottom, net in stubs:
            sheet.wire("M3", net, x - WIRE / 2, bottom, x + WIRE / 2, tracks[net] + WIRE / 2)
        for net, track in tracks.items():
            if net == "avss":
                continue
            xs = [x for x, _, stub_net in stubs if stub_net == net]
            left, right = min(xs), max(xs)
            if net in lanes:
                right = lanes[net]
                reach[net].append(track)
            sheet.wire("M4", net, left - WIRE / 2, track - WIRE / 2, right + WIRE / 2 + 0.1, track + WIRE / 2)
        for shield in shields:
            sheet.wire("M4", "avss", rows_left, shield - WIRE / 2, lanes["avss"] + WIRE / 2, shield + WIRE / 2)
            reach["avss"].append(shield)

    # lanes, ports run down to the bottom edge, lane shields span the lanes
    bottom = min(shape.bottom for _, _, shape in sheet.wires) / 1000 - 0.5
    top = max(max(shields) for _, shields, _ in channels) + WIRE / 2
    for net, x in lanes.items():
        low = bottom if net in PORTS else min(reach[net]) - WIRE / 2
        sheet.wire("M3", net, x - WIRE / 2, low, x + WIRE / 2, max(reach[net]) + WIRE / 2)
    for x in lane_shields[:-1]:
        sheet.wire("M3", "avss", x - WIRE / 2, bottom + 0.6, x + WIRE / 2, top)
    sheet.join()

    sheet.fill_oxide()

    # ports
    for net in PORTS:
        sheet.port("M3", net, lanes[net], bottom + 0.15)
    sheet.check()
    return sheet.cell


if __name__ == "__main__":
    write(draw, OUTPUT)
