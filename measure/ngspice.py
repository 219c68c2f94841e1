"""Batch ngspice runs of decks that a script writes."""

import os
import subprocess

from . import MeasureError

FATAL = ("error", "singular matrix", "timestep too small")


def run(folder, name, text):
    """Write name.sp in folder, run it, keep its output in name.log; any error fails."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env={**os.environ, "PDK": "ihp-sg13g2"})
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
    for line in log.read_text(errors="replace").splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(word in lowered for word in FATAL[1:]):
            raise MeasureError(f"{deck.name}: {line.strip()}, see {log}")
