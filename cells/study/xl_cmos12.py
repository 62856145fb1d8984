rows = {"n": "XN1 XN12 . XN11 XN9 XN10 XN2", "p": "XP6 XP8 XP7 XP5 . XP1 XP2"}
function = {"X": "A ^ B"}
