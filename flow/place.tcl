# Lock the ling instances and their kit neighbours where flow/chain_block.py planned them
source $::env(BLOCK_PLACEMENT)

set block [ord::get_db_block]
set rows [lsort -integer -index 0 [lmap row [$block getRows] { list [lindex [$row getOrigin] 1] $row }]]

foreach entry $block_placement {
  lassign $entry name index site orientation
  if { $index >= [llength $rows] } {
    error "$name: the floorplan has [llength $rows] rows, the plan wants row $index"
  }
  set row [lindex $rows $index 1]
  if { [$row getOrient] ne $orientation } {
    error "$name: row $index is [$row getOrient], the plan wants $orientation"
  }
  set instance [$block findInst $name]
  if { $instance eq "NULL" } {
    error "$name: no such instance"
  }
  set sites [expr { [[$instance getMaster] getWidth] / [$row getSpacing] }]
  if { $site < 0 || $site + $sites > [$row getSiteCount] } {
    error "$name: sites $site to [expr { $site + $sites }] leave row $index of [$row getSiteCount] sites"
  }
  lassign [$row getOrigin] x y
  set x [expr { $x + $site * [$row getSpacing] }]
  place_inst -name $name -location [list [ord::dbu_to_microns $x] [ord::dbu_to_microns $y]] \
    -orientation $orientation -status LOCKED
}
puts "Locked [llength $block_placement] instances of the test block"
