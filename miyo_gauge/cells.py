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

    # bias from ibias: the PMOS cascode gate, a PMOS source gate behind a cascoded sink, and the NMOS
    # cascode gates above the tail and vss
    ("bias_reference", "", {"d": "ibias", "g": "ibias", "s": "vss", "b": "vss"}),
    ("casp_sink", "", {"d": "casp", "g": "ibias", "s": "vss", "b": "vss"}),
    ("casp_diode", "", {"d": "casp", "g": "casp", "s": "vdd", "b": "vdd"}),
    ("pbias_cascode", "", {"d": "pbias", "g": "cass", "s": "pbias_low", "b": "vss"}),
    ("pbias_sink", "", {"d": "pbias_low", "g": "ibias", "s": "vss", "b": "vss"}),
    ("pbias_diode", "", {"d": "pbias", "g": "pbias", "s": "vdd", "b": "vdd"}),
    ("casn_source", "", {"d": "casn", "g": "pbias", "s": "vdd", "b": "vdd"}),
    ("casn_diode", "", {"d": "casn", "g": "casn", "s": "tail", "b": "vss"}),
    ("cass_source", "", {"d": "cass", "g": "pbias", "s": "vdd", "b": "vdd"}),
    ("cass_diode", "", {"d": "cass", "g": "cass", "s": "vss", "b": "vss"}),
)

# drawn only in the layout, every terminal on vss
OTA_DUMMY = "input_dummy"

PREAMP_PORTS = ("vdd", "vss", "in", "vcm", "ibias", "out", "fb")

# the OTA instance's terminals follow OTA_PORTS
PREAMP_DEVICES = (
    ("ota", "", {"vdd": "vdd", "vss": "vss", "inp": "vcm", "inn": "in", "out": "out", "ibias": "ibias"}),
    ("feedback_cap", "", {"plus": "in", "minus": "fb"}),

    # the servo and its bias, which mirrors the OTA's ibias net
    ("bias_sink", "", {"d": "pbias", "g": "ibias", "s": "vss", "b": "vss"}),
    ("bias_diode", "", {"d": "pbias", "g": "pbias", "s": "vdd", "b": "vdd"}),
    ("buffer_tail", "", {"d": "buffer_tail", "g": "ibias", "s": "vss", "b": "vss"}),
    ("gate_sink", "", {"d": "gate_n", "g": "ibias", "s": "vss", "b": "vss"}),
    ("gate_source", "", {"d": "gate_p", "g": "pbias", "s": "vdd", "b": "vdd"}),
    ("stack_n_source", "", {"d": "vbn", "g": "pbias", "s": "vdd", "b": "vdd"}),
    ("stack_p_sink", "", {"d": "vbp", "g": "ibias", "s": "vss", "b": "vss"}),
    ("shift_tail", "", {"d": "shift_tail", "g": "pbias", "s": "vdd", "b": "vdd"}),
    ("reference_source", "", {"d": "reference", "g": "pbias", "s": "vdd", "b": "vdd"}),
    ("chain_sink", "", {"d": "chain_p", "g": "ibias", "s": "vss", "b": "vss"}),
    ("chain_p_diode", "", {"d": "chain_p", "g": "chain_p", "s": "vdd", "b": "vdd"}),
    ("chain_p_copy", "", {"d": "chain_n", "g": "chain_p", "s": "vdd", "b": "vdd"}),
    ("chain_n_diode", "", {"d": "chain_n", "g": "chain_n", "s": "vss", "b": "vss"}),
    ("chain_n_copy", "", {"d": "chain_q", "g": "chain_n", "s": "vss", "b": "vss"}),
    ("chain_q_diode", "", {"d": "chain_q", "g": "chain_q", "s": "vdd", "b": "vdd"}),
    ("upper", "", {"plus": "fb", "minus": "tap", "body": "vss"}),
    ("lower", "", {"plus": "tap", "minus": "sum", "body": "vss"}),
    ("buffer_a", "", {"d": "buffer_a", "g": "sum", "s": "buffer_tail", "b": "vss"}),
    ("buffer_b", "", {"d": "gate_p", "g": "vcm", "s": "buffer_tail", "b": "vss"}),
    ("buffer_load_a", "", {"d": "buffer_a", "g": "buffer_a", "s": "vdd", "b": "vdd"}),
    ("buffer_load_b", "", {"d": "gate_p", "g": "buffer_a", "s": "vdd", "b": "vdd"}),
    ("compensation", "", {"plus": "gate_p", "minus": "sum"}),
    ("float_n", "", {"d": "gate_p", "g": "vbn", "s": "gate_n", "b": "vss"}),
    ("float_p", "", {"d": "gate_n", "g": "vbp", "s": "gate_p", "b": "vdd"}),
    ("stack_n_top", "", {"d": "vbn", "g": "vbn", "s": "stack_n", "b": "vss"}),
    ("stack_n_bottom", "", {"d": "stack_n", "g": "stack_n", "s": "vss", "b": "vss"}),
    ("stack_p_top", "", {"d": "stack_p", "g": "stack_p", "s": "vdd", "b": "vdd"}),
    ("stack_p_bottom", "", {"d": "vbp", "g": "vbp", "s": "stack_p", "b": "vdd"}),
    ("sum_n", "", {"d": "sum", "g": "gate_n", "s": "vss", "b": "vss"}),
    ("sum_p", "", {"d": "sum", "g": "gate_p", "s": "vdd", "b": "vdd"}),
    ("copy_n", "", {"d": "source_gate", "g": "gate_n", "s": "vss", "b": "vss"}),
    ("copy_p", "", {"d": "sink_gate", "g": "gate_p", "s": "vdd", "b": "vdd"}),
    ("source_diode", "", {"d": "source_gate", "g": "source_gate", "s": "vdd", "b": "vdd"}),
    ("sink_diode", "", {"d": "sink_gate", "g": "sink_gate", "s": "vss", "b": "vss"}),
    ("source_out", "", {"d": "in", "g": "source_gate", "s": "vdd", "b": "vdd"}),
    ("sink_out", "", {"d": "in", "g": "sink_gate", "s": "vss", "b": "vss"}),
    ("integrator_tail", "", {"d": "integrator_tail", "g": "chain_q", "s": "vdd", "b": "vdd"}),
    ("integrator_a", "", {"d": "integrator_a", "g": "tap", "s": "integrator_tail", "b": "integrator_tail"}),
    ("integrator_b", "", {"d": "hold", "g": "sum", "s": "integrator_tail", "b": "integrator_tail"}),
    ("integrator_load_a", "", {"d": "integrator_a", "g": "integrator_a", "s": "vss", "b": "vss"}),
    ("integrator_load_b", "", {"d": "hold", "g": "integrator_a", "s": "vss", "b": "vss"}),
    ("hold", "", {"plus": "hold", "minus": "reference"}),
    ("reference", "", {"plus": "reference", "minus": "vss", "body": "vss"}),
    ("shift_a", "", {"d": "shift_a", "g": "hold", "s": "shift_source_a", "b": "shift_tail"}),
    ("shift_b", "", {"d": "sum", "g": "reference", "s": "shift_source_b", "b": "shift_tail"}),
    ("degeneration_a", "", {"plus": "shift_tail", "minus": "shift_source_a", "body": "vss"}),
    ("degeneration_b", "", {"plus": "shift_tail", "minus": "shift_source_b", "body": "vss"}),
    ("shift_load_a", "", {"d": "shift_a", "g": "shift_a", "s": "vss", "b": "vss"}),
    ("shift_load_b", "", {"d": "sum", "g": "shift_a", "s": "vss", "b": "vss"}),
)
