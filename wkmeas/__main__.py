import os
import sys

from .benches import BENCHES, PartialResult
from .signals import MeasureError


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m wkmeas {{{','.join(sorted(BENCHES))}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    # a partial result prints what was measured and names what was not, so the rows that need
    # the missing figures fail on their own
    try:
        figures = BENCHES[argv[1]](folder)
    except PartialResult as partial:
        for name, value in partial.figures.items():
            print(f"{name} = {value:.6g}")
        print(f"wkmeas {argv[1]}: {partial}; later figures not printed", file=sys.stderr)
        return 0
    except MeasureError as error:
        print(f"wkmeas {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


sys.exit(main(sys.argv))
