import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from altbeam.layout.drawing import LayoutError, Sheet  # noqa: E402


def main(parameters, output):
    if not output:
        raise LayoutError("give -rd w=... -rd s=... -rd d=... -rd nr_r=... -rd output=CELL.gds")
    sheet = Sheet("inductor3_probe")
    spiral = sheet.device("inductor3", w=parameters["w"], s=parameters["s"], d=parameters["d"],
                          nr_r=int(parameters["nr_r"]))
    sheet.top.insert(pya.CellInstArray(spiral.cell_index(), pya.Trans()))
    sheet.write(output)


try:
    main({key: globals().get(key) for key in ("w", "s", "d", "nr_r")}, globals().get("output"))
except Exception as error:
    print(f"inductor3 probe failed: {type(error).__name__}: {error}", file=sys.stderr)
    sys.exit(1)
