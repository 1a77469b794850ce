# Metal3 tracks left for signals in every row of the routed block. A track is
# blocked where a supply, clock or cell shape on Metal3 lies closer than the
# spacing rule to a minimum-width wire on it.

proc metal3_shapes {block} {
  set shapes {}
  foreach net [$block getNets] {
    if {![$net isSpecial]} { continue }
    foreach wire [$net getSWires] {
      foreach box [$wire getWires] {
        if {[$box isVia] || [[$box getTechLayer] getName] ne "Metal3"} { continue }
        lappend shapes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
      }
    }
  }
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set bbox [$inst getBBox]
    set x0 [$bbox xMin]
    set y0 [$bbox yMin]
    set width [$master getWidth]
    set height [$master getHeight]
    set orient [$inst getOrient]
    set boxes [$master getObstructions]
    foreach mterm [$master getMTerms] {
      foreach mpin [$mterm getMPins] {
        lappend boxes {*}[$mpin getGeometry]
      }
    }
    foreach box $boxes {
      if {[$box getTechLayer] eq "NULL" || [[$box getTechLayer] getName] ne "Metal3"} { continue }
      set left [$box xMin]
      set right [$box xMax]
      set low [$box yMin]
      set high [$box yMax]
      if {$orient in {MY R180}} {
        lassign [list [expr {$width - $right}] [expr {$width - $left}]] left right
      }
      if {$orient in {MX R180}} {
        lassign [list [expr {$height - $high}] [expr {$height - $low}]] low high
      }
      lappend shapes [list [expr {$x0 + $left}] [expr {$y0 + $low}] [expr {$x0 + $right}] [expr {$y0 + $high}]]
    }
  }
  return $shapes
}

# Length of the span [low, high] that no interval covers
proc uncovered {low high intervals} {
  set free 0
  set at $low
  foreach interval [lsort -integer -index 0 $intervals] {
    lassign $interval start end
    if {$end <= $at} { continue }
    if {$start >= $high} { break }
    if {$start > $at} { incr free [expr {$start - $at}] }
    set at $end
  }
  if {$at < $high} { incr free [expr {$high - $at}] }
  return $free
}

proc metal3_room {block path} {
  set tech [[ord::get_db] getTech]
  set dbu [$block getDefUnits]
  set layer [$tech findLayer Metal3]
  set pitch [expr {round(0.42 * $dbu)}]
  set half [expr {[$layer getWidth] / 2}]
  set narrow [expr {round(0.21 * $dbu)}]
  set wide [expr {round(0.24 * $dbu)}]
  set wide_from [expr {round(0.39 * $dbu)}]
  set shapes [metal3_shapes $block]

  set out [open $path w]
  puts $out [format "%-4s %-6s %-9s %-10s %-10s %-10s" row orient height "whole row" "kit cells" "Boost cells"]
  set summary {}
  set index 0
  foreach row [$block getRows] {
    set box [$row getBBox]
    set left [$box xMin]
    set right [$box xMax]
    set bottom [$box yMin]
    set top [$box yMax]
    set flipped [expr {[$row getOrient] eq "MX"}]

    # cell spans of the row by kind
    set kit {}
    set boost {}
    foreach inst [$block getInsts] {
      set cell [$inst getBBox]
      if {[$cell yMin] != $bottom} { continue }
      set span [list [$cell xMin] [$cell xMax]]
      if {[string match boost_* [[$inst getMaster] getName]]} {
        lappend boost $span
      } else {
        lappend kit $span
      }
    }

    set counts {0 0 0}
    for {set track 0} {$track < 9} {incr track} {
      set y [expr {$bottom + $track * $pitch}]
      set blocked {}
      foreach shape $shapes {
        lassign $shape x0 y0 x1 y1
        set space [expr {$y1 - $y0 >= $wide_from ? $wide : $narrow}]
        if {$y0 - $space < $y + $half && $y1 + $space > $y - $half} {
          lappend blocked [list [expr {$x0 - $space}] [expr {$x1 + $space}]]
        }
      }
      set free_row [expr {[uncovered $left $right $blocked] == $right - $left}]
      set free_kit 1
      foreach span $kit {
        lassign $span x0 x1
        if {[uncovered $x0 $x1 $blocked] != $x1 - $x0} { set free_kit 0 }
      }
      set free_boost 1
      foreach span $boost {
        lassign $span x0 x1
        if {[uncovered $x0 $x1 $blocked] != $x1 - $x0} { set free_boost 0 }
      }
      set height [expr {double($flipped ? $top - $y : $y - $bottom) / $dbu}]
      set words {}
      foreach flag [list $free_row $free_kit $free_boost] position {0 1 2} {
        lappend words [expr {$flag ? "free" : "blocked"}]
        lset counts $position [expr {[lindex $counts $position] + $flag}]
      }
      puts $out [format "%-4d %-6s %-9.2f %-10s %-10s %-10s" $index [$row getOrient] $height {*}$words]
    }
    lappend summary [list $index {*}$counts [llength $kit] [llength $boost]]
    incr index
  }
  puts $out ""
  foreach line $summary {
    lassign $line row whole over_kit over_boost kit boost
    set text [format "metal3 room: row %d, %d of 9 tracks free along the whole row, %d over its %d kit cells, %d over its %d Boost cells" \
      $row $whole $over_kit $kit $over_boost $boost]
    puts $out $text
    puts $text
  }
  close $out
}
