rows = {"n": "XN8 XN6 XN5 XN3 . XN2 XN1 . XN4 XN7 XN9 . XN10 XN11", "p": "XP11 . XP3 XP5 XP6 XP2 . XP1 XP4 . XP7 XP9 XP10 XP8"}
function = {"Q": "dff(D, CLK)"}
