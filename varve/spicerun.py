"""Running ngspice from a command bench and reading what it wrote."""
import os
import subprocess

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


def run_deck(folder, name, text, init=()):
    """Write the deck and its .spiceinit, with `init` lines added, into folder, run ngspice
    in batch, return the log text."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT + "".join(line + "\n" for line in init))
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered:
            raise SimulationError(f"ngspice reported '{line.strip()}', see {log}")
    return output


def read_columns(path, columns):
    """Rows of a wrdata file as lists of floats; every row must hold exactly `columns` numbers."""
    if not os.path.exists(path):
        raise SimulationError(f"{path} was not written")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise SimulationError(f"{path}:{number} has {len(fields)} fields, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise SimulationError(f"{path}:{number} is not numeric: {line.strip()}") from None
    if not rows:
        raise SimulationError(f"{path} holds no data")
    return rows
