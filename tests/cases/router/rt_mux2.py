rows = {"n": "XN1 . XN2 . XN3", "p": "XP1 . XP2 . XP3"}
function = {"X": "(A0 & !S) | (A1 & S)"}
