kit = "sky130"
grid = 0.005

[site
name = "rs_site"
