# Row by row: an end cap at each end, the right one mirrored, a tap beside each end cap and taps
# in between at most MAX_TAP_PITCH apart. Each row has its own isolated p-well, so no row may
# lean on its neighbour's taps as OpenROAD's checkerboard does.
set endcap_master alder_endcap_1
set tap_master alder_tap_1
set max_tap_pitch 28.0

set block [ord::get_db_block]
set db [ord::get_db]
set dbu [$block getDbUnitsPerMicron]
set endcap [$db findMaster $endcap_master]
set tap [$db findMaster $tap_master]
if { $endcap == "NULL" || $tap == "NULL" } {
  utl::error FLW 1 "tapcell.tcl: $endcap_master or $tap_master is not in the loaded LEF"
}
set site_width [[[lindex [$block getRows] 0] getSite] getWidth]
set endcap_width [$endcap getWidth]
set tap_width [$tap getWidth]
set pitch [expr { int($max_tap_pitch * $dbu) }]

proc place { block master name x y orient } {
  set inst [odb::dbInst_create $block $master $name]
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
}

set count 0
foreach row [$block getRows] {
  set box [$row getBBox]
  set x0 [$box xMin]
  set x1 [$box xMax]
  set y [$box yMin]
  set mirrored [expr { [$row getOrient] == "MX" }]
  set left [expr { $mirrored ? "MX" : "R0" }]
  set right [expr { $mirrored ? "R180" : "MY" }]
  set name [$row getName]

  # END CAPS
  place $block $endcap "ENDCAP_${name}_LEFT" $x0 $y $left
  place $block $endcap "ENDCAP_${name}_RIGHT" [expr { $x1 - $endcap_width }] $y $right

  # TAPS, THE FIRST AND LAST BESIDE THE END CAPS
  set first [expr { $x0 + $endcap_width }]
  set last [expr { $x1 - $endcap_width - $tap_width }]
  set spans [expr { int(ceil(double($last - $first) / $pitch)) }]
  if { $spans < 1 } {
    set spans 1
  }
  for { set k 0 } { $k <= $spans } { incr k } {
    # round each tap down to the site grid, which keeps every gap within the pitch
    set x [expr { $first + (($last - $first) * $k / $spans - (($last - $first) * $k / $spans) % $site_width) }]
    if { $k == $spans } {
      set x $last
    }
    place $block $tap "TAP_${name}_$k" $x $y $left
    incr count
  }
}
utl::info FLW 2 "tapcell.tcl: [llength [$block getRows]] rows, $count taps, end caps at both ends of each row"
