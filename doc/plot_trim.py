"""Plot the precharge level after PRE falls against the trim code, at every corner, from the
figures that bench trim printed in a signoff run. Writes doc/trim_levels.png (a generated
file, committed with this generator).

    python3 doc/plot_trim.py [RUN_FOLDER]      # default build/signoff/victrip/spec/trim
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/victrip/spec/trim")
fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
found = 0
for corner in ("tt", "ss", "ff", "sf", "fs"):
    log = folder / corner / "post.log"
    if not log.exists():
        continue
    text = log.read_text()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    try:
        vtrip = float(figures["vtrip_mv"])
        levels = [float(figures[f"level{k}_mv"]) - vtrip for k in range(8)]
    except KeyError as missing:
        sys.exit(f"{log}: no figure {missing}")
    ax.plot(range(8), levels, marker="o", label=corner)
    found += 1
if not found:
    sys.exit(f"no trim runs under {folder}")
ax.axhspan(30, 150, color="0.9", label="margin window")
ax.axhline(0, color="0.5", lw=0.8)
ax.set_xlabel("trim code")
ax.set_ylabel("level after PRE falls - V_trip (mV)")
ax.set_title("victrip sense amplifier: precharge level by code")
ax.legend(fontsize=8, ncol=2)
fig.tight_layout()
out = Path(__file__).resolve().parent / "trim_levels.png"
fig.savefig(out)
print(f"wrote {out} from {found} corners of {folder}")
