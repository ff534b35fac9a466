# Rings declared for the enclosure test cells

[[cell]]
name = "ptap_nfet"
ring = "ptap"

[[cell]]
name = "nwell_pfet"
ring = "nwell"

[[cell]]
name = "ring_alone"
ring = "ptap"

[[cell]]
name = "mixed_rings"
ring = "ptap"

# an entry that names no ring
[[cell]]
name = "no_ring_entry"

# an entry with a ring kind that does not exist
[[cell]]
name = "bad_kind_entry"
ring = "moat"
