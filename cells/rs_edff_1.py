# segments left to right: ERR latch with its enable, delay line, shadow latch, comparator, slave with the clock
# buffers and Q, master with the D inverter; each is routed on its own and the nets between them run on met1 trunks
rows = {"n": ". XN55 XN53 . . XN58 XN52 XN51 . XN57 XN56 XN54 . . | "
             ". XN31 XN21 . XN24 XN25 XN27 . . XN30 | "
             ". . XN32 XN34 . XN35 XN33 . | "
             ". . XN50 XN41 . XN48 XN46 . . XN42 . . | "
             ". XN11 . XN8 XN2 . . . XN1 . . XN10 XN9 XN7 . . | "
             ". XN4 XN6 XN5 XN3 . XN12",
        "p": "XP58 . XP53 XP55 . . XP52 XP51 XP57 . . XP56 XP54 . | "
             ". XP31 XP22 XP21 . XP24 XP28 XP27 . XP30 | "
             ". . . XP32 XP34 XP35 XP33 . | "
             ". . XP49 XP41 . . XP42 XP47 . . XP45 . | "
             ". XP11 . . XP2 XP8 . . XP1 XP10 . . . XP9 XP7 . | "
             ". XP4 XP6 . XP5 XP3 XP12"}
trunks = {"EQ": 1, "SB": 1, "CLKN": 2, "D1": 5, "CLKDN": 5, "HB": 5, "CLKP": 5, "CLKD": 6, "MB": 6, "DN": 7}
kind = "edff"
clock = "CLK"
# Q takes D at the rising edge of CLK; ERR is high for a cycle after D changed inside the detection window
function = {"Q": "D"}
# the slave node S holds Q between clock edges
stored = ("S", "Q")
error = "ERR"
