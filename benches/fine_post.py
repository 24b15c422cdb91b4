"""Fine bank figures of the fine bench from its run log."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from ophlo import bank  # noqa: E402

RUNS = 12


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    with open(path, encoding="utf-8", errors="replace") as handle:
        runs = bank.parse_runs(handle.read(), RUNS)
    for name, value in bank.fine_figures(runs).items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, bank.BankError) as err:
        print(f"fine_post: {err}", file=sys.stderr)
        sys.exit(1)
