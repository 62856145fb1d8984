rows = {"n": "XN1 . | . . XN2", "p": "XP1 . | . . XP2"}
trunks = {"MID": 2}
function = {"X": "A"}
