# configuration for tests/test_datasheet.py: an amplifier drawn and extracted, a bias cell on its schematic
name = "case"
include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["amp", "bias"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "amp"
layout = "amp.gds"
extracted = "amp_extracted.spice"

[[bench]]
name = "chain"
deck = "tests/cases/datasheet/chain.sp"

[[bench]]
name = "bias"
deck = "tests/cases/datasheet/bias.sp"

[[spec]]
name = "bias_settle"
figure = "bias.settle_us"
max = 1
unit = "us"
about = "Bias settling"

[[spec]]
name = "offset"
figure = "bias.offset_mv"
max = 2
unit = "mV"
about = "Offset magnitude"

[[spec]]
name = "offset_range"
figure = "bias.offset_mv"
max = 2
unit = "mV"
at = {iref_scale = [0.9, 1.1]}
about = "Offset magnitude at both ends of IREF"

[[spec]]
name = "offset_mismatch"
figure = "bias.offset_mv"
max = 2
unit = "mV"
samples = 2
corners = ["slow", "fast"]
reason = "the offset spreads most at the extremes"
about = "Offset magnitude with mismatch at the extreme corners"

[[spec]]
name = "offset_mismatch_high"
figure = "bias.offset_mv"
max = 2
unit = "mV"
samples = 2
corners = ["fast"]
at = {iref_scale = [1.1]}
reason = "the offset spreads most with IREF high"
about = "Offset magnitude with mismatch, IREF high"
