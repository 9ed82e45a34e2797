"""Write the sequencer's 100 kHz clock as an XSPICE d_source vector file.

Usage: python3 -m jalstim.clock FILE [MILLISECONDS]"""

import sys

PERIOD = 10e-6
FIRST_RISE = 5e-6


def lines(milliseconds):
    yield "0 0s"
    edges = int(round(milliseconds * 1e-3 / (PERIOD / 2)))
    for index in range(edges):
        time = FIRST_RISE + index * PERIOD / 2
        yield f"{time:.9e} {'1' if index % 2 == 0 else '0'}s"


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    milliseconds = float(argv[2]) if len(argv) == 3 else 20.0
    with open(argv[1], "w") as handle:
        handle.write("\n".join(lines(milliseconds)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
