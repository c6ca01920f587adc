kind = "analog"
kit = "ihp-sg13g2"
name = "study-inductor-lvs-$extracted"

[vars]
extracted = "ind3_tank_extracted"

[[cell]]
name = "ind3_tank"
layout = "build/study/inductor_lvs/ind3_tank.gds"
schematic = "tests/cases/inductor_lvs/ind3_tank.spice"
extracted = "tests/cases/inductor_lvs/$extracted.spice"

[spice]
include = ["tests/cases/inductor_lvs/inductor3_standin.spice"]
