# Typical corner with a decimal comma in the comparator noise.
[corner]
name = "tt"
temperature_c = 27.0

[detector]
input_capacitance_ff = 500.0
gate_capacitance_ff = 55.0
slope_factor = 1.3
early_voltage_v = 1.6
carrier_amplitudes_mv = [200.0, 600.0]
current_ratios = [1.20604, 3.28903]

[noise]
detector_noise_mv = 1.197
comparator_noise_mv = 0,38
comparator_offset_sigma_mv = 2.0
