# ----------------------------------------------------------------------------
# protect.tcl    keep the resizer off the phase chains
# ----------------------------------------------------------------------------
# Run after the grid script, because global_connect skips do-not-touch
# instances and would leave their supply pins open.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  if { [lsearch -exact $::env(USTED_CELLS) [[$inst getMaster] getName]] >= 0 } {
    $inst setDoNotTouch 1
  }
}
