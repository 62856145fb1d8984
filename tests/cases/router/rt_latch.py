rows = {"n": "XN1 XN5 XN4 . . XN2 . XN3 XN6", "p": "XP1 XP5 XP4 . . XP2 . XP3 XP6"}
function = {"Q": "latch(D, GATE)"}
