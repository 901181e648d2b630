# ============================================================================
# hdl21_backend.py   runs the Hdl21 writer in its own venv
# ============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

REPO   = Path(__file__).resolve().parents[1]
VENV   = ".venv-hdl21"
PYTHON = f"{VENV}/bin/python"
WRITER = REPO / "akitune" / "hdl21_writer.py"

# Guard against a hung interpreter only, as one cell takes about a second
GUARD_SECONDS = 300


class Hdl21Error(Exception):
    pass


def write(sizes, cell, out, python=PYTHON):
    """Writes the Hdl21 netlist of cell to out and returns its text."""
    python = Path(python)
    if not python.is_absolute():
        python = REPO / python
    if not python.is_file():
        raise Hdl21Error(f"{python} is missing, so the Hdl21 netlists cannot be written. "
                         f"Run `make venv-hdl21` to build the {VENV} venv.")

    Path(out).unlink(missing_ok=True)
    try:
        done = subprocess.run([str(python), str(WRITER), str(sizes), cell, str(out)], text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, timeout=GUARD_SECONDS)
    except OSError as error:
        raise Hdl21Error(f"{python} cannot be started ({error}). "
                         f"Run `make venv-hdl21` to rebuild the {VENV} venv.") from error
    except subprocess.TimeoutExpired as error:
        raise Hdl21Error(f"Hdl21 writer still running after {GUARD_SECONDS} s on {cell}") from error

    if done.returncode != 0:
        reason = done.stderr.strip() or done.stdout.strip() or "no message"
        raise Hdl21Error(f"Hdl21 writer failed on {cell} with code {done.returncode}: {reason}")
    if not Path(out).is_file():
        raise Hdl21Error(f"Hdl21 writer exited 0 but wrote no {out}")
    return Path(out).read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="akitune hdl21")
    parser.add_argument("sizes")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--python", default=PYTHON, help=f"interpreter of the venv (default {PYTHON})")
    args = parser.parse_args(argv)
    try:
        write(args.sizes, args.cell, args.out, python=args.python)
    except Hdl21Error as error:
        print(f"hdl21: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
