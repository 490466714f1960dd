# The preamplifier's design choices without the Miller capacitor's 5 pF preference, for variant sizings.

# The limits come from the locked specification, so none is repeated here.

[feedback]
capacitor = 1.5e-13            # C_F, cap_cmim of about 10 um by 10 um
wiring_to_ground = 1e-13       # in's route and shields, counted in the sum of capacitances
servo_input = 5e-14            # the servo's capacitance at in
servo_bias = 1.1e-10           # quiescent current of each side of the servo's class-AB output at tt, as drawn
servo_bias_max = 3e-10
leakage_density = 0.7          # gate leakage of the in device at 85 C, A/m2 (0.7 pA/um2)
servo_range = 3.0              # the servo's sourcing range, as a multiple of that leakage
servo_supply = 2e-05           # supply current of the servo and its bias at most, counted in the idd row

[ota]
topology = "telescopic cascode"
input_device = "sg13_lv_nmos"
input_length_min = 5e-07
input_gate_area_min = 5e-11    # W*L of each input device, in m2
input_gate_area_max = 4e-10
pair_units = 4                 # units of each input device, for the common-centroid rows
bias_current = 1e-05
saturation_margin = 0.02       # VDS above 2/(gm/ID) for every device, corner and supply, out at vcm
saturation_margin_extremes = 0.0   # the same with out held at vcm +/- 0.27 V, where ota_gain judges the gain
load_vsg_max = 0.65            # |VGS| of the load and the second stage at ss, -20 C and 1.08 V
offset_sigma_target = 3e-4     # whole offset at tt, reached by area only where no row loses its margin

[margins]
corner = 0.10                  # on every row at its worst corner
sampled = 0.30                 # on rows judged from mismatch samples
phase_margin = 10.0            # degrees above the pm row's limit, at the loop's feedback factor

# starting shares of the pulse row; the sizer moves droop and gain within the row's limit less its margin
[pulse_budget]
droop = 0.012
gain = 0.0012
wiring = 0.005
wiring_capacitance = 7.5e-16   # beside C_F, from in to fb and out

[search]
nominal_pair = [1e-06, 2.5e-10, 1.2e-04]   # L, W*L and current of each input device while the bias is centred
load_gm_id = [12.0, 14.0]
casn_gm_id = [8.0, 11.0, 14.0, 18.0]
casp_gm_id = [5.5, 6.0, 6.5, 7.0]
cascode_gm_id = [18.0, 24.0]
load_cascode_gm_id = [14.0, 20.0]
centred_settings = 2
pair_length = [5e-07, 1e-06]      # the designer's lengths; the rows and the tables bound currents and areas
pair_area_step = 5e-11             # W*L of each input device, in m2
current_ratio = 1.2                # from one current of the pair or the second stage to the next
cass_gm_id = [10.0, 14.0, 18.0, 22.0]
mirror_gm_id = [24.0]
sink_cascode_gm_id = [24.0, 30.0]
miller_cap_step = 1e-12
supply_reach = 1.5                 # a series stops once its currents pass this times the cheapest candidate met
current_tie = 0.05             # supply currents this close count as equal, and in_1k_1meg decides

# servo devices that must stay saturated at every corner and supply, which the regions bench holds
# after extraction; every MOS device of the servo and its bias is a source, mirror, cascode or amplifier
[servo]
saturated = ["bias_sink", "bias_diode", "buffer_tail", "gate_sink", "gate_source", "stack_n_source", "stack_p_sink",
             "shift_tail", "reference_source", "chain_sink", "chain_p_diode", "chain_p_copy", "chain_n_diode",
             "chain_n_copy", "chain_q_diode", "buffer_a", "buffer_b", "buffer_load_a", "buffer_load_b", "float_n",
             "float_p", "stack_n_top", "stack_n_bottom", "stack_p_top", "stack_p_bottom", "sum_n", "sum_p", "copy_n",
             "copy_p", "source_diode", "sink_diode", "source_out", "sink_out", "integrator_tail", "integrator_a",
             "integrator_b", "integrator_load_a", "integrator_load_b", "shift_a", "shift_b", "shift_load_a",
             "shift_load_b"]

# the servo and its bias, device by device; the sizer copies them into the design point
# The sizer scales only upper's length for G_p. The integrator senses the tap across lower, so lower
# sets the integral corner and stays as chosen here.
[servo.devices]
bias_sink = {model = "sg13_lv_nmos", width = 3.45e-06, length = 1e-06, fingers = 3}
bias_diode = {model = "sg13_lv_pmos", width = 3e-05, length = 1e-06, fingers = 6}
buffer_tail = {model = "sg13_lv_nmos", width = 1.28e-06, length = 2e-06, fingers = 1}
gate_sink = {model = "sg13_lv_nmos", width = 1.1e-06, length = 1e-06, fingers = 1}
gate_source = {model = "sg13_lv_pmos", width = 6.4e-06, length = 1e-06, fingers = 2}
stack_n_source = {model = "sg13_lv_pmos", width = 5.12e-06, length = 1e-06, fingers = 1}
stack_p_sink = {model = "sg13_lv_nmos", width = 8.2e-07, length = 1e-06, fingers = 1}
shift_tail = {model = "sg13_lv_pmos", width = 9.6e-05, length = 1e-06, fingers = 12}
reference_source = {model = "sg13_lv_pmos", width = 2e-05, length = 1e-06, fingers = 4}
chain_sink = {model = "sg13_lv_nmos", width = 5e-07, length = 4e-06, fingers = 1}
chain_p_diode = {model = "sg13_hv_pmos", width = 4e-06, length = 1e-06, fingers = 1}
chain_p_copy = {model = "sg13_hv_pmos", width = 5e-07, length = 2e-05, fingers = 1}
chain_n_diode = {model = "sg13_hv_nmos", width = 2.5e-06, length = 1e-06, fingers = 1}
chain_n_copy = {model = "sg13_hv_nmos", width = 5e-07, length = 1e-05, fingers = 1}
chain_q_diode = {model = "sg13_hv_pmos", width = 1e-06, length = 4e-06, fingers = 1}
upper = {model = "rppd", width = 1e-06, length = 6.4e-05, bends = 94}
lower = {model = "rppd", width = 1e-06, length = 2.9e-05, bends = 7}
buffer_a = {model = "sg13_lv_nmos", width = 4e-06, length = 2e-06, fingers = 1}
buffer_b = {model = "sg13_lv_nmos", width = 4e-06, length = 2e-06, fingers = 1}
buffer_load_a = {model = "sg13_lv_pmos", width = 2e-06, length = 2e-06, fingers = 1}
buffer_load_b = {model = "sg13_lv_pmos", width = 2e-06, length = 2e-06, fingers = 1}
compensation = {model = "cap_cmim", width = 2.6e-05, length = 2.6e-05}
float_n = {model = "sg13_lv_nmos", width = 4e-06, length = 1e-06, fingers = 1}
float_p = {model = "sg13_lv_pmos", width = 1.6e-05, length = 1e-06, fingers = 2}
stack_n_top = {model = "sg13_lv_nmos", width = 4e-06, length = 1e-06, fingers = 1}
stack_n_bottom = {model = "sg13_lv_nmos", width = 2e-06, length = 8e-06, fingers = 1}
stack_p_top = {model = "sg13_lv_pmos", width = 3.2e-05, length = 2e-06, fingers = 4}
stack_p_bottom = {model = "sg13_lv_pmos", width = 1.6e-05, length = 1e-06, fingers = 2}
sum_n = {model = "sg13_lv_nmos", width = 2e-06, length = 8e-06, fingers = 1}
sum_p = {model = "sg13_lv_pmos", width = 3.2e-05, length = 2e-06, fingers = 4}
copy_n = {model = "sg13_lv_nmos", width = 2e-06, length = 8e-06, fingers = 1}
copy_p = {model = "sg13_lv_pmos", width = 3.2e-05, length = 2e-06, fingers = 4}
source_diode = {model = "sg13_hv_pmos", width = 0.00108, length = 2e-06, fingers = 3600}
sink_diode = {model = "sg13_hv_nmos", width = 0.00108, length = 2e-06, fingers = 3600}
source_out = {model = "sg13_hv_pmos", width = 3e-07, length = 2e-06, fingers = 1}
sink_out = {model = "sg13_hv_nmos", width = 3e-07, length = 2e-06, fingers = 1}
integrator_tail = {model = "sg13_hv_pmos", width = 1e-06, length = 4e-06, fingers = 1}
integrator_a = {model = "sg13_hv_pmos", width = 1.6e-05, length = 8e-06, fingers = 2}
integrator_b = {model = "sg13_hv_pmos", width = 1.6e-05, length = 8e-06, fingers = 2}
integrator_load_a = {model = "sg13_hv_nmos", width = 1e-06, length = 3.2e-05, fingers = 1}
integrator_load_b = {model = "sg13_hv_nmos", width = 1e-06, length = 3.2e-05, fingers = 1}
hold = {model = "cap_cmim", width = 4.6e-05, length = 4.6e-05}
reference = {model = "rppd", width = 5e-07, length = 2.2e-05, bends = 19}
shift_a = {model = "sg13_hv_pmos", width = 4e-05, length = 5e-07, fingers = 8}
shift_b = {model = "sg13_hv_pmos", width = 4e-05, length = 5e-07, fingers = 8}
degeneration_a = {model = "rppd", width = 5e-07, length = 1.6e-05, bends = 3}
degeneration_b = {model = "rppd", width = 5e-07, length = 1.6e-05, bends = 3}
shift_load_a = {model = "sg13_lv_nmos", width = 4e-06, length = 1.6e-05, fingers = 1}
shift_load_b = {model = "sg13_lv_nmos", width = 4e-06, length = 1.6e-05, fingers = 1}
