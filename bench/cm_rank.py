#!/usr/bin/env python3
#------------------------------------------------------------------------------
# cm_rank.py   output common-mode mismatch by device group
#------------------------------------------------------------------------------
# Mismatch is switched off (mm_ok=0) on every device but one group, and the
# DC output common mode of the OTA, CMFB and bias is solved for each seed.
# The DM loop is closed at DC by 10 Mohm dividers whose low ends sit at
# 2 vcmi - vcm, so the summing nodes rest at vcmi as in the stage.

import argparse
import glob
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

GROUPS = {
    "bias replicas":     ["xrefin", "xreftl", "xpsnkt", "xpsnki", "xprefc", "xprefb"],
    "CMFB pairs":        ["xpa1", "xpa2", "xpb1", "xpb2", "xra", "xrb"],
    "CMFB sinks":        ["xsa1", "xsa2", "xsb1", "xsb2"],
    "CMFB mirror":       ["xlsense", "xlsensc", "xlmir", "xlmirc"],
    "drive and CMFB":    ["xdrive", "xdcasc", "xshift", "xvsrc", "xvdio",
                          "xcmfb1a", "xcmfb2a", "xcmfb1b", "xcmfb2b"],
    "NTAIL and PBIAS":   ["xntaila", "xntailb", "xpbiasa", "xpbiasb"],
    "rest of the OTA":   ["xinputa", "xinputb", "xncas1a", "xncas1b", "xncas2a", "xncas2b",
                          "xpcas2a", "xpcas2b", "xpcas1a", "xpcas1b"],
    "rest of the bias":  ["xrfilt", "xvsrcb", "xvsrcc", "xvdiode", "xn1srcb", "xn1srcc", "xn1top",
                          "xn1bot", "xn2srcb", "xn2srcc", "xn2top", "xn2bot", "xp1snkt", "xp1snki",
                          "xp1dio", "xp2snkt", "xp2snki", "xp2top", "xp2bot"],
    "all":               None,
}

DECK = """* cm_rank {group} seed {seed}
.lib {kit}/models/cornerMOShv.lib mos_tt_mismatch
.lib {kit}/models/cornerRES.lib res_typ_mismatch
.lib {kit}/models/cornerCAP.lib cap_typ_mismatch
.option seed={seed} reltol=1e-4
.temp 27
.param vdd=3.3
.include blocks.spice
.include {root}/bench/supplies.spice

xcore    sumn sump outp outn vcm cmfb cmfb ntail ncas1 ncas2 pcas2 pcas1 pbias avdd avss ota_core
xbias    ibias ntail ncas1 ncas2 pcas2 pcas1 pbias vcmi pd avdd avss bias

* DC feedback with the summing nodes at vcmi
elow     low  0  vol='2 * v(vcmi) - v(vcm)'
rfp      outp sump 10meg
rgp      sump low  10meg
rfn      outn sumn 10meg
rgn      sumn low  10meg

.control
set num_threads=1
op
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
echo "cm_v = $&cm"
.endc
.end
"""


def blocks(keep):
    """Block files with mismatch off on every device outside keep."""
    text = []
    for name in ("ota.spice", "cmfb.spice", "bias.spice"):
        for line in (ROOT / "spice" / name).read_text().splitlines():
            match = re.match(r"^(x\w+)\s", line)
            if match and re.search(r"\b(sg13_hv_nmos|sg13_hv_pmos|rppd)\b", line):
                line = line.split("$")[0].rstrip()
                if keep is not None and match.group(1) not in keep:
                    line += " mm_ok=0"
            text.append(line)
    core = (ROOT / "spice" / "ota_core.spice").read_text()
    text.append(re.sub(r"^\.include.*$", "", core, flags=re.M))
    return "\n".join(text) + "\n"


def run(folder, group, seed):
    folder.mkdir(parents=True, exist_ok=True)
    keep = None if GROUPS[group] is None else set(GROUPS[group])
    (folder / "blocks.spice").write_text(blocks(keep))
    (folder / "run.sp").write_text(DECK.format(group=group, seed=seed, kit=KIT, root=ROOT))
    osdi = sorted(glob.glob(str(KIT / "osdi" / "*.osdi")))
    if not osdi:
        raise SystemExit(f"cm_rank: no OSDI models under {KIT / 'osdi'}")
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    (folder / "run.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^cm_v = (\S+)", result.stdout, re.M)
    if result.returncode or "failed" in result.stdout + result.stderr or not found:
        raise SystemExit(f"cm_rank: {group} seed {seed} did not solve, see {folder / 'run.log'}")
    return float(found[-1]) * 1e3


def main():
    parser = argparse.ArgumentParser(description="output common-mode mismatch by device group")
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "build" / "cm_rank"))
    args = parser.parse_args()

    out = Path(args.out)
    shutil.rmtree(out, ignore_errors=True)
    jobs = [(group, seed) for group in GROUPS for seed in range(1, args.seeds + 1)]
    with ThreadPoolExecutor(args.jobs) as pool:
        values = list(pool.map(lambda job: run(out / f"{job[0].replace(' ', '_')}_{job[1]}", *job), jobs))

    by_group = {}
    for (group, _), value in zip(jobs, values):
        by_group.setdefault(group, []).append(value)
    print(f"{'group':<18} {'mean mV':>8} {'sigma mV':>9} {'worst mV':>9}")
    for group, found in sorted(by_group.items(), key=lambda item: -statistics.pstdev(item[1])):
        print(f"{group:<18} {statistics.mean(found):8.2f} {statistics.pstdev(found):9.2f} "
              f"{max(found, key=abs):9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
