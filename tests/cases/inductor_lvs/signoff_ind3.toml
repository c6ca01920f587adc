kind = "analog"
kit = "ihp-sg13g2"
name = "study-inductor-lvs-$layout-$schematic"

[vars]
cell = "ind3_tank"
layout = "ind3_tank"
schematic = "ind3_tank"

[[cell]]
name = "$cell"
layout = "build/study/inductor_lvs/$layout.gds"
schematic = "tests/cases/inductor_lvs/$schematic.spice"
