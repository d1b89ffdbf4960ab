# Edges of A in the internal power case library, and the energy (pJ) that
# each should have at the point below. Every group of the library is a plane
# in slew and load, so the point, at the middle of both axes, takes the mean
# of its four corners. An edge of A moves X and, with B high, Y as well. The
# library gives each of X and Y the whole energy, which counts an edge that
# moves both twice.

cell = "case_fanout"
related_pin = "A"
slew = 0.55
loads = { X = 0.055, Y = 0.055 }

[[edge]]
name = "A moves X alone"
held = { B = 0 }
rise_energy = 0.017
fall_energy = 0.037
counted_twice = false

[[edge]]
name = "A moves X and Y"
held = { B = 1 }
rise_energy = 0.017
fall_energy = 0.037
counted_twice = true
