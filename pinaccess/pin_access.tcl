# ----------------------------------------------------------------------------
#  pin_access.tcl    detailed-router pin access of every library cell
# ----------------------------------------------------------------------------

# ============================================================================
#  Inputs
# ============================================================================

foreach name {PINACCESS_TECH_LEF PINACCESS_LEF PINACCESS_SITE_LEF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
set tech_lef     $::env(PINACCESS_TECH_LEF)
set site_lef     $::env(PINACCESS_SITE_LEF)
set library_lef  $::env(PINACCESS_LEF)
set left_off     {}
if {[info exists ::env(PINACCESS_LEAVE_OFF)]} {
  set left_off $::env(PINACCESS_LEAVE_OFF)
}

set site_name    HvDoubleSite
set gap_sites    4
set margin_sites 10
set layers       Metal2-Metal5

foreach path [list $tech_lef $site_lef $library_lef] {
  if {![file readable $path]} {
    error "$path can't be read"
  }
}

# ============================================================================
#  Technology and cells
# ============================================================================

read_lef $tech_lef
read_lef $site_lef

set db [ord::get_db]
set libraries_before [$db getLibs]
read_lef $library_lef
set library ""
foreach candidate [$db getLibs] {
  if {[lsearch -exact $libraries_before $candidate] < 0} {
    set library $candidate
  }
}
if {$library eq "" || [llength [$library getMasters]] == 0} {
  error "$library_lef holds no MACRO"
}

set site ""
foreach candidate [$db getLibs] {
  set found [$candidate findSite $site_name]
  if {$found ne "NULL" && $found ne ""} {
    set site $found
  }
}
if {$site eq ""} {
  error "no SITE $site_name in $site_lef"
}
set site_width  [$site getWidth]
set site_height [$site getHeight]

# ============================================================================
#  Block and rows
# ============================================================================

# Row 0 is unflipped and row 1 flipped, so each row takes the two
# orientations that a double row allows on its side.
set tech  [$db getTech]
set chip  [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip pinaccess]

set margin_x [expr {$margin_sites * $site_width}]
set margin_y $site_height
set x $margin_x
set places {}
foreach master [$library getMasters] {
  if {[$master getHeight] != $site_height} {
    error "[$master getName] is [$master getHeight] dbu tall, not the $site_height of $site_name"
  }
  set width [expr {int(ceil(double([$master getWidth]) / $site_width)) * $site_width}]
  set pitch [expr {$width + $gap_sites * $site_width}]
  lappend places $master R0 $x 0 $master MY [expr {$x + $pitch}] 0
  lappend places $master MX $x 1 $master R180 [expr {$x + $pitch}] 1
  set x [expr {$x + 2 * $pitch}]
}
set row_sites [expr {($x - $margin_x) / $site_width}]

foreach {index orient} {0 R0 1 MX} {
  odb::dbRow_create $block row_$index $site $margin_x [expr {$margin_y + $index * $site_height}] \
    $orient HORIZONTAL $row_sites $site_width
}
$block setDieArea [odb::new_Rect 0 0 [expr {$x + $margin_x}] [expr {2 * $site_height + 2 * $margin_y}]]

# ============================================================================
#  Instances and nets
# ============================================================================

# Every pin but the supplies gets a net of its own, because the router
# skips a pin without a net.
set checked {}
foreach {master orient x row} $places {
  set name "[$master getName]_$orient"
  set instance [odb::dbInst_create $block $master $name]
  $instance setOrient $orient
  $instance setLocation $x [expr {$margin_y + $row * $site_height}]
  $instance setPlacementStatus FIRM
  puts "pinaccess: instance $name [$master getName] $orient"

  foreach iterm [$instance getITerms] {
    set mterm [$iterm getMTerm]
    if {[$mterm getSigType] in {POWER GROUND}} {
      continue
    }
    set pin "$name/[$mterm getName]"
    if {$pin in $left_off} {
      puts "pinaccess: left_off $name [$mterm getName]"
      continue
    }
    $iterm connect [odb::dbNet_create $block $pin]
    lappend checked $iterm
    puts "pinaccess: pin $name [$mterm getName]"
  }
}

# ============================================================================
#  Pin access
# ============================================================================

make_tracks
set_routing_layers -signal $layers
set_thread_count 1
pin_access

foreach iterm $checked {
  set count [llength [$iterm getPrefAccessPoints]]
  puts "pinaccess: access [[$iterm getInst] getName] [[$iterm getMTerm] getName] $count"
}
puts "pinaccess: done"
