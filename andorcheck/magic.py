"""Thick-oxide devices from Magic's generators, run in batch."""

import os
import shutil
import subprocess

GENERATORS = {"sg13_hv_nmos": "sg13g2::sg13_hv_nmos", "sg13_hv_pmos": "sg13g2::sg13_hv_pmos"}


class MagicError(RuntimeError):
    pass


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    if not os.path.isfile(path):
        raise MagicError(f"no Magic start-up file at {path}")
    return path


def device_script(devices):
    """Tcl for one GDS per device. NMOS gates are contacted above the channel, PMOS below."""
    lines = ["random seed 1"]
    for device in devices:
        generator = GENERATORS.get(device.model)
        if generator is None:
            raise MagicError(f"no generator for model {device.model}")
        top, bottom = (1, 0) if device.kind == "nmos" else (0, 1)
        params = (f"w {device.finger_width_nm / 1000:.3f} l {device.length_nm / 1000:.3f} "
                  f"nf {device.fingers} m {device.multiplier} topc {top} botc {bottom} "
                  f"viasrc 0 viadrn 0 viagate 0 guard 0")
        lines += [f"load dev_{device.name} -silent",
                  "box 0 0 0 0",
                  f"magic::gencell {generator} {device.name} {params}",
                  f"gds write dev_{device.name}.gds"]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def generate(devices, run_dir, timeout=120):
    """Writes dev_NAME.gds for every device into run_dir and returns their paths."""
    binary = shutil.which("magic")
    if binary is None:
        raise MagicError("magic is not on PATH")
    if os.path.isdir(run_dir):
        shutil.rmtree(run_dir)
    os.makedirs(run_dir)
    script = os.path.join(run_dir, "devices.tcl")
    with open(script, "w") as handle:
        handle.write(device_script(devices))
    with open(os.path.join(run_dir, "magic.log"), "w") as log:
        result = subprocess.run([binary, "-dnull", "-noconsole", "-rcfile", magicrc(), "devices.tcl"],
                                cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, timeout=timeout)
    if result.returncode != 0:
        raise MagicError(f"magic exited {result.returncode}, see {run_dir}/magic.log")
    paths = {}
    for device in devices:
        path = os.path.join(run_dir, f"dev_{device.name}.gds")
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise MagicError(f"magic wrote no layout for {device.name}, see {run_dir}/magic.log")
        paths[device.name] = path
    return paths
