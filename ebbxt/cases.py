QUIET = "quiet"
# neighbours' far-node edge against the victim's: 1 the same, -1 the opposite
SWITCHING = {"in_phase": 1, "out_of_phase": -1}
CASES = (QUIET, *SWITCHING)
# the victim alone with every coupling grounded at 1 x, the circuit that OpenSTA times
GROUNDED = "grounded"
