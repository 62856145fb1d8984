# the pair of split columns stays side by side with one empty gate column on either side; without
# them the cell is too narrow for its five pins ("XN1 XN2")
rows = {"n": ". XN1 XN2 .", "p": ". XP1 XP2 ."}
function = {"X": "(S & A0) | (!S & A1)"}
