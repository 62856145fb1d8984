rows = {"n": "XN6 XN1 XN2 XN5 XN4 XN3", "p": "XP6 XP1 XP2 XP5 XP4 XP3"}
function = {"X": "(A & B) | (C & (A | B))"}
