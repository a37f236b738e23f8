# ----------------------------------------------------------------------------
# garbled.toml    library list without its closing bracket
# ----------------------------------------------------------------------------
[library]
cells     = ["usted_inv_1", "usted_nand2_1", "usted_xor2_1"
layout    = "build/gds/{cell}.gds"
