"""Area estimate of the whole macro from its devices, until the blocks other than the core are
drawn. The core counts at its drawn area.

    python3 -m nonaramp.area CORE_AREA_UM2

Each device counts at its footprint with its contacts and spacing, and the sum of the
undrawn blocks is doubled for wiring, wells and guard rings.
"""
import glob
import os
import re
import sys

ROUTING_ALLOWANCE = 2.0
DEVICE = re.compile(r"^X\S+\s.*?(sky130_fd_pr__\w+)\s*(.*)$")
# Fixed-size devices of the kit: the drawn cell's side in um, from the kit's GDS
FIXED = {"sky130_fd_pr__pnp_05v5_W0p68L0p68": 3.98}
PARAMETER = re.compile(r"\b([WLwl])\s*=\s*([0-9.eE+-]+)")


def footprint(model, width, length):
    """Drawn area in um2 of one device with its terminals and spacing."""
    if "fet" in model:
        return (width + 0.8) * (length + 1.2)
    if "res_" in model:
        return (width + 0.8) * (length + 2.5)
    if "cap_mim" in model:
        return (width + 1.5) * (length + 1.5)
    raise ValueError(f"no footprint rule for {model}")


def netlist_area(path):
    """Sum of device footprints in one netlist, continuation lines joined."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    total = 0.0
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        if match.group(1) in FIXED:
            total += FIXED[match.group(1)] ** 2
            continue
        sizes = {key.upper(): float(value) for key, value in PARAMETER.findall(match.group(2))}
        if "W" not in sizes or "L" not in sizes:
            raise ValueError(f"{path}: no W or L in '{line[:60]}'")
        total += footprint(match.group(1), sizes["W"], sizes["L"])
    return total


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    core = float(argv[1])
    rows = []
    for path in sorted(glob.glob("build/sch/nr_*.spice")):
        cell = os.path.basename(path)[:-len(".spice")]
        if cell != "nr_core":
            rows.append((cell, netlist_area(path)))
    if not rows:
        print("error: no netlists in build/sch: run make netlist", file=sys.stderr)
        return 1
    devices = sum(area for _, area in rows)
    for cell, area in rows:
        print(f"{cell}_devices_um2 = {area:.0f}")
    print(f"undrawn_devices_um2 = {devices:.0f}")
    print(f"core_drawn_um2 = {core:.0f}")
    print(f"macro_estimate_um2 = {core + ROUTING_ALLOWANCE * devices:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
