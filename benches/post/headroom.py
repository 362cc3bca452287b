"""headroom bench post"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from kilna import headroom, post  # noqa: E402

LISTED = 5


def measure(folder):
    devices = headroom.read(folder / "headroom.txt")
    margins = headroom.margins(devices)
    ranked = sorted(margins, key=margins.get)

    # list the tightest devices, the first holds the figure
    print(f"least Vds - Vdsat of {len(margins)} devices:")
    for name in ranked[:LISTED]:
        vds, vdsat = devices[name]
        print(f"  {1e3 * margins[name]:7.1f} mV  {name}  (Vds {vds:.4f} V, Vdsat {abs(vdsat):.4f} V)")
    print(f"held by {ranked[0]}")
    return {"margin_mv": 1e3 * margins[ranked[0]]}


post.run(measure)
