"""Block deck runner."""

from __future__ import annotations

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ngspice_runner import (  # noqa: E402
    ROOT,
    SimError,
    analysis_temps,
    deck_steps,
    figures,
    op_fallbacks,
    run_batch,
    simulated,
    write_deck,
)


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: run_deck.py DECK", file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_absolute():
        source = ROOT / source
    name = source.stem
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        # the deck's own maximum step first, then 10 % shorter, then 10 % longer; a deck
        # whose transients do not take {tmax} gets no rerun: it would repeat itself
        steps = deck_steps(source)
        text, how = run_batch(lambda tmax: write_deck(source, folder, name, tmax),
                              folder, name, steps)
        fallbacks = op_fallbacks(text)
        if fallbacks:
            raise SimError(f"{fallbacks} operating point(s) solved by ngspice's transient "
                           "fallback (gmin and source stepping failed)")
        figs = figures(text)
        if not figs:
            raise SimError("the deck printed no figure")
        simulated(how, analysis_temps(text), f"deck {source.relative_to(ROOT)}")
        for key, value in figs:
            print(f"{key} = {value!r}")
    except (SimError, OSError, KeyError) as exc:
        print(f"error: {name}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
