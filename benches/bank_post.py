"""Step figures of the bank bench from its run log."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from ophlo import bank  # noqa: E402


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    with open(path, encoding="utf-8", errors="replace") as handle:
        freqs = bank.parse_codes(handle.read())
    for name, value in bank.figures(freqs).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, bank.BankError) as err:
        print(f"bank_post: {err}", file=sys.stderr)
        sys.exit(1)
