"""Cell connectivity shared by the schematic writer and the layout generator."""

KIT = "ihp-sg13g2"

OTA_PORTS = ("vdd", "vss", "inp", "inn", "out", "ibias")

# device group, instance suffix, terminals in the model's pin order
OTA_DEVICES = (
    ("input_pair", "a", {"d": "mirror", "g": "inn", "s": "tail", "b": "vss"}),
    ("input_pair", "b", {"d": "first", "g": "inp", "s": "tail", "b": "vss"}),
    ("load_mirror", "a", {"d": "mirror", "g": "mirror", "s": "vdd", "b": "vdd"}),
    ("load_mirror", "b", {"d": "first", "g": "mirror", "s": "vdd", "b": "vdd"}),
    ("second_stage", "", {"d": "out", "g": "first", "s": "vdd", "b": "vdd"}),
    ("bias_reference", "", {"d": "ibias", "g": "ibias", "s": "vss", "b": "vss"}),
    ("tail_source", "", {"d": "tail", "g": "ibias", "s": "vss", "b": "vss"}),
    ("output_sink", "", {"d": "out", "g": "ibias", "s": "vss", "b": "vss"}),
    ("miller_cap", "", {"plus": "first", "minus": "comp"}),
    ("nulling_resistor", "", {"plus": "comp", "minus": "out", "body": "vss"}),
)

# drawn only in the layout, every terminal on vss
OTA_DUMMY = "input_dummy"
