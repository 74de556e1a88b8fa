# Cross-quad variants that tests/quad_variants.test draws into build/quad_variants
include = "signoff/primitives.limits.toml"

[library]
cells = ["quad_pfet", "quad_long", "quad_wide", "quad_tall", "quad_no_dummies", "quad_outer_pairs",
    "quad_pfet_no_dummies", "quad_pfet_outer_pairs", "quad_eight_outer_pairs", "quad_eight_no_dummies",
    "quad_eight_mixed"]
layout = "build/quad_variants/mag/{cell}.mag"
schematic = "tests/cases/{cell}.spice"
