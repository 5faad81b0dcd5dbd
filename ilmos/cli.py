import sys

from ilmos import kf, mismatch, schematic, sizing
from ilmos.layout import devices, swgm_core
from ilmos.rules import guard_ring
from ilmos.tables import check, plot, sweep

COMMANDS = {
    "devices": devices.main,
    "layout": swgm_core.main,
    "schematic": schematic.main,
    "size": sizing.main,
    "guard-ring": guard_ring.main,
    "tables": sweep.main,
    "tables-plot": plot.main,
    "tables-check": check.main,
    "kf-fit": kf.main,
    "mismatch-fit": mismatch.main,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: ilmos {{{','.join(COMMANDS)}}} [options]", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
