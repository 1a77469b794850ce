# SETTINGS
proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $default
}

set netlist [setting BLOCK_NETLIST flow/block/ring.v]
set top [setting BLOCK_TOP boost_ring]
set out [setting BLOCK_OUT build/block]
set rows [setting BLOCK_ROWS 6]
set sites [setting BLOCK_SITES 90]
set strap_pitch [setting BLOCK_STRAP_PITCH 76.8]
set tap_master boost_vctap_1

set site_width 0.48
set row_height 3.78
set margin_x 4.80
set margin_y 3.78

# Boost rails from each row's VSS edge: net, height, width
set boost_rails {
  {VSSP 0.00 0.62}
  {phi 1.26 0.22}
  {phib 2.52 0.22}
  {VDDP 3.78 0.62}
}

# Metal4 straps: net, centre from the column's left edge, width. The V_C
# landings move to the tap cell's own when its LEF is read.
set strap_width 0.44
set straps {
  {VSSP 0.72}
  {VDDP 1.68}
  {phi 2.64}
  {phib 3.60}
}

# LIBRARIES
set start [clock milliseconds]
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
read_lef $kit/sg13g2_tech.lef
read_lef $kit/sg13g2_stdcell.lef
foreach lef [lsort [glob lef/*.lef]] {
  read_lef $lef
}

read_verilog $netlist
link_design $top

set db [ord::get_db]
set tech [$db getTech]
set block [ord::get_db_block]
set dbu [$block getDefUnits]
proc dbu {microns} { return [expr {round($microns * $::dbu)}] }
proc um {units} { return [expr {double($units) / $::dbu}] }
proc lap {step} {
  set now [clock milliseconds]
  puts [format "block step %-10s %7.1f s" $step [expr {($now - $::start) / 1000.0}]]
  set ::start $now
}

# FLOORPLAN
set core_x0 $margin_x
set core_y0 $margin_y
set core_x1 [expr {$core_x0 + $sites * $site_width}]
set core_y1 [expr {$core_y0 + $rows * $row_height}]
set die_x1 [expr {$core_x1 + $margin_x}]
set die_y1 [expr {$core_y1 + $margin_y}]
initialize_floorplan -site CoreSite \
  -die_area [list 0 0 $die_x1 $die_y1] \
  -core_area [list $core_x0 $core_y0 $core_x1 $core_y1]

# Metal3 tracks on the 0.42 um grid that each row's rails and clock tracks
# were drawn on; the core starts on it (3.78 um is nine tracks).
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42

# SUPPLIES
foreach {net use} {VDD POWER VSS GROUND VDDP POWER VSSP GROUND phi CLOCK phib CLOCK} {
  set found [$block findNet $net]
  if {$found eq "NULL"} {
    set found [odb::dbNet_create $block $net]
  }
  $found setSpecial
  $found setSigType $use
  set term [$block findBTerm $net]
  if {$term ne "NULL"} {
    $term setSigType $use
  }
}
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDDP -pin_pattern {^VDDP$} -power
add_global_connection -net VSSP -pin_pattern {^VSSP$} -ground
global_connect
foreach net {phi phib} {
  foreach iterm [[$block findNet $net] getITerms] {
    $iterm setSpecial
  }
}

# PHASE CHECK
# The netlist was checked before this run, and the database is checked again
# here so that a net renamed on the way in cannot pass.
set wrong 0
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  set phi [$inst findITerm PHI]
  set phib [$inst findITerm PHIB]
  if {$phi eq "NULL" || $phib eq "NULL"} {
    continue
  }
  set want [expr {[string match *_r $master] ? {phib phi} : {phi phib}}]
  foreach iterm [list $phi $phib] expected $want {
    set net [$iterm getNet]
    set name [expr {$net eq "NULL" ? "nothing" : [$net getName]}]
    if {$name ne $expected} {
      puts "phase check: [$inst getName] ($master) has [[$iterm getMTerm] getName] on $name, not $expected"
      incr wrong
    }
  }
}
if {$wrong} {
  puts "phase check: FAIL, $wrong clock pins on the wrong net"
  exit 1
}
puts "phase check: every clock pin sits on its master's net"
lap floorplan

# TAP CELLS
# Each tap goes under a strap column, filling the columns row by row from the
# bottom. Its Metal4 landings then set where the V_C straps run.
set tap [$db findMaster $tap_master]
if {$tap ne "NULL"} {
  foreach mterm [$tap getMTerms] {
    set name [$mterm getName]
    foreach mpin [$mterm getMPins] {
      foreach box [$mpin getGeometry] {
        if {[[$box getTechLayer] getName] eq "Metal4" && [lsearch -index 0 $straps $name] >= 0} {
          set index [lsearch -index 0 $straps $name]
          lset straps $index [list $name [um [expr {([$box xMin] + [$box xMax]) / 2}]]]
          set strap_width [um [expr {[$box xMax] - [$box xMin]}]]
        }
      }
    }
  }
}
# The clock straps of a column move out past the tap's wide landings, on the
# Metal4 track grid, keeping the wide-metal spacing (M4.e) to them.
if {$tap ne "NULL"} {
  set vddp [lindex [lsearch -index 0 -inline $straps VDDP] 1]
  set step [expr {3 * $site_width}]
  lset straps [lsearch -index 0 $straps phi] [list phi [expr {$vddp + $step}]]
  lset straps [lsearch -index 0 $straps phib] [list phib [expr {$vddp + 2 * $step}]]
}

set columns {}
set reach [expr {[lindex [lsort -real [lmap strap $straps {lindex $strap 1}]] end] + $strap_width}]
for {set x $core_x0} {$x + $reach <= $core_x1} {set x [expr {$x + $strap_pitch}]} {
  lappend columns [expr {round($x / $site_width) * $site_width}]
}

set centres [lsort -real [lmap strap $straps {lindex $strap 1}]]
foreach left [lrange $centres 0 end-1] right [lrange $centres 1 end] {
  if {$right - $left < $strap_width + 0.21} {
    puts "block: straps at [format %.3f $left] and [format %.3f $right] um in a column are closer than their width and spacing"
    exit 1
  }
}

set slots {}
set row_list [$block getRows]
foreach row $row_list {
  foreach x $columns {
    lappend slots [list $x [um [lindex [$row getOrigin] 1]] [$row getOrient]]
  }
}
set taps {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq $tap_master} {
    lappend taps [$inst getName]
  }
}
set taps [lsort $taps]
if {[llength $taps] > [llength $slots]} {
  puts "block: [llength $taps] taps for [llength $slots] strap places"
  exit 1
}
foreach name $taps slot [lrange $slots 0 [expr {[llength $taps] - 1}]] {
  lassign $slot x y orient
  place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
}

# POWER GRID
# Metal1 followpins for VDD and VSS, joined by a Metal1 and Metal2 ring.
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins {Metal2}
add_pdn_ring -grid core -layers {Metal1 Metal2} -widths 1.0 -spacings 0.6 -core_offsets 1.0
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal2}
pdngen

# Boost rails on Metal3 at the cells' heights above each row's VSS edge, so a
# flipped row has them mirrored while the nets stay on their tracks.
proc special_wire {net} {
  set wires [$net getSWires]
  if {[llength $wires]} { return [lindex $wires 0] }
  return [odb::dbSWire_create $net ROUTED]
}
set metal3 [$tech findLayer Metal3]
set metal4 [$tech findLayer Metal4]
set via3 [$tech findVia Via3_XY]
set drawn {}
set rail_y {}
foreach row $row_list {
  set y0 [um [lindex [$row getOrigin] 1]]
  set flipped [expr {[$row getOrient] eq "MX"}]
  foreach rail $boost_rails {
    lassign $rail name height width
    set y [expr {$flipped ? $y0 + $row_height - $height : $y0 + $height}]
    set key "$name [format %.3f $y]"
    if {[dict exists $drawn $key]} { continue }
    dict set drawn $key 1
    lappend rail_y [list $name $y $width]
    set half [expr {$width / 2}]
    odb::dbSBox_create [special_wire [$block findNet $name]] $metal3 \
      [dbu $core_x0] [dbu [expr {$y - $half}]] [dbu $core_x1] [dbu [expr {$y + $half}]] STRIPE
  }
}

# Metal4 straps from the lowest rail to the top of the die, with Via3 where a
# strap crosses its own net's rail; two cuts on the wide V_C rails.
set strap_bottom [expr {$core_y0 - 0.31}]
foreach x $columns {
  foreach strap $straps {
    lassign $strap name offset
    set cx [expr {$x + $offset}]
    set half [expr {$strap_width / 2}]
    set wire [special_wire [$block findNet $name]]
    odb::dbSBox_create $wire $metal4 [dbu [expr {$cx - $half}]] [dbu $strap_bottom] \
      [dbu [expr {$cx + $half}]] [dbu $die_y1] STRIPE
    foreach rail $rail_y {
      lassign $rail net y width
      if {$net ne $name} { continue }
      set cuts [expr {$width > 0.5 ? [list [expr {$y - 0.205}] [expr {$y + 0.205}]] : [list $y]}]
      foreach cut $cuts {
        odb::dbSBox_create $wire $via3 [dbu $cx] [dbu $cut] STRIPE
      }
    }
  }
}

# Pins of the Boost nets at the top end of the first column's straps
foreach strap $straps {
  lassign $strap name offset
  set cx [expr {[lindex $columns 0] + $offset}]
  set half [expr {$strap_width / 2}]
  set net [$block findNet $name]
  set term [$block findBTerm $name]
  if {$term eq "NULL"} {
    set term [odb::dbBTerm_create $net $name]
  }
  $term setIoType [expr {$name in {phi phib} ? "INPUT" : "INOUT"}]
  set pin [odb::dbBPin_create $term]
  odb::dbBox_create $pin $metal4 [dbu [expr {$cx - $half}]] [dbu [expr {$die_y1 - 1.0}]] \
    [dbu [expr {$cx + $half}]] [dbu $die_y1]
  $pin setPlacementStatus FIRM
}
lap grid

# PLACEMENT
place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude left:* -exclude right:*
global_placement -density 0.6 -skip_io
detailed_placement
filler_placement {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
check_placement
write_db $out/3_place.odb
lap place

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route
lap groute
detailed_route -output_drc $out/5_route_drc.rpt -verbose 0
set violations [detailed_route_num_drvs]
lap droute

write_db $out/6_final.odb
write_def $out/6_final.def
puts "block: $violations routing violations"
if {$violations} {
  exit 1
}

# METAL3 ROOM
source flow/block/metal3_room.tcl
metal3_room $block $out/metal3_room.txt
