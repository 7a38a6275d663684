kind = "models"

[[spec]]
name = "core_node"
figure = "core_node.vcore_max_v"
max = 1.0
unit = "V"
about = "highest core node"

[[spec]]
name = "inl_yield"
figure = "model.inl_yield_pct"
min = 99
unit = "%"
about = "share of model samples with |INL| at most 0.5 LSB"
stretch = true
