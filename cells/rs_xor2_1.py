rows = {"n": "XN2 XN1 XN8 . . XN6 . . . XN10",
        "p": "XP2_0 XP7_0 XP5_0 XP5_1 XP7_1 XP2_1 XP1_0 XP1_1 XP9_0 XP9_1"}
function = {"X": "A ^ B"}
