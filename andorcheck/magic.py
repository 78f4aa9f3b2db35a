"""thick-oxide devices from magic"""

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


def kit():
    binary = shutil.which("magic")
    if binary is None:
        raise MagicError("magic is not on PATH")
    return binary, magicrc()


def device_script(devices):
    # NMOS gates are contacted above the channel, PMOS below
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


def partial(target):
    return os.path.normpath(target) + ".partial"


def replace_folder(work, target):
    old = os.path.normpath(target) + ".old"
    if os.path.isdir(old):
        shutil.rmtree(old)
    if os.path.isdir(target):
        os.rename(target, old)
    os.rename(work, target)
    if os.path.isdir(old):
        shutil.rmtree(old)


def generate(devices, run_dir, timeout=120):
    binary, rcfile = kit()
    script = device_script(devices)

    # run beside run_dir, so a failed run leaves the earlier devices in place
    work = partial(run_dir)
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    with open(os.path.join(work, "devices.tcl"), "w") as handle:
        handle.write(script)
    log = os.path.join(work, "magic.log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run([binary, "-dnull", "-noconsole", "-rcfile", rcfile, "devices.tcl"],
                                    cwd=work, stdout=handle, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MagicError(f"magic ran over {timeout} s, see {log}") from None
    if result.returncode != 0:
        raise MagicError(f"magic exited {result.returncode}, see {log}")
    for device in devices:
        path = os.path.join(work, f"dev_{device.name}.gds")
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise MagicError(f"magic wrote no layout for {device.name}, see {log}")

    replace_folder(work, run_dir)
    return {device.name: os.path.join(run_dir, f"dev_{device.name}.gds") for device in devices}
