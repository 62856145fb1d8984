rows = {"n": "XN1 XN2", "p": "XP1 XP2"}
function = {"Y": "!(A & B)"}
