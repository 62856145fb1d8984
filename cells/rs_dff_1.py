rows = {"n": "XN8 XN2 . XN1 . . XN11 XN10 XN9 XN7 . XN4 XN6 XN5 XN3 . XN12",
        "p": "XP8 XP2 . XP1 . . XP11 XP10 . XP9 XP7 XP4 XP6 . XP5 XP3 XP12"}
kind = "flop"
clock = "CLK"
# Q takes D at the rising edge of CLK
function = {"Q": "D"}
# the slave node S holds Q between clock edges
stored = ("S", "Q")
