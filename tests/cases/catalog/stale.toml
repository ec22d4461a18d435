# sign-off configuration with one gap, for tests/test_catalog.py
[library]
cells = ["input_pair", "input_pair_small", "input_pair_large", "guard_ring_p", "guard_ring_n", "cascode_mirror_n", "cascode_mirror_n_small", "cascode_mirror_n_large", "cascode_mirror_p", "cascode_mirror_p_small", "cascode_mirror_p_large", "mim_array", "mim_array_small", "mim_array_large", "bootstrap_switch", "bootstrap_switch_small", "bootstrap_switch_large", "bottom_plate_switch", "bottom_plate_switch_fixed", "bottom_plate_switch_small", "bottom_plate_switch_large", "nokit_cell"]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "ota_core"
layout = ""
