import os
import re
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NGSPICE_TIMEOUT = 900


class SimulationError(RuntimeError):
    pass


def model_lines(kit, corner="tt"):
    if kit.name == "sky130":
        return [f".lib {kit.models} {corner}"]
    return [f".lib {kit.models.name} mos_{corner}"]


def run_deck(kit, text, folder, name="deck"):
    """Run one deck in batch ngspice, one thread, in its own folder; return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if kit.spiceinit is not None:
        shutil.copy(kit.spiceinit, folder / ".spiceinit")
        environment.update(PDK="ihp-sg13g2", PDK_ROOT=kit.pdk_root)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=NGSPICE_TIMEOUT,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish {deck} within {NGSPICE_TIMEOUT} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    bad = [line for line in output.splitlines()
           if re.search(r"\berror\b|failed|could not find|no such", line, re.IGNORECASE)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck} (exit {done.returncode}):\n" + "\n".join(bad[:10]))
    return output


def figures(output, names):
    """The last value printed under each name; a missing or unreadable one fails."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unreadable figure line: {line!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"figures not printed: {', '.join(missing)}")
    return found
