include = "tests/cases/crossings_limits.toml"

[library]
cells = ["lna_core", "comparator"]
schematic = "build/{cell}.spice"

[spice]
options = "reltol=1e-4"
init = ["set num_threads=1"]

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "comparator"
deck = "benches/comparator.sp"

[[bench]]
name = "trim"
command = "tclsh benches/trim.tcl"
cell = [
    "lna_core",  # spread over lines
    "comparator",
]
minutes = 10

# own rows
[[spec]]
name = "systematic_offset"
figure = "ac.systematic_offset_mv"
max = 3.5
unit = "mV"

[[fault]]
patch = "tests/faults/none.patch"
fails = "spec:bandwidth"
