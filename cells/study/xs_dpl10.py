rows = {"n": "XN6 . XN2 . XN8 XN1 XN10",
        "p": "XP1_0 XP2_1 XP2_0 . XP5_0 XP5_1 . XP9_1 . XP7_0 XP7_1 . XP1_1 XP9_0"}
function = {"X": "A ^ B"}
