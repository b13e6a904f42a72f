"""SKY130 technology description for laygo2: layers, grids, vias and the Magic primitives."""

from . import magic

NAME = "sky130"
PRIMITIVES = magic

# laygo2 layer name and purpose to GDS layer and datatype
LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("li", "drawing"): (67, 20),
    ("met1", "drawing"): (68, 20),
    ("met1", "label"): (68, 5),
    ("met1", "pin"): (68, 16),
    ("via1", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("met2", "label"): (69, 5),
    ("met2", "pin"): (69, 16),
    ("via2", "drawing"): (69, 44),
    ("met3", "drawing"): (70, 20),
    ("met3", "label"): (70, 5),
    ("met3", "pin"): (70, 16),
    ("via3", "drawing"): (70, 44),
    ("met4", "drawing"): (71, 20),
    ("met4", "label"): (71, 5),
    ("met4", "pin"): (71, 16),
    ("boundary", "drawing"): (235, 4),
}

# lengths in nm, the unit of the laygo2 database
# via cells: cut and the pads on the lower and upper metal as (width, height)
VIAS = {
    "via1": {"layers": ("met1", "via1", "met2"), "cut": 150, "bottom": (260, 320), "top": (320, 300)},
    "via2": {"layers": ("met2", "via2", "met3"), "cut": 200, "bottom": (370, 300), "top": (400, 400)},
    "via3": {"layers": ("met3", "via3", "met4"), "cut": 200, "bottom": (500, 500), "top": (500, 500)},
}

# routing grids: layer, pitch, wire width and end extension in each direction, and the via between them
GRIDS = {
    "stub": {"vertical": ("met1", 5, 260, 160), "horizontal": ("met2", 5, 300, 200), "via": "via1"},
    "bar": {"vertical": ("met1", 5, 260, 160), "horizontal": ("met2", 700, 300, 200), "via": "via1"},
    "trunk": {"vertical": ("met3", 400, 400, 200), "horizontal": ("met2", 5, 300, 200), "via": "via2"},
    "riser": {"vertical": ("met3", 5, 400, 200), "horizontal": ("met2", 5, 300, 200), "via": "via2"},
    "plate": {"vertical": ("met4", 5, 400, 200), "horizontal": ("met3", 5, 400, 200), "via": "via3"},
}
PLACEMENT_PITCH = 5

# below this gate length in um Magic puts the gate contacts of a multi-finger device on alternate sides
SHARED_GATE_CONTACTS_MIN_L = 0.26

# floorplan spacings
FLOORPLAN = {
    "trunk_pitch": 800,
    "pin_to_track": 600,
    "track_to_ring": 700,
    "device_to_ring": 1000,
    "strip_gap": 400,
    "resistor_gap": 1000,
    "group_gap": 2400,
    "cap_gap": 1500,
    "cap_to_track": 1000,
    "stub_overlap": 200,
    "label_margin": 1000,
}

# pin layers of each primitive kind, and the layer whose extent is a transistor's diffusion
PIN_LAYERS = {"mos": "met1", "res": "met1", "cap": "met4"}
DIFFUSION = "diff"
LABEL_LAYER = "met3"
