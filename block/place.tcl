# ----------------------------------------------------------------------------
# place.tcl    fixed placement of the phase chains
# ----------------------------------------------------------------------------
# Each cell's chain is laid out in a row of its own, abutted unless the cell's
# width shares a factor with the number of track phases, in which case free
# sites are left between instances so that the chain still meets every phase.
# The instances are FIRM, so the placers leave them where they are.

proc gcd { first second } {
  while { $second != 0 } {
    lassign [list $second [expr { $first % $second }]] first second
  }
  return $first
}

proc row_bottom { row } {
  return [lindex [$row getOrigin] 1]
}

proc by_row_height { first second } {
  return [expr { [row_bottom $first] - [row_bottom $second] }]
}

set block [ord::get_db_block]
set cells $::env(USTED_CELLS)
set rows [lsort -command by_row_height [$block getRows]]

# track phases
set site_width [[[lindex $rows 0] getSite] getWidth]
set tracks [$block findTrackGrid [[ord::get_db_tech] findLayer Metal2]]
set pitch [lindex [$tracks getGridPatternX 0] 2]
set phases [expr { $pitch / [gcd $pitch $site_width] }]

if { [llength $rows] < [llength $cells] + 2 } {
  utl::error FLW 901 "[llength $rows] rows cannot hold [llength $cells] chains\
    with a free row above and below"
}

# chains by master
foreach cell $cells {
  set chain($cell) {}
}
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { [info exists chain($master)] } {
    lappend chain($master) [$inst getName]
  }
}

# one row per chain, in the middle of the core
set row_index [expr { ([llength $rows] - [llength $cells]) / 2 }]
foreach cell $cells {
  set names [lsort -dictionary $chain($cell)]
  if { [llength $names] == 0 } {
    utl::error FLW 902 "the netlist has no instance of $cell"
  }

  set row [lindex $rows $row_index]
  set row_sites [$row getSiteCount]
  set x0 [lindex [$row getOrigin] 0]
  set y0 [row_bottom $row]

  set width [expr { [[[$block findInst [lindex $names 0]] getMaster] getWidth] / $site_width }]
  set step $width
  while { [gcd $step $phases] != 1 } {
    incr step
  }
  set used [expr { [llength $names] * $step - ($step - $width) }]
  if { $used > $row_sites } {
    utl::error FLW 903 "the $cell chain needs $used sites, its row has $row_sites"
  }

  set x [expr { $x0 + (($row_sites - $used) / 2) * $site_width }]
  foreach name $names {
    set inst [$block findInst $name]
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y0
    $inst setPlacementStatus FIRM
    incr x [expr { $step * $site_width }]
  }

  utl::info FLW 904 "placed [llength $names] $cell in row [$row getName], one per $step sites"
  incr row_index
}
