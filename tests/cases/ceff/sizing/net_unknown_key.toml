# a net entry with a key that the sweep does not know, which must fail
stub_um = 2.0
width_um = 0.17
sections = 24
candidates = [[0.75, 120.0]]
load_steps = [1.0]

[[net]]
name = "an"
input = "A"
tied = ["B"]
