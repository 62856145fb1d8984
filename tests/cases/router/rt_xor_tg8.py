rows = {"n": "XN2 XN1 . XN8 . XN6 .", "p": "XP2 XP1 . XP7 . XP5 ."}
function = {"X": "A ^ B"}
