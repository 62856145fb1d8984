# the pair of split columns stays side by side; without the two empty gate columns on the left and
# one on the right the router misses nets ("XN1 XN2" alone, ". XN1 XN2 .", "XN1 XN2 .")
rows = {"n": ". . XN1 XN2 .", "p": ". . XP1 XP2 ."}
function = {"X": "(S & A0) | (!S & A1)"}
