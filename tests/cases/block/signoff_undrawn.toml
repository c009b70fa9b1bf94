name = "wistick"

[library]
cells = ["wi_detff_1"]

[[cell]]
name = "wi_detff_1"
layout = ""
