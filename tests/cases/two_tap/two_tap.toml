# two-tap test cell, kept out of signoff/ so that CI does not run it
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["two_tap"]
schematic = "tests/cases/two_tap/{cell}.spice"
layout = "build/two_tap/{cell}.gds"
