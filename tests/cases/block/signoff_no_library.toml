name = "wistick"

[[cell]]
name = "wi_maj3_1"
