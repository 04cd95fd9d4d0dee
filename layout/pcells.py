import os
import re
import sys

KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}
SPLIT = {"xm_in_p": 2, "xm_in_n": 2,  # common-centroid pieces of the input pair
         "xm_tail": 4}  # bias diode sized pieces
FINGERS = {"xm_load_p": 2, "xm_load_n": 2}  # every other device is drawn as one finger
EXTRA = [("nmos", {"w": "45u", "l": "2u", "ng": "1"}),  # input pair dummy
         ("ptap1", {"w": "2u", "l": "0.5u"}),
         ("ntap1", {"w": "2u", "l": "1u"}),
         ("ptap1", {"w": "0.5u", "l": "86.1u"}),  # comparator ties
         ("ptap1", {"w": "40u", "l": "0.5u"}),
         ("ntap1", {"w": "33u", "l": "1u"}),
         ("ntap1", {"w": "12u", "l": "1u"})]


def microns(value):
    return float(value.rstrip("u"))


def devices(path):
    """Instances of kit devices in a subcircuit file: (name, kind, nodes, parameters)."""
    found = []
    for line in open(path):
        words = line.split(";")[0].split("$")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        model = next(word for word in words if "=" not in word and word in KINDS)
        at = words.index(model)
        params = dict(word.split("=") for word in words[at + 1:])
        found.append((words[0], KINDS[model], words[1:at], params))
    return found


def piece(kind, params, parts=1, fingers=1):
    """PCell parameters of one of `parts` equal pieces of a device, each drawn with `fingers` gates."""
    if kind == "rppd":
        return {"w": params["w"], "l": params["l"], "b": "0"}
    width = round(microns(params["w"]) / parts, 3)
    return {"w": f"{width:g}u", "l": params["l"], "ng": str(fingers)}


def cell_name(kind, params):
    return "_".join([kind] + [re.sub(r"[^0-9a-z]", "p", params[key]) for key in sorted(params)])


def needed(root):
    cells = list(EXTRA)
    for path in ("ip/ladder.sp", "ip/comparator.sp"):
        for name, kind, nodes, params in devices(os.path.join(root, path)):
            cells.append((kind, piece(kind, params, SPLIT.get(name, 1), FINGERS.get(name, 1))))
    return cells


if __name__ == "__main__":
    pdk = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [pdk, pdk + "/pycell4klayout-api/source/python"]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

    root, target = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    library = layout.create_cell("pcells")
    made = {}
    for kind, params in needed(root):
        name = cell_name(kind, params)
        if name in made:
            continue

        # Each PCell is made alone and copied into a plain static cell of its own name.
        variant = layout.create_cell(kind, "SG13_dev", params)
        static = layout.create_cell(name)
        static.copy_tree(variant)
        library.insert(db.CellInstArray(static.cell_index(), db.Trans()))
        made[name] = static
    layout.write(target)
    print(f"{len(made)} PCells written to {target}")
