rows = {"n": "XN1 XN10 XN9 XN11 XN12 XN2", "p": "XP1 XP5 XP6 XP8 XP7 XP2"}
function = {"X": "A ^ B"}
