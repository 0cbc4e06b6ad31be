# ============================================================================
# vref_ladder_devices.py   transistor count of the reference ladder
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from isocharge import lane  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        sys.exit(f"{netlist} is missing")
    cells = lane.subcircuits(netlist.read_text())
    if "vref_ladder" not in cells:
        sys.exit(f"{netlist} holds no vref_ladder")
    count = lane.count_devices(["xdut vref_ladder"], cells)
    if count <= 0:
        sys.exit("vref_ladder holds no transistor")
    print(f"device_count = {count}")


if __name__ == "__main__":
    main()
