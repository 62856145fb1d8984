rows = {"n": "XMN", "p": "XMP"}
function = {"Y": "!A"}
