# Run the detailed router's pin-access analysis on the instances of one
# orientation of a placed or routed block, and list what it found for
# flow/pin_access.py to count.
#
# Every line is one record. Coordinates are in database units, instance
# locations in the block's frame, pin shapes in the master's frame, and access
# points relative to their instance's location, in the placed orientation.

read_db $::env(PIN_ACCESS_ODB)
set block [ord::get_db_block]
set orientation $::env(PIN_ACCESS_ORIENTATION)

# Keep one orientation only. The database keeps the points of each
# orientation apart, but neither the Tcl nor the Python interface gives that
# grouping, so each orientation is run alone. The rows hold one orientation
# each, so every instance kept has its row neighbours. Where
# PIN_ACCESS_MASTERS names masters, only their instances stay. Where
# PIN_ACCESS_FOCUS names a master, only its one instance and the instances
# that abut it in its row stay. The flow made every instance dont_touch,
# which this copy in memory lifts.
foreach net [$block getNets] {
  $net setDoNotTouch false
}
set masters_kept $::env(PIN_ACCESS_MASTERS)
set focus $::env(PIN_ACCESS_FOCUS)
set kept {}
if {$focus ne ""} {
  set found {}
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $focus && [$inst getOrient] eq $orientation} {
      lappend found $inst
    }
  }
  if {[llength $found] != 1} {
    error "pin access: $focus has [llength $found] instances in $orientation, not one"
  }
  set box [[lindex $found 0] getBBox]
  foreach inst [$block getInsts] {
    set other [$inst getBBox]
    if {[$other yMin] == [$box yMin] && [$inst getOrient] eq $orientation &&
        ([$other xMax] == [$box xMin] || [$other xMin] == [$box xMax] || $inst eq [lindex $found 0])} {
      lappend kept [$inst getName]
    }
  }
}
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  set drop [expr {[$inst getOrient] ne $orientation}]
  if {$masters_kept ne "" && [lsearch -exact $masters_kept $master] < 0} {
    set drop 1
  }
  if {$focus ne "" && [lsearch -exact $kept [$inst getName]] < 0} {
    set drop 1
  }
  if {$drop} {
    $inst setDoNotTouch false
    odb::dbInst_destroy $inst
  }
}

# Replace the block's tracks where PIN_ACCESS_TRACKS names a track file
if {$::env(PIN_ACCESS_TRACKS) ne ""} {
  foreach grid [$block getTrackGrids] {
    odb::dbTrackGrid_destroy $grid
  }
  source $::env(PIN_ACCESS_TRACKS)
}

# the flow's routing layers, as ORFS sets them for this platform
set_routing_layers -signal Metal2-Metal5

set arguments {}
if {$::env(PIN_ACCESS_MIN_POINTS) > 0} {
  lappend arguments -min_access_points $::env(PIN_ACCESS_MIN_POINTS)
}

set origins {}
foreach inst [$block getInsts] {
  dict set origins [$inst getName] [$inst getLocation]
}

# One run per shift: name, dx, dy in um. A shift moves every instance kept by
# whole sites or rows, so that the same cells meet the tracks at another phase.
set units [$block getDbUnitsPerMicron]
foreach {name dx dy} $::env(PIN_ACCESS_SHIFTS) {
  foreach inst [$block getInsts] {
    lassign [dict get $origins [$inst getName]] x y
    $inst setPlacementStatus PLACED
    $inst setLocation [expr {$x + round($dx * $units)}] [expr {$y + round($dy * $units)}]
  }

  # The routed database still holds the flow's own points, and each run
  # holds those of the one before, which pin_access would add to. Start from
  # none.
  foreach point [$block getAccessPoints] {
    odb::dbAccessPoint_destroy $point
  }
  pin_access {*}$arguments

  set out [open [file join $::env(PIN_ACCESS_FOLDER) $name.txt] w]
  puts $out "units $units"
  puts $out "orientation $orientation"

  # track grids
  foreach grid [$block getTrackGrids] {
    set layer [[$grid getTechLayer] getName]
    for {set i 0} {$i < [$grid getNumGridPatternsX]} {incr i} {
      puts $out "track $layer X [join [$grid getGridPatternX $i]]"
    }
    for {set i 0} {$i < [$grid getNumGridPatternsY]} {incr i} {
      puts $out "track $layer Y [join [$grid getGridPatternY $i]]"
    }
  }

  # instances and the masters they use
  set masters {}
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set location [$inst getLocation]
    puts $out "instance [$inst getName] [$master getName] [$inst getOrient] [lindex $location 0] [lindex $location 1] [$inst getPinAccessIdx]"
    dict set masters [$master getName] $master
  }

  # signal pin shapes of every master
  dict for {master_name master} $masters {
    puts $out "master $master_name [$master getWidth] [$master getHeight]"
    foreach mterm [$master getMTerms] {
      if {[$mterm getSigType] ne "SIGNAL"} {
        continue
      }
      foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
          set layer [$box getTechLayer]
          if {$layer eq "NULL"} {
            continue
          }
          puts $out "shape $master_name [$mterm getName] [$layer getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
        }
      }
    }
  }

  # access points
  set count 0
  foreach point [$block getAccessPoints] {
    set mpin [$point getMPin]
    if {$mpin eq "NULL"} {
      continue
    }
    set location [$point getPoint]
    puts $out "point [[$mpin getMaster] getName] [[$mpin getMTerm] getName] [lindex $location 0] [lindex $location 1] [[$point getLayer] getName] [$point hasAccess UP]"
    incr count
  }

  puts $out "end $count"
  close $out
}
