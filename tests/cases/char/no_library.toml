# ----------------------------------------------------------------------------
# no_library.toml    configuration without a [library] table
# ----------------------------------------------------------------------------
[[corner]]
name = "tt"
lib  = ["lib/usted_tt_1p20V_25C.lib"]
