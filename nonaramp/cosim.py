import ctypes.util
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "nr_ctrl.sv")
WRAPPER = os.path.join(ROOT, "benches", "nr_ctrl_cosim.sv")
TOP = "nr_ctrl_cosim"
COMPILED = "nr_ctrl_cosim.vvp"  # the name that benches/ctrl_cosim.spice loads
SHIM = ("ivlng.so", "ivlng.vpi")
TIMEOUT_S = 120


class CosimError(RuntimeError):
    pass


def library_folder():
    """ngspice's own library folder, beside the folder of its binary."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise CosimError("ngspice is not on PATH")
    return os.path.join(os.path.dirname(os.path.dirname(os.path.realpath(ngspice))), "lib", "ngspice")


def check_shim(folder=None):
    """The Icarus shim of d_cosim and the libvvp that it loads; a missing one fails."""
    folder = folder or library_folder()
    missing = [name for name in SHIM if not os.path.isfile(os.path.join(folder, name))]
    if missing:
        raise CosimError(f"d_cosim's Icarus support needs {' and '.join(missing)} in {folder}")
    if not (os.path.isfile(os.path.join(folder, "libvvp.so")) or ctypes.util.find_library("vvp")):
        raise CosimError(f"no libvvp.so in {folder} or on the library path, so ivlng can't run Icarus")


def build(folder, rtl=RTL):
    """Compile nr_ctrl and its d_cosim wrapper into folder, and return the compiled file's path."""
    iverilog = shutil.which("iverilog")
    if not iverilog:
        raise CosimError("iverilog is not on PATH")
    check_shim()
    for source in (WRAPPER, rtl):
        if not os.path.isfile(source):
            raise CosimError(f"no file {source}")

    os.makedirs(folder, exist_ok=True)
    output = os.path.abspath(os.path.join(folder, COMPILED))
    if os.path.exists(output):
        os.remove(output)
    command = [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-o", output, "-s", TOP, WRAPPER, rtl]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise CosimError(f"iverilog did not end within {TIMEOUT_S} s") from error
    with open(os.path.join(folder, "nr_ctrl_cosim.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not os.path.isfile(output):
        raise CosimError(f"iverilog failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[:400]}")
    return output


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m nonaramp.cosim FOLDER", file=sys.stderr)
        return 2
    try:
        print(build(argv[1]))
    except CosimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
