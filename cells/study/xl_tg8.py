rows = {"n": "XN2 XN1 XN8 . XN6", "p": "XP5 . XP2 XP1 XP7"}
function = {"X": "A ^ B"}
