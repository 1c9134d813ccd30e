# ----------------------------------------------------------------------------
#  flow.tcl    floorplan, power grid, placement and routing of crc8_rm
# ----------------------------------------------------------------------------
# No buffer is inserted and the clock is routed as a signal net, because
# the library has no hv_buf_2 yet.

source [file join [file dirname [info script]] grid_rules.tcl]

set top crc8_rm

foreach name {BLOCK_TECH_LEF BLOCK_KIT_LEF BLOCK_SITE_LEF BLOCK_LEF BLOCK_LIB BLOCK_NETLIST
              BLOCK_SDC BLOCK_RCX BLOCK_TEMPLATE BLOCK_OUT BLOCK_THREADS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
foreach name {BLOCK_TECH_LEF BLOCK_KIT_LEF BLOCK_SITE_LEF BLOCK_LEF BLOCK_LIB BLOCK_NETLIST
              BLOCK_SDC BLOCK_RCX BLOCK_TEMPLATE} {
  if {![file readable $::env($name)]} {
    error "$name: $::env($name) can't be read"
  }
}
set out $::env(BLOCK_OUT)
set template [template_values $::env(BLOCK_TEMPLATE)]
file mkdir $out

# ============================================================================
#  Floorplan figures
# ============================================================================

# Cell area over core area. The two VDDH rails take 6 of the 18 Metal3
# tracks of a double row, so the router needs more room than in the kit's
# rows.
set utilisation 0.35
# die edge to core edge, room for the pins and the straps' ends
set core_margin 7.56
# LU.a and LU.b of the SG13G2 Layout Rules (section 7.2): no P+Activ in NWell
# and no N+Activ in PWell more than 20 um from its tie. tapcell puts taps
# at most 2 x distance apart along a row (36.96 um here, closer in the rows
# at the core's edges), so no point of a row is further than distance from
# one. Every logic cell also carries its own ties.
set tap_distance 20.0
set rail_width   [dict get $template rail_width_um]
set row_pitch    [dict get $template height_um]
# centre lines of the two VDDH rails in a double row (pdngen's -offset)
set vddh_offsets [dict get $template vddh_rail_centres_um]
set vddh_width   [dict get $template vddh_rail_width_um]
set strap_width  2.2
set strap_pitch  75.6
set strap_offset 13.6
# centre of a VDDH strap from each core edge
set vddh_strap_inset 4.0

# ============================================================================
#  Technology, site and library
# ============================================================================

proc step {name} {
  global step_start step_name
  set now [clock milliseconds]
  if {[info exists step_name]} {
    puts [format "block: step %-18s %8.1f s" $step_name [expr {($now - $step_start) / 1000.0}]]
  }
  set step_name $name
  set step_start $now
}

# Only SITE CoreSite is copied out of the kit's cell LEF, so that no kit
# master enters the database.
proc core_site_lef {kit_lef path} {
  set handle [open $kit_lef]
  set text [read $handle]
  close $handle
  if {![regexp {\nSITE\s+CoreSite\s.*?\nEND\s+CoreSite\s*\n} $text site]} {
    error "$kit_lef holds no SITE CoreSite"
  }
  set handle [open $path w]
  puts $handle "# SITE CoreSite as the kit's cell LEF has it, copied out by block/flow.tcl"
  puts $handle "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;"
  puts $handle [string trim $site]
  puts $handle "\nEND LIBRARY"
  close $handle
}

step read
core_site_lef $::env(BLOCK_KIT_LEF) [file join $out coresite.lef]
read_lef $::env(BLOCK_TECH_LEF)
read_lef [file join $out coresite.lef]
read_lef $::env(BLOCK_SITE_LEF)
read_lef $::env(BLOCK_LEF)
read_liberty $::env(BLOCK_LIB)
read_verilog $::env(BLOCK_NETLIST)
link_design $top
read_sdc $::env(BLOCK_SDC)

set db [ord::get_db]
set block [ord::get_db_block]
set dbu [[$db getTech] getDbUnitsPerMicron]
set library_masters {}
foreach library [$db getLibs] {
  foreach master [$library getMasters] {
    lappend library_masters [$master getName]
  }
}
puts "block: masters in the database: [lsort $library_masters]"

# ============================================================================
#  Floorplan
# ============================================================================

step floorplan
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
# a square core of whole double rows and whole sites
set side [expr {sqrt($cell_area / $utilisation)}]
set core_height [expr {ceil($side / $row_pitch) * $row_pitch}]
set core_width  [expr {ceil($side / 0.48) * 0.48}]
set die_width   [expr {$core_width + 2 * $core_margin}]
set die_height  [expr {$core_height + 2 * $core_margin}]
initialize_floorplan -site CoreSite -additional_sites HvDoubleSite \
  -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $core_margin $core_margin [expr {$core_margin + $core_width}] \
                [expr {$core_margin + $core_height}]]
puts [format "block: cell area %.2f um2, core %.2f x %.2f um" $cell_area $core_width $core_height]
make_tracks
place_pins -hor_layers Metal3 -ver_layers Metal2

step tapcell
tapcell -distance $tap_distance -tapcell_master hv_tap_1 -endcap_master hv_tap_1

# ============================================================================
#  Power grid
# ============================================================================

step pdn
add_global_connection -net VDD  -pin_pattern {^VDD$}  -power
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
add_global_connection -net VSS  -pin_pattern {^VSS$}  -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDH
define_pdn_grid -name grid -voltage_domains CORE -pins {TopMetal1 TopMetal2}
add_pdn_stripe -grid grid -layer Metal1 -width $rail_width -followpins -nets {VDD VSS}
foreach offset $vddh_offsets {
  add_pdn_stripe -grid grid -layer Metal3 -width $vddh_width -pitch $row_pitch -offset $offset \
    -nets VDDH
}
add_pdn_stripe -grid grid -layer TopMetal1 -width $strap_width -pitch $strap_pitch \
  -offset $strap_offset -spacing $strap_width -nets {VDD VSS}
# pdngen trims the Metal3 rails to the outermost VDDH straps above them, so
# one strap lies near each core edge
set vddh_pitch [expr {$core_width - 2 * $vddh_strap_inset}]
add_pdn_stripe -grid grid -layer TopMetal1 -width $strap_width -pitch $vddh_pitch \
  -offset [expr {$vddh_strap_inset - $strap_width / 2}] -nets VDDH
add_pdn_stripe -grid grid -layer TopMetal2 -width $strap_width -pitch $strap_pitch \
  -offset $strap_offset -spacing $strap_width -nets {VDD VSS VDDH}
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
add_pdn_connect -grid grid -layers {Metal3 TopMetal1}
add_pdn_connect -grid grid -layers {TopMetal1 TopMetal2}
pdngen

set core_y [expr {double([[$block getCoreArea] yMin]) / $dbu}]
set refused [stripes_refused $block $template $core_y]
if {[llength $refused] > 0} {
  error "block: the grid has stripes that the template forbids:\n[join $refused \n]"
}
puts "block: grid stripes on Metal2 to Metal5 are the Metal3 VDDH rails only"

foreach net {VSS VDD VDDH} {
  check_power_grid -net $net
}
puts "block: check_power_grid passed on VSS, VDD and VDDH"

# ============================================================================
#  Placement
# ============================================================================

step global_place
global_placement -density 0.6
step detailed_place
detailed_placement
check_placement -verbose
write_db [file join $out 3_place.odb]

# ============================================================================
#  Routing
# ============================================================================

step global_route
set_routing_layers -signal Metal2-Metal5
global_route -verbose
step detailed_route
set_thread_count $::env(BLOCK_THREADS)
detailed_route -output_drc [file join $out 5_route_drc.rpt] -verbose 1
step antennas
check_antennas -report_file [file join $out antenna.rpt]

# ============================================================================
#  Figures
# ============================================================================

# cells and taps over the core
set counts [dict create]
set placed_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  dict incr counts [$master getName]
  set placed_area [expr {$placed_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
dict for {name count} $counts {
  puts "block: cells $name $count"
}
puts [format "block: area cells %.2f um2, with taps %.2f um2, core %.2f um2, utilisation %.1f %%" \
  $cell_area $placed_area $core_area [expr {100.0 * $placed_area / $core_area}]]

# A Metal3 track is lost to a VDDH rail when a wire of the least width on it
# would come nearer to the rail than the least spacing.
set metal3 [[$db getTech] findLayer Metal3]
set reach [expr {$vddh_width / 2.0 * $dbu + [$metal3 getSpacing] + [$metal3 getWidth] / 2.0}]
set rails {}
foreach swire [[$block findNet VDDH] getSWires] {
  foreach box [$swire getWires] {
    if {![$box isVia] && [[$box getTechLayer] getName] eq "Metal3"} {
      lappend rails [expr {([$box yMin] + [$box yMax]) / 2.0}]
    }
  }
}
set tracks 0
set lost 0
foreach y [[$block findTrackGrid $metal3] getGridY] {
  if {$y < [$core yMin] || $y > [$core yMax]} {
    continue
  }
  incr tracks
  foreach rail $rails {
    if {abs($y - $rail) < $reach} {
      incr lost
      break
    }
  }
}
puts [format "block: metal3 tracks %d in the core, %d taken by the VDDH rails (%.1f %%)" \
  $tracks $lost [expr {100.0 * $lost / $tracks}]]

# ============================================================================
#  Views and extraction
# ============================================================================

# The views are written before extraction. extract_parasitics re-encodes
# every signal wire in the database (odb's orderWires) and drops the patch
# rectangles that the router adds for the layers' AREA, which would leave
# Metal2 and Metal3 islands below it in the DEF and the GDS. The SPEF is
# extracted from the re-encoded wires, without the patches.
step write
write_verilog [file join $out 6_final.v]
write_def [file join $out 6_final.def]
write_db [file join $out 6_final.odb]
step extraction
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BLOCK_RCX)
write_spef [file join $out 6_final.spef]
step done
puts "block: done"
