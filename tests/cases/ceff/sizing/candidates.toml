# Candidates of the shielded route y_drv: a met1 stub of 2 um, a li1 resistor of the given resistance at the
# nominal sheet resistance as a ladder of sections, and a capacitance at the far end. The first is the
# architecture's first candidate.
stub_um = 2.0
width_um = 0.17
sections = 24

# resistance in kOhm at tt, far-end capacitance in fF
candidates = [[0.75, 120.0], [0.5, 120.0], [1.0, 120.0], [0.75, 60.0], [0.75, 240.0], [1.5, 60.0]]

# external loads on Y, as multiples of sm_buf_8's first load index; the sweep keeps every load up to the first
# at which the far end's slew reaches the library's default_max_transition
load_steps = [1.0, 4.0, 16.0, 64.0, 256.0, 1024.0, 4096.0]

# the other routed nets, driven by their own cells at the same corners, edges and input slews into their sinks'
# pin capacitances; the driver's other inputs are tied so that the swept input controls its output
[[net]]
name = "an"
input = "A"

[[net]]
name = "m"
input = "A0"
low = ["S", "A1"]
