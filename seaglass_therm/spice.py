"""Batch ngspice runs for the table and constant builders."""
import os
import subprocess

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIB = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def run_ngspice(deck, workdir, name="deck.sp"):
    """Run a deck in workdir; any ngspice error raises with the end of its log."""
    path = os.path.join(workdir, name)
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "Error" in log or "error:" in log:
        raise RuntimeError(f"ngspice failed on {path}:\n{log[-2000:]}")
    return log
