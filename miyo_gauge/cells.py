"""Cell connectivity shared by the schematic writer and the layout generator."""

KIT = "ihp-sg13g2"

OTA_PORTS = ("vdd", "vss", "inp", "inn", "out", "ibias")

# device group, instance suffix, terminals in the model's pin order
OTA_DEVICES = (
    # telescopic first stage
    ("input_pair", "a", {"d": "drain_a", "g": "inn", "s": "tail", "b": "vss"}),
    ("input_pair", "b", {"d": "drain_b", "g": "inp", "s": "tail", "b": "vss"}),
    ("input_cascode", "a", {"d": "mirror", "g": "casn", "s": "drain_a", "b": "vss"}),
    ("input_cascode", "b", {"d": "first", "g": "casn", "s": "drain_b", "b": "vss"}),
    ("load_cascode", "a", {"d": "mirror", "g": "casp", "s": "load_a", "b": "vdd"}),
    ("load_cascode", "b", {"d": "first", "g": "casp", "s": "load_b", "b": "vdd"}),
    ("load_mirror", "a", {"d": "load_a", "g": "mirror", "s": "vdd", "b": "vdd"}),
    ("load_mirror", "b", {"d": "load_b", "g": "mirror", "s": "vdd", "b": "vdd"}),
    ("tail_source", "", {"d": "tail", "g": "ibias", "s": "vss", "b": "vss"}),

    # second stage with a cascoded sink
    ("second_stage", "", {"d": "out", "g": "first", "s": "vdd", "b": "vdd"}),
    ("output_cascode", "", {"d": "out", "g": "cass", "s": "sink", "b": "vss"}),
    ("output_sink", "", {"d": "sink", "g": "ibias", "s": "vss", "b": "vss"}),
    ("miller_cap", "", {"plus": "first", "minus": "comp"}),
    ("nulling_resistor", "", {"plus": "comp", "minus": "out", "body": "vss"}),

    # bias from ibias: the PMOS cascode gate, a PMOS source gate, and the NMOS cascode gates
    # above the tail and vss
    ("bias_reference", "", {"d": "ibias", "g": "ibias", "s": "vss", "b": "vss"}),
    ("casp_sink", "", {"d": "casp", "g": "ibias", "s": "vss", "b": "vss"}),
    ("casp_diode", "", {"d": "casp", "g": "casp", "s": "vdd", "b": "vdd"}),
    ("pbias_sink", "", {"d": "pbias", "g": "ibias", "s": "vss", "b": "vss"}),
    ("pbias_diode", "", {"d": "pbias", "g": "pbias", "s": "vdd", "b": "vdd"}),
    ("casn_source", "", {"d": "casn", "g": "pbias", "s": "vdd", "b": "vdd"}),
    ("casn_diode", "", {"d": "casn", "g": "casn", "s": "tail", "b": "vss"}),
    ("cass_source", "", {"d": "cass", "g": "pbias", "s": "vdd", "b": "vdd"}),
    ("cass_diode", "", {"d": "cass", "g": "cass", "s": "vss", "b": "vss"}),
)

# drawn only in the layout, every terminal on vss
OTA_DUMMY = "input_dummy"
