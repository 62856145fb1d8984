rows = {"n": ". XN12 XN3 XN5 XN6 XN4 . XN7 XN9 XN10 . XN8 XN11 . XN1 XN2",
        "p": "XP12 XP3 XP5 . XP6 XP4 XP7 XP9 . XP10 XP8 . XP11 . XP1 XP2"}
kind = "flop"
clock = "CLK"
# Q takes D at the rising edge of CLK
function = {"Q": "D"}
# the slave node S holds Q between clock edges
stored = ("S", "Q")
