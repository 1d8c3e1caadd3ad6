"""The whole-macro glitch run with the extracted core and every other block from its schematic.

    python3 -m nonaramp.core

Signoff hands this command the extracted nr_core alone in $SIGNOFF_NETLIST. The other leaf
cells come from build/sch, netlisted by `make netlist`.
"""
import glob
import os
import sys

from . import trimmed

CORE = "nr_core"


# The cells in the order of the models configuration's library
ORDER = ["nr_ladder", "nr_r5", "nr_ota", "nr_bias", "nr_fol_n", "nr_fol_p", "nr_fol_mid",
         "nr_cmp_n", "nr_cmp_p", "nr_latch", "nr_por", "nr_valid"]


def schematic_netlists(root):
    """Every leaf cell's schematic netlist except the core's, in library order."""
    paths = glob.glob(os.path.join(root, "build", "sch", "nr_*.spice"))
    names = {os.path.basename(path)[:-len(".spice")]: path for path in paths}
    names.pop(CORE, None)
    if not names:
        raise FileNotFoundError(f"no schematic netlists in {root}/build/sch: run make netlist")
    order = [name for name in ORDER if name in names] + sorted(set(names) - set(ORDER))
    return [names[name] for name in order]


def write_netlist(folder, core, others):
    """One file that includes the extracted core and the other cells."""
    if not os.path.isfile(core):
        raise FileNotFoundError(f"no extracted core at {core}")
    path = os.path.join(folder, "macro_cells.spice")
    with open(path, "w") as handle:
        handle.write("* extracted core, other cells from their schematics\n")
        for include in [core, *others]:
            handle.write(f".include {os.path.abspath(include)}\n")
    return path


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        core = os.environ["SIGNOFF_NETLIST"]
        netlist = write_netlist(folder, core, schematic_netlists(os.getcwd()))
    except (KeyError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    os.environ["SIGNOFF_NETLIST"] = netlist
    return trimmed.main([sys.argv[0], "glitch"])


if __name__ == "__main__":
    sys.exit(main())
