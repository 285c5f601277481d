# Small drawings for layout/kit_rules.py with the violations each must give.
# A shape is [layer, x1, y1, x2, y2] in um. The layer "tie" stands for a contacted
# substrate tie: Activ, pSD 0.03 um around it and one 0.16 um Cont at its centre.
# A case with "on" is drawn once on each of those layers, its shapes on "metal" go
# there, and an expected rule "Mn.x" becomes the rule of that layer. A case with
# "devices" also places SG13_dev PCells, each as [name, parameters, x, y].
# Rules not named under violations must give none. "place" is the box of the one
# violation expected, within 0.01 um.

# LU.B
[[case]]
name = "lu_b_long_device_one_tie"
shapes = [["Activ", 0, 0, 70, 2], ["tie", -2, 0, -1, 2]]
violations = { "LU.b" = 1 }
place = [19, 0, 70, 2]

[[case]]
name = "lu_b_long_device_second_tie"
shapes = [["Activ", 0, 0, 70, 2], ["tie", -2, 0, -1, 2], ["tie", 0, 3, 70, 4]]

[[case]]
name = "lu_b_long_device_in_subcell"
subcell = true
shapes = [["Activ", 0, 0, 70, 2], ["tie", -2, 0, -1, 2]]
violations = { "LU.b" = 1 }
place = [19, 0, 70, 2]

[[case]]
name = "lu_b_far_end_19_9"
shapes = [["Activ", 0, 0, 18.9, 2], ["tie", -2, 0, -1, 2]]

[[case]]
name = "lu_b_far_end_20_1"
shapes = [["Activ", 0, 0, 19.1, 2], ["tie", -2, 0, -1, 2]]
violations = { "LU.b" = 1 }
place = [19, 0, 19.1, 2]

[[case]]
name = "lu_b_diagonal_inside"
shapes = [["Activ", 13.5, 13.5, 14, 14], ["tie", -1, -1, 0, 0]]

[[case]]
name = "lu_b_diagonal_outside"
shapes = [["Activ", 14.5, 14.5, 16, 16], ["tie", -1, -1, 0, 0]]
violations = { "LU.b" = 1 }
place = [14.5, 14.5, 16, 16]

[[case]]
name = "lu_b_no_tie"
shapes = [["Activ", 0, 0, 5, 2]]
violations = { "LU.b" = 1 }
place = [0, 0, 5, 2]

[[case]]
name = "lu_b_inside_nwell"
shapes = [["Activ", 0, 0, 70, 2], ["NWell", -1, -1, 71, 3]]

[[case]]
name = "lu_b_under_pwell_block"
shapes = [["Activ", 0, 0, 70, 2], ["PWell.block", -1, -1, 71, 3]]

[[case]]
name = "lu_b_nsd_blocked"
shapes = [["Activ", 0, 0, 70, 2], ["nSD.block", -0.1, -0.1, 70.1, 2.1]]

[[case]]
name = "lu_b_ring_without_contact"
shapes = [
    ["Activ", 0, 0, 10, 2],
    ["Activ", -5, -5, 15, -4], ["Activ", -5, 6, 15, 7], ["Activ", -5, -5, -4, 7], ["Activ", 14, -5, 15, 7],
    ["pSD", -5.03, -5.03, 15.03, -3.97], ["pSD", -5.03, 5.97, 15.03, 7.03],
    ["pSD", -5.03, -5.03, -3.97, 7.03], ["pSD", 13.97, -5.03, 15.03, 7.03],
]
violations = { "LU.b" = 1 }
place = [0, 0, 10, 2]

[[case]]
name = "lu_b_ring_with_contact"
shapes = [
    ["Activ", 0, 0, 10, 2],
    ["Activ", -5, -5, 15, -4], ["Activ", -5, 6, 15, 7], ["Activ", -5, -5, -4, 7], ["Activ", 14, -5, 15, 7],
    ["pSD", -5.03, -5.03, 15.03, -3.97], ["pSD", -5.03, 5.97, 15.03, 7.03],
    ["pSD", -5.03, -5.03, -3.97, 7.03], ["pSD", 13.97, -5.03, 15.03, 7.03],
    ["Cont", -4.58, 0.92, -4.42, 1.08],
]

[[case]]
name = "lu_b_tie_inside_nwell"
shapes = [["Activ", 0, 0, 5, 2], ["tie", -3, 0, -2, 2], ["NWell", -4, -1, -1, 3]]
violations = { "LU.b" = 1 }
place = [0, 0, 5, 2]

[[case]]
name = "lu_b_tie_inside_bipolar_marker"
shapes = [["Activ", 0, 0, 5, 2], ["tie", -3, 0, -2, 2], ["TRANS", -3.5, -0.5, -1.5, 2.5]]
violations = { "LU.b" = 1 }
place = [0, 0, 5, 2]

[[case]]
name = "lu_b_npn13G2_collector_without_tie"
devices = [["npn13G2", { Nx = 5 }, 0, 0]]
violations = { "LU.b" = 1 }
place = [-0.925, 0.98, 8.325, 1.28]

[[case]]
name = "lu_b_npn13G2_beside_ptap1"
devices = [["npn13G2", { Nx = 5 }, 0, 0], ["ptap1", { w = "1u", l = "7u" }, 11, -3.3]]

# METAL1, M1.E
[[case]]
name = "m1e_space_under"
shapes = [["Metal1", 0, 0, 1, 10], ["Metal1", 1.215, 0, 1.415, 10]]
violations = { "M1.e" = 1 }

[[case]]
name = "m1e_space_at"
shapes = [["Metal1", 0, 0, 1, 10], ["Metal1", 1.22, 0, 1.42, 10]]

[[case]]
name = "m1e_width_at"
shapes = [["Metal1", 0, 0, 0.3, 10], ["Metal1", 0.5, 0, 0.7, 10]]

[[case]]
name = "m1e_width_over"
shapes = [["Metal1", 0, 0, 0.31, 10], ["Metal1", 0.51, 0, 0.71, 10]]
violations = { "M1.e" = 1 }

[[case]]
name = "m1e_run_at"
shapes = [["Metal1", 0, 0, 1, 10], ["Metal1", 1.2, 9, 1.4, 11]]

[[case]]
name = "m1e_run_over"
shapes = [["Metal1", 0, 0, 1, 10], ["Metal1", 1.2, 8.99, 1.4, 11]]
violations = { "M1.e" = 1 }

[[case]]
name = "m1e_two_wide_lines"
shapes = [["Metal1", 0, 0, 1, 10], ["Metal1", 1.2, 0, 2.2, 10]]
violations = { "M1.e" = 1 }

[[case]]
name = "m1e_notch_between_wide_arms"
shapes = [["Metal1", 0, 0, 1, 10], ["Metal1", 1.2, 0, 2.2, 10], ["Metal1", 0, -1, 2.2, 0]]
violations = { "M1.e" = 1 }

[[case]]
name = "m1e_wide_line_alone"
shapes = [["Metal1", 0, 0, 1, 10], ["Metal1", 1, 4, 5, 4.2]]

# METAL2 TO METAL5, MN.E
[[case]]
name = "mne_space_under"
on = ["Metal2", "Metal3", "Metal4", "Metal5"]
shapes = [["metal", 0, 0, 1, 10], ["metal", 1.235, 0, 1.435, 10]]
violations = { "Mn.e" = 1 }

[[case]]
name = "mne_space_at"
on = ["Metal2", "Metal3", "Metal4", "Metal5"]
shapes = [["metal", 0, 0, 1, 10], ["metal", 1.24, 0, 1.44, 10]]

[[case]]
name = "mne_width_at"
on = ["Metal2", "Metal3", "Metal4", "Metal5"]
shapes = [["metal", 0, 0, 0.39, 10], ["metal", 0.61, 0, 0.81, 10]]

[[case]]
name = "mne_width_over"
on = ["Metal2", "Metal3", "Metal4", "Metal5"]
shapes = [["metal", 0, 0, 0.4, 10], ["metal", 0.62, 0, 0.82, 10]]
violations = { "Mn.e" = 1 }

[[case]]
name = "mne_run_at"
on = ["Metal2", "Metal3", "Metal4", "Metal5"]
shapes = [["metal", 0, 0, 1, 10], ["metal", 1.22, 9, 1.42, 11]]

[[case]]
name = "mne_run_over"
on = ["Metal2", "Metal3", "Metal4", "Metal5"]
shapes = [["metal", 0, 0, 1, 10], ["metal", 1.22, 8.99, 1.42, 11]]
violations = { "Mn.e" = 1 }

# 0.6 UM BESIDE LINES WIDER THAN 10 UM, M1.F AND MN.F
[[case]]
name = "mf_space_under"
on = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
shapes = [["metal", 0, 0, 12, 20], ["metal", 12.55, 0, 13.05, 20]]
violations = { "Mn.f" = 1 }

[[case]]
name = "mf_space_at"
on = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
shapes = [["metal", 0, 0, 12, 20], ["metal", 12.6, 0, 13.1, 20]]

[[case]]
name = "mf_width_at"
on = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
shapes = [["metal", 0, 0, 10, 20], ["metal", 10.5, 0, 11, 20]]

[[case]]
name = "mf_width_over"
on = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
shapes = [["metal", 0, 0, 10.01, 20], ["metal", 10.51, 0, 11.01, 20]]
violations = { "Mn.f" = 1 }

[[case]]
name = "mf_run_at"
on = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
shapes = [["metal", 0, 0, 12, 20], ["metal", 12.5, 10, 13, 25]]

[[case]]
name = "mf_run_over"
on = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
shapes = [["metal", 0, 0, 12, 20], ["metal", 12.5, 9.99, 13, 25]]
violations = { "Mn.f" = 1 }

# TOPMETAL2, TM2.BR
[[case]]
name = "tm2br_space_under"
shapes = [["TopMetal2", 0, 0, 6, 60], ["TopMetal2", 10.9, 0, 12.9, 60]]
violations = { "TM2.bR" = 1 }

[[case]]
name = "tm2br_space_at"
shapes = [["TopMetal2", 0, 0, 6, 60], ["TopMetal2", 11, 0, 13, 60]]

[[case]]
name = "tm2br_width_at"
shapes = [["TopMetal2", 0, 0, 5, 60], ["TopMetal2", 9, 0, 11, 60]]

[[case]]
name = "tm2br_width_over"
shapes = [["TopMetal2", 0, 0, 5.01, 60], ["TopMetal2", 9.01, 0, 11.01, 60]]
violations = { "TM2.bR" = 1 }

[[case]]
name = "tm2br_run_at"
shapes = [["TopMetal2", 0, 0, 6, 60], ["TopMetal2", 10, 10, 12, 70]]

[[case]]
name = "tm2br_run_over"
shapes = [["TopMetal2", 0, 0, 6, 60], ["TopMetal2", 10, 9.99, 12, 70]]
violations = { "TM2.bR" = 1 }
