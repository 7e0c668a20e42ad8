# bench control blocks on test circuits

import os
import re
import subprocess
import tempfile

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(here)


def control_block(bench):
    with open(os.path.join(root, "benches", bench + ".sp")) as handle:
        text = handle.read()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    if not match:
        raise AssertionError(f"{bench}: no .control block")
    return match.group(0)


def ngspice_output(deck):
    """What ngspice prints for a deck run in a folder of its own."""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "test.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                                timeout=120)
    return result


def run_deck(deck, label):
    """Figures ("name = value") and error lines that ngspice prints for a deck.

    A value that is not a number is kept as its text, so that a test can see it.
    """
    result = ngspice_output(deck)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = match.group(2)
    errors = [line for line in result.stdout.splitlines() if line.startswith("error:")]
    print(f"  {label}: {figures or 'no figures'}{' ' + errors[0] if errors else ''}", flush=True)
    return figures, errors
