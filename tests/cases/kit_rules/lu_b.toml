# Each case is drawn by tools/kit_rules/draw_case.py and judged by tools/kit_rules/lu_b.py.
# boxes: layer, left, bottom, right, top in um. violations: the count the script must print.

[[case]]
name = "tie_within_reach"
violations = 0
boxes = [
    ["Activ", 0, 0, 2, 2],
    ["Activ", 19.9, 0, 21, 2],
    ["pSD", 19.8, -0.1, 21.1, 2.1],
    ["Cont", 20.2, 0.9, 20.36, 1.06],
]

[[case]]
name = "tie_just_out_of_reach"
violations = 1
boxes = [
    ["Activ", 0, 0, 2, 2],
    ["Activ", 20.1, 0, 21.2, 2],
    ["pSD", 20.0, -0.1, 21.3, 2.1],
    ["Cont", 20.4, 0.9, 20.56, 1.06],
]

[[case]]
name = "far_end_of_long_strip"
violations = 1
boxes = [
    ["Activ", 0, 0, 40, 2],
    ["Activ", -3, 0, -1.9, 2],
    ["pSD", -3.1, -0.1, -1.8, 2.1],
    ["Cont", -2.6, 0.9, -2.44, 1.06],
]

[[case]]
name = "tie_without_contact"
violations = 1
boxes = [
    ["Activ", 0, 0, 2, 2],
    ["Activ", 5, 0, 6.1, 2],
    ["pSD", 4.9, -0.1, 6.2, 2.1],
]

[[case]]
name = "tie_inside_nwell"
violations = 1
boxes = [
    ["Activ", 0, 0, 2, 2],
    ["Activ", 5, 0, 6.1, 2],
    ["pSD", 4.9, -0.1, 6.2, 2.1],
    ["Cont", 5.4, 0.9, 5.56, 1.06],
    ["NWell", 4, -1, 7, 3],
]

[[case]]
name = "n_activ_in_nwell_needs_no_tie"
violations = 0
boxes = [
    ["Activ", 0, 0, 2, 2],
    ["NWell", -1, -1, 3, 3],
]
