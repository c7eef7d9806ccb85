# Via cuts of the drawn array: cuts.py GDS
# For each strip band, the fewest cuts on a strip of a multi-finger switch or
# cascode and of the one-finger switch. For each strap band, cuts per micron.
import sys

import klayout.db as db

layers = {"mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
cascode = 6.655
strips = [
    ("switch_source", "via1", -1.3, -0.02),
    ("switch_drain", "via1", 0.02, 1.3),
    ("switch_strip", "mcon", -1.05, 1.05),
    ("cascode_source", "via1", cascode - 3.6, cascode - 2.5),
    ("cascode_drain", "via1", cascode + 0.9, cascode + 3.3),
]
straps = [
    ("drain_strap", "via2", cascode + 0.9, cascode + 3.3),
    ("drain_strap", "via3", cascode + 0.9, cascode + 3.3),
    ("drain_strap", "via4", cascode + 0.9, cascode + 3.3),
    ("vss_strap", "via2", -1.3, -0.2),
    ("vss_strap", "via3", -3.3, -0.2),
]

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
span = top.dbbox()

# one-finger switches: the only device cells under 1 um wide
single = [inst.dbbox() for inst in top.each_inst() if inst.dbbox().width() < 1.0]
if len(single) != 2:
    sys.exit(f"expected the two one-finger switches, found {len(single)}")


def cuts_in(layer, y1, y2):
    index = layout.find_layer(*layers[layer])
    if index is None:
        sys.exit(f"no {layer} layer in {sys.argv[1]}")
    # the substrate ring's ties sit within 3 um of the ends
    box = db.DBox(span.left + 3.0, y1, span.right - 3.0, y2)
    region = db.Region(top.begin_shapes_rec(index)) & db.Region(box.to_itype(layout.dbu))
    return [shape.bbox().to_dtype(layout.dbu) for shape in region.each()]


for name, layer, y1, y2 in strips:
    columns = {}
    for cut in cuts_in(layer, y1, y2):
        key = round(cut.center().x / 0.05)
        columns.setdefault(key, [cut.center().x, 0])[1] += 1
    multi = [count for x, count in columns.values() if not any(b.left <= x <= b.right for b in single)]
    one = [count for x, count in columns.values() if any(b.left <= x <= b.right for b in single)]
    if not multi:
        sys.exit(f"no {layer} cut in band {name}")
    print(f"{name} {layer} {min(multi)} {min(one) if one else 0}")

for name, layer, y1, y2 in straps:
    cuts = cuts_in(layer, y1, y2)
    if not cuts:
        sys.exit(f"no {layer} cut in band {name}")
    length = max(c.right for c in cuts) - min(c.left for c in cuts)
    print(f"{name} {layer} {len(cuts) / length:.4f}")
