rows = {"n": "XN1 . XN3 XN2", "p": "XP3 XP2 . XP1"}
function = {"X": "(A0 & !S) | (A1 & S)"}
