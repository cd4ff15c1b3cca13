"""Build steps run inside the klayout program, where the SG13G2 kit's PCell library is loaded

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r snalt/inside_klayout.py -rd args="gds ..."

args holds the arguments of `python3 -m snalt.build`; the program ends with the build's exit status.
"""

import shlex
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from snalt import build  # noqa: E402

try:
    arguments = shlex.split(args)  # noqa: F821 (set by klayout's -rd option)
except NameError:
    print("error: run with -rd args=\"...\", the arguments of python3 -m snalt.build", file=sys.stderr)
    sys.exit(2)
sys.exit(build.main(arguments))
