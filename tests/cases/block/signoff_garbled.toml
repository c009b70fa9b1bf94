name = "wistick"

[library]
cells = ["wi_maj3_1", "wi_dlyflt_1"
