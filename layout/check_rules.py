#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# check_rules.py    Latch-up tie distance and wide-metal space, measured
# ------------------------------------------------------------------------------------------
# Figures, with each rule's limit in um:
#   lu_b_um          largest distance from N+ outside a well to a substrate tie (LU.b: 20)
#   m1_wide_space_um smallest space beside Metal1 wider than 0.3 over a run above 1 (0.22)
#   m2_wide_space_um the same for Metal2 wider than 0.39 (0.24)
#   m3_wide_space_um the same for Metal3, the column's top metal (0.24)
# A figure of -1 means that no such shape exists in the layout. Exits 1 where a rule is broken.
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("check_rules: this Python has no klayout module (make passes $PYTHON_EXE)")

# ---- IHP SG13G2 layers (GDS layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)

STEP_UM = 0.01        # resolution of the tie distance search
RUN_UM = 1.0          # parallel run above which the wide-metal space applies
SEARCH_UM = 2.0       # spaces are searched up to this distance


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_distance(layout, cell):
    """Smallest d with every N+ area outside a well inside the ties grown by d."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return -1.0
    if ties.is_empty():
        return float("inf")
    low, high = 0, int(round(1.0 / dbu))
    # grow the bound until it covers, then bisect; mode 2 sizes with rounded corners
    while not (nplus - ties.sized(high, high, 2)).is_empty():
        low, high = high, 2 * high
    step = max(1, int(round(STEP_UM / dbu)))
    while high - low > step:
        mid = (low + high) // 2
        if (nplus - ties.sized(mid, mid, 2)).is_empty():
            high = mid
        else:
            low = mid
    return high * dbu


def wide_space(layout, cell, layer, width_um):
    """Smallest space from a part of the layer wider than width_um, over runs above RUN_UM."""
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    half = int(round(width_um / 2 / dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return -1.0
    pairs = metal.space_check(int(round(SEARCH_UM / dbu)), False, db.Metrics.Projection,
                              None, int(round(RUN_UM / dbu)), None)
    wide_edges = wide.edges()
    best = -1.0
    for pair in pairs.each():
        sides = db.Edges([pair.first, pair.second])
        if sides.interacting(wide_edges).is_empty() and sides.inside_part(wide).is_empty():
            continue
        space = pair.distance() * dbu
        if best < 0 or space < best:
            best = space
    return best


def main():
    layout = db.Layout()
    layout.read(sys.argv[1])
    cell = layout.top_cell()
    lu_b = tie_distance(layout, cell)
    m1 = wide_space(layout, cell, METAL1, 0.3)
    m2 = wide_space(layout, cell, METAL2, 0.39)
    m3 = wide_space(layout, cell, METAL3, 0.39)
    print(f"lu_b_um = {lu_b:.2f}")
    print(f"m1_wide_space_um = {m1:.3f}")
    print(f"m2_wide_space_um = {m2:.3f}")
    print(f"m3_wide_space_um = {m3:.3f}")
    broken = lu_b > 20.0 or 0 <= m1 < 0.22 or 0 <= m2 < 0.24 or 0 <= m3 < 0.24
    sys.exit(1 if broken else 0)


if __name__ == "__main__":
    main()
