rows = {"n": "XN6 XN8 XN1 XN2 . XN10", "p": "XP5 XP7 XP2 XP1 . XP9"}
function = {"X": "A ^ B"}
