rows = {"n": "XN10 XN1 XN8 XN6 . XN2 .", "p": "XP9 XP1 . XP2 XP7 . XP5"}
function = {"X": "A ^ B"}
