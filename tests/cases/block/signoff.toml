name = "wistick"

[library]
cells = ["wi_maj3_1", "wi_detff_1", "wi_dlyflt_1", "wi_tmrdet_1"]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "wi_maj3_1"
ports = "A B C Y VDD VSS"

[[cell]]
name = "wi_detff_1"
ports = "CLK D Q VDD VSS"
layout = ""

[[cell]]
name = "wi_dlyflt_1"
ports = "A Y VDD VSS"
layout = "build/gds/wi_dlyflt_1.gds"
