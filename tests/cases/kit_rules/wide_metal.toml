# Each case is drawn by tools/kit_rules/draw_case.py and judged by tools/kit_rules/wide_metal.py.
# boxes: layer, left, bottom, right, top in um. violations: the count the script must print.

[[case]]
name = "metal1_wide_at_space"
violations = 0
boxes = [["Metal1", 0, 0, 0.31, 2], ["Metal1", 0.53, 0, 0.73, 2]]

[[case]]
name = "metal1_wide_below_space"
violations = 1
boxes = [["Metal1", 0, 0, 0.31, 2], ["Metal1", 0.52, 0, 0.72, 2]]

[[case]]
name = "metal1_narrow_below_space"
violations = 0
boxes = [["Metal1", 0, 0, 0.29, 2], ["Metal1", 0.50, 0, 0.70, 2]]

[[case]]
name = "metal1_short_run"
violations = 0
boxes = [["Metal1", 0, 0, 0.31, 0.99], ["Metal1", 0.52, 0, 0.72, 0.99]]

[[case]]
name = "metal1_very_wide_below_space"
violations = 1
boxes = [["Metal1", 0, 0, 10.5, 20], ["Metal1", 11.09, 0, 11.5, 20]]

[[case]]
name = "metal1_very_wide_at_space"
violations = 0
boxes = [["Metal1", 0, 0, 10.5, 20], ["Metal1", 11.1, 0, 11.5, 20]]

[[case]]
name = "metal3_wide_below_space"
violations = 1
boxes = [["Metal3", 0, 0, 0.40, 2], ["Metal3", 0.63, 0, 0.83, 2]]

[[case]]
name = "metal3_wide_at_space"
violations = 0
boxes = [["Metal3", 0, 0, 0.40, 2], ["Metal3", 0.64, 0, 0.84, 2]]

[[case]]
name = "metal2_narrow_below_space"
violations = 0
boxes = [["Metal2", 0, 0, 0.38, 2], ["Metal2", 0.61, 0, 0.81, 2]]

[[case]]
name = "metal5_very_wide_below_space"
violations = 1
boxes = [["Metal5", 0, 0, 10.5, 20], ["Metal5", 11.09, 0, 11.5, 20]]

[[case]]
name = "metal4_very_wide_short_run"
violations = 0
boxes = [["Metal4", 0, 0, 10.5, 9.9], ["Metal4", 11.09, 0, 11.5, 9.9]]

[[case]]
name = "topmetal2_wide_below_space"
violations = 1
boxes = [["TopMetal2", 0, 0, 5.5, 60], ["TopMetal2", 10.4, 0, 12.4, 60]]

[[case]]
name = "topmetal2_wide_at_space"
violations = 0
boxes = [["TopMetal2", 0, 0, 5.5, 60], ["TopMetal2", 10.5, 0, 12.5, 60]]

[[case]]
name = "topmetal2_wide_short_run"
violations = 0
boxes = [["TopMetal2", 0, 0, 5.5, 49], ["TopMetal2", 10.4, 0, 12.4, 49]]
