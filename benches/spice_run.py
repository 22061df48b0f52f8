# ----------------------------------------------------------------------------
# spice_run.py : ngspice runs for the command benches
# ----------------------------------------------------------------------------
import os
import resource
import subprocess
from pathlib import Path

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class RunError(Exception):
    pass


def signoff_environment(*extra):
    """The variables that signoff sets for a command bench, with EXTRA."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", *extra, "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def spiceinit(folder, pdk_root, extra=()):
    """The run folder's .spiceinit: one thread and the kit's compiled models."""
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *extra]
    lines += [f"osdi {kit / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def child_cpu_seconds():
    """CPU time of every ngspice run that this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, name, text):
    """Writes NAME.sp, runs it in batch mode and returns its log."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise RunError(f"{name}: ngspice exited {status.returncode}, see {log}")
    return log.read_text()


def echoed(log, name):
    """The value that a deck echoed as 'NAME = value'."""
    for line in log.splitlines():
        if line.startswith(name + " ="):
            try:
                return float(line.split("=", 1)[1])
            except ValueError:
                raise RunError(f"{name} in the ngspice log is not a number: {line.strip()}") from None
    raise RunError(f"{name} missing from the ngspice log")
