rows = {"n": "XN2 XN1 XN8 XN6 . XN10", "p": "XP5 XP7 XP2 . XP1 XP9"}
function = {"X": "A ^ B"}
