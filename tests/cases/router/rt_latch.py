rows = {"n": "XN1 XN6 . . XN2 XN4 XN5 XN3", "p": "XP1 XP5 XP4 XP2 . . XP6 XP3"}
function = {"Q": "latch(D, GATE)"}
