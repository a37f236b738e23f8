# ----------------------------------------------------------------------------
# place.tcl    fixed placement of the phase chains
# ----------------------------------------------------------------------------
# Each cell's chain is laid out in a row of its own, abutted unless the cell's
# width shares a factor with the number of track phases, in which case free
# sites are left between instances so that the chain still meets every phase.
# A chain too long for one row (the TED latch) takes several. The instances
# are FIRM, so the placers leave them where they are.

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

# rows each chain takes: one, or more where its cells do not fit in one row
proc chain_rows { count width row_sites phases } {
  set step $width
  while { [gcd $step $phases] != 1 } {
    incr step
  }
  if { $count * $step - ($step - $width) <= $row_sites } {
    return [list 1 $step $count]
  }
  set step $width
  while { $step % $phases != 1 } {
    incr step
  }
  set per_row [expr { ($row_sites - $width) / $step + 1 }]
  set needed [expr { ($count + $per_row - 1) / $per_row }]
  while { ($per_row - 1) * $step + $width + ($needed - 1) * $per_row > $row_sites && $per_row > 1 } {
    incr per_row -1
    set needed [expr { ($count + $per_row - 1) / $per_row }]
  }
  return [list $needed $step $per_row]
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

# rows needed
set row_sites [[lindex $rows 0] getSiteCount]
set layout {}
set total 0
foreach cell $cells {
  set names [lsort -dictionary $chain($cell)]
  if { [llength $names] == 0 } {
    utl::error FLW 902 "the netlist has no instance of $cell"
  }
  set width [expr { [[[$block findInst [lindex $names 0]] getMaster] getWidth] / $site_width }]
  lassign [chain_rows [llength $names] $width $row_sites $phases] needed step per_row
  lappend layout [list $cell $names $width $needed $step $per_row]
  incr total $needed
}
if { [llength $rows] < $total + 2 } {
  utl::error FLW 901 "[llength $rows] rows cannot hold $total rows of chains\
    with a free row above and below"
}

# A chain on one row steps by a site count prime to the phase count. A chain
# on several rows steps by one more than a multiple of it and starts each
# row as many sites further right as the rows above hold cells, so that its
# cells still meet every phase once.
set row_index [expr { ([llength $rows] - $total) / 2 }]
foreach entry $layout {
  lassign $entry cell names width needed step per_row
  set used [expr { ($per_row - 1) * $step + $width + ($needed - 1) * $per_row }]
  if { $used > $row_sites } {
    utl::error FLW 903 "the $cell chain needs $used sites, its row has $row_sites"
  }
  set k 0
  foreach name $names {
    set row [lindex $rows [expr { $row_index + $k / $per_row }]]
    set x0 [lindex [$row getOrigin] 0]
    set sites [expr { ($row_sites - $used) / 2 + ($k % $per_row) * $step + ($k / $per_row) * $per_row }]
    set inst [$block findInst $name]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr { $x0 + $sites * $site_width }] [row_bottom $row]
    $inst setPlacementStatus FIRM
    incr k
  }
  utl::info FLW 904 "placed [llength $names] $cell in $needed row(s) from\
    [[lindex $rows $row_index] getName], one per $step sites"
  incr row_index $needed
}
