"""Offset bench: benches/offset.spice once for each common mode, each in its own ngspice process, then the offset post.

signoff runs this as a command bench at each corner and sample; every run of the deck takes the same header, and so
the same seed and mismatch draws."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import measure  # noqa: E402
import post_offset  # noqa: E402
from simulation import ROOT, SimulationError, compose, run, signoff_environment  # noqa: E402

DECK = ROOT / "benches/offset.spice"
CLOCK = ROOT / "benches/clock.spice"
RECORD = "offset_run.dat"


def deck(environment, name, common_mode):
    """The deck of one common mode, with the bench clock's d_cosim library at the project's root."""
    clock = CLOCK.read_text().replace("$ROOT", str(ROOT))
    return compose(DECK, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], {"vcm": common_mode},
                   {".include benches/clock.spice": clock, RECORD: f"offset_{name}.dat"})


def main():
    environment = signoff_environment()
    folder = Path(environment["SIGNOFF_DIR"])
    for name, common_mode in post_offset.RUNS:
        (folder / f"offset_{name}.dat").unlink(missing_ok=True)
        run(f"offset_{name}", deck(environment, name, common_mode), folder)
    post_offset.main()


if __name__ == "__main__":
    measure.run(main, (SimulationError,))
