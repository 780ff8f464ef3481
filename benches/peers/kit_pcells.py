# ----------------------------------------------------------------------------
# kit_pcells.py    SG13_dev nmosHV, pmosHV and rppd drawn and timed
# ----------------------------------------------------------------------------

# Run as: klayout -zz -r kit_pcells.py -rd sizes=SIZES.json -rd gds=OUT.gds
#         -rd times=OUT.json, with KLAYOUT_PATH on the kit's klayout folder.

import json
import statistics
import sys
import time

import pya

LIBRARY    = "SG13_dev"
TECHNOLOGY = "sg13g2"
REPEATS    = 3
NAMING     = ("name", "cell")

# One size of each PCell outside the size table
WARM_UP = {
    "nmosHV": {"w": "0.35u", "l": "0.55u", "ng": "1"},
    "pmosHV": {"w": "0.35u", "l": "0.55u", "ng": "1"},
    "rppd":   {"w": "0.55u", "l": "0.55u", "b": "0", "ps": "0.18u"},
}


def fail(message):
    sys.stderr.write(f"kit_pcells: {message}\n")
    sys.exit(1)


def argument(name):
    value = globals().get(name)
    if not value:
        fail(f"-rd {name}=FILE is missing")
    return value


def draw(spec):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    parameters = {key: value for key, value in spec.items() if key not in NAMING}
    start = time.perf_counter()
    cell = layout.create_cell(spec["cell"], LIBRARY, parameters)
    elapsed = time.perf_counter() - start
    if cell is None:
        fail(f"{LIBRARY} has no PCell {spec['cell']}")
    if cell.bbox().empty():
        fail(f"{spec['cell']} {parameters} drew nothing (see the PCell error above)")
    return layout, cell, elapsed


# ============================================================================
# Sizes
# ============================================================================

sizes_path = argument("sizes")
gds_path = argument("gds")
times_path = argument("times")

try:
    with open(sizes_path) as handle:
        specs = json.load(handle)
except (OSError, ValueError) as error:
    fail(f"cannot read the size list: {error}")
if not isinstance(specs, list) or not specs:
    fail("the size list is empty")
for spec in specs:
    if not isinstance(spec, dict) or not all(isinstance(spec.get(key), str) for key in NAMING + ("w", "l")):
        fail(f"size entry {spec!r} needs name, cell, w and l as strings")
    if not all(isinstance(value, str) for value in spec.values()):
        fail(f"size entry {spec!r} has a parameter that is not a string")
    if spec["cell"] not in WARM_UP:
        fail(f"size entry {spec['name']} names the PCell {spec['cell']}, which this script does not draw")

if pya.Library.library_by_name(LIBRARY, TECHNOLOGY) is None:
    fail(f"library {LIBRARY} is not registered for {TECHNOLOGY}; KLAYOUT_PATH must name the kit's klayout folder")

# ============================================================================
# Draw and time
# ============================================================================

# The first call of each PCell loads the kit's helpers, so a size outside the
# table is drawn once untimed. The library reuses a variant while any layout
# still holds it, so every layout is destroyed before the next draw.
for cell_name in sorted({spec["cell"] for spec in specs}):
    draw({"name": "warm_up", "cell": cell_name, **WARM_UP[cell_name]})[0]._destroy()

output = pya.Layout()
output.dbu = 0.001
medians = {}
for spec in specs:
    elapsed = []
    for repeat in range(REPEATS):
        layout, cell, seconds = draw(spec)
        elapsed.append(seconds)
        if repeat == 0:
            output.create_cell(spec["name"]).copy_tree(cell)
        layout._destroy()
    medians[spec["name"]] = statistics.median(elapsed)

# ============================================================================
# Write
# ============================================================================

# Cells are written without library context, so a reader without the kit
# sees plain static cells.
options = pya.SaveLayoutOptions()
options.write_context_info = False
output.write(gds_path, options)
with open(times_path, "w") as handle:
    json.dump({"klayout": pya.Application.instance().version(), "repeats": REPEATS, "times": medians}, handle, indent=1)
