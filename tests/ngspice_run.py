"""Run a test deck in ngspice with the project's scripts on its source path."""

import os
import pathlib
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_deck(name, timeout=120):
    """Run tests/cases/NAME in batch mode and return its output. ngspice runs
    from a fresh folder whose .spiceinit adds the project's root to the source
    path, as the sign-off runs do."""
    with tempfile.TemporaryDirectory() as folder:
        init = pathlib.Path(folder, ".spiceinit")
        init.write_text(f"set num_threads=1\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
        done = subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    return done.stdout + done.stderr


def values(text, name):
    """Every 'name = number' that a deck printed, in order."""
    found = []
    for line in text.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == name:
            found.append(float(words[1].split()[0]))
    return found


def value(text, name):
    """The last 'name = number' that a deck printed. Fails where there is none."""
    found = values(text, name)
    if not found:
        raise AssertionError(f"the deck printed no {name}:\n{text[-2000:]}")
    return found[-1]


def errors(text):
    """Lines that ngspice or a script printed as errors."""
    return [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]


def has_error(text, words):
    """Whether an error line names these words."""
    return any(words in line for line in errors(text))
