# one candidate at one load, for the sweep's own test
stub_um = 2.0
width_um = 0.17
sections = 24
candidates = [[0.75, 120.0]]
load_steps = [1.0]

# and the short net, at the same conditions
[[net]]
name = "an"
input = "A"
