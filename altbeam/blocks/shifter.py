from .. import kit
from . import vga

SECTION = "shifter"
CELLS = ["phase_shifter"]
# no layout yet
DRAWN = []
LIMITS = kit.SHIFTER
# Wire the RF inputs straight to the QAF, since the input network is not built yet.
PORTS = ("inp", "inn", "outp", "outn", "code0", "code1", "code2", "code3", "vcc", "vdd", "vss")


def size(design, runner, sizes):
    return {"ports": list(PORTS), "selects": vga.select_lines()}
