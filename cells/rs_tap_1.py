kind = "tap"
