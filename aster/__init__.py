"""aster-rail: flow scripts, benches and the specification gate.

Data flows one way: params/ -> Rust generator -> build/<design>/ ->
DRC, LVS, extraction -> ngspice benches -> results -> gate.
"""
