# Cells that the main job and CI rebuild on the committed index, the files that signoff's
# [[rebuilt]] pairs: every cell at the default corner, and one at a corner of other conditions
[[rebuild]]
corner = "typ_1p20V_25C"
cells = ["sg13g2_nand3_1", "sg13g2_nor2_2", "sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_mux2_1",
         "sg13g2_inv_8", "sg13g2_buf_1"]

[[rebuild]]
corner = "slow_1p08V_125C"
cells = ["sg13g2_nand3_1"]

# Sweeps that CI runs from the study, each at one slew (ns) and load (pF) of the study, with
# the transition table there: one two-input and one three-input transition of nand3_1, and one
# three-input transition of a21oi_1
[[mis]]
corner = "typ_1p20V_25C"
cell = "sg13g2_nand3_1"
transitions = ["111->001", "000->111"]
slew = 0.174
load = 0.039

[[mis]]
corner = "typ_1p20V_25C"
cell = "sg13g2_a21oi_1"
transitions = ["111->000"]
slew = 0.174
load = 0.039

# nand3_1 A to Y rise at the training grid's middle agreement point (633.4 ps, 44.81 fF),
# the first 300 dies and 4 reference decks of `make agreement`'s 600 and 8 there
[agreement]
dies = 300
decks = 4
points = [1]
edges = ["rise"]
