rows = {"n": ". XN8 XN2 . XN11 XN1 . XN10 XN9 XN7 . XN4 XN6 XN5 XN3 .",
        "p": "XP11 . XP2 XP8 . XP1 XP10 . . XP9 XP7 XP4 XP6 . XP5 XP3"}
kind = "flop"
clock = "CLK"
# Q takes D at the rising edge of CLK
function = {"Q": "D"}
