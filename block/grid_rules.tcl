# ----------------------------------------------------------------------------
#  grid_rules.tcl    the power-grid shapes that the template allows
# ----------------------------------------------------------------------------
#
# A cell keeps its Metal2 to Metal5 clear only in the bands of the
# double-height template (etch-warden architecture, sections 3 and 8): the
# rail bands at 0, 3.78 and 7.56 um on the rail band layers, and the VDDH
# bands at the VDDH rail centres on the VDDH band layers, each as wide as its
# rail plus the band clearance on either side. A grid may therefore lay on
# Metal2 to Metal5 no stripe but the Metal3 VDDH rails, and no other shape
# (such as pdngen's DRCFILL patches beside a via stack) outside a band of its
# layer. Metal1 carries the VSS and VDD followpins; straps are on the strap
# layers. The cuts of a via stack are left to the routed DRC.

# Numbers and lists of numbers or names from spec/template.toml, whose lines
# are `key = value`.
proc template_values {path} {
  set handle [open $path]
  set lines [split [read $handle] \n]
  close $handle
  set values [dict create]
  foreach line $lines {
    set line [string trim [regsub {#.*$} $line ""]]
    if {$line eq ""} {
      continue
    }
    if {![regexp {^([A-Za-z_0-9]+)\s*=\s*(.+)$} $line -> key value]} {
      error "$path: can't read the line '$line'"
    }
    set value [string trim $value]
    if {[regexp {^\[(.*)\]$} $value -> items]} {
      set list {}
      foreach item [split $items ,] {
        lappend list [string trim [string trim $item] \"]
      }
      dict set values $key $list
    } else {
      dict set values $key [string trim $value \"]
    }
  }
  foreach key {height_um row_height_um rail_width_um vddh_rail_centres_um vddh_rail_width_um
               rail_band_layers vddh_band_layers band_clearance_um strap_layers} {
    if {![dict exists $values $key]} {
      error "$path has no $key"
    }
  }
  return $values
}

# Bands of one layer as {low high} in um from the lower edge of a double row.
proc layer_bands {template layer} {
  set clearance [dict get $template band_clearance_um]
  set bands {}
  if {$layer in [dict get $template rail_band_layers]} {
    set half [expr {[dict get $template rail_width_um] / 2.0 + $clearance}]
    foreach centre [list 0.0 [dict get $template row_height_um] [dict get $template height_um]] {
      lappend bands [list [expr {$centre - $half}] [expr {$centre + $half}]]
    }
  }
  if {$layer in [dict get $template vddh_band_layers]} {
    set half [expr {[dict get $template vddh_rail_width_um] / 2.0 + $clearance}]
    foreach centre [dict get $template vddh_rail_centres_um] {
      lappend bands [list [expr {$centre - $half}] [expr {$centre + $half}]]
    }
  }
  return $bands
}

# True when low to high (um, from the core's lower edge) lies in one band.
proc in_band {template layer low high} {
  set height [dict get $template height_um]
  set row [expr {floor(($low + $high) / 2.0 / $height)}]
  set low  [expr {$low - $row * $height}]
  set high [expr {$high - $row * $height}]
  foreach band [layer_bands $template $layer] {
    lassign $band band_low band_high
    if {$low >= $band_low - 1e-6 && $high <= $band_high + 1e-6} {
      return 1
    }
  }
  return 0
}

# True when a Metal3 shape is a VDDH rail: horizontal, as wide as the rail
# and centred on a VDDH rail centre of its double row.
proc is_vddh_rail {template low high} {
  set height [dict get $template height_um]
  set centre [expr {($low + $high) / 2.0}]
  set centre [expr {$centre - floor($centre / $height) * $height}]
  if {abs(($high - $low) - [dict get $template vddh_rail_width_um]) > 1e-6} {
    return 0
  }
  foreach rail [dict get $template vddh_rail_centres_um] {
    if {abs($centre - $rail) < 1e-6} {
      return 1
    }
  }
  return 0
}

# One line for each special wire that breaks the rules, none when all keep
# them. core_y is the core's lower edge in um, where the double rows start.
proc stripes_refused {block template core_y} {
  set dbu [[[$block getDataBase] getTech] getDbUnitsPerMicron]
  set refused {}
  foreach net [$block getNets] {
    set name [$net getName]
    foreach swire [$net getSWires] {
      foreach box [$swire getWires] {
        if {[$box isVia]} {
          continue
        }
        set layer [[$box getTechLayer] getName]
        set shape [$box getWireShapeType]
        set low  [expr {double([$box yMin]) / $dbu - $core_y}]
        set high [expr {double([$box yMax]) / $dbu - $core_y}]
        set place [format "%s %s %s (%.3f %.3f) (%.3f %.3f)" $name $layer $shape \
          [expr {double([$box xMin]) / $dbu}] [expr {double([$box yMin]) / $dbu}] \
          [expr {double([$box xMax]) / $dbu}] [expr {double([$box yMax]) / $dbu}]]
        if {$layer eq "Metal1"} {
          if {$shape ne "FOLLOWPIN" || $name ni {VDD VSS}} {
            lappend refused "$place: Metal1 holds only the VSS and VDD followpins"
          }
        } elseif {$layer in [dict get $template strap_layers]} {
          continue
        } elseif {$layer in {Metal2 Metal3 Metal4 Metal5}} {
          if {$shape eq "STRIPE" && $layer eq "Metal3" && $name eq "VDDH"
              && [$box getDX] > [$box getDY] && [is_vddh_rail $template $low $high]} {
            continue
          }
          if {$shape in {STRIPE RING FOLLOWPIN}} {
            lappend refused "$place: the only stripes on Metal2 to Metal5 are the Metal3 VDDH rails"
          } elseif {![in_band $template $layer $low $high]} {
            lappend refused "$place: outside the bands that cells keep clear on $layer"
          }
        } else {
          lappend refused "$place: $layer is not a layer of the grid"
        }
      }
    }
  }
  return $refused
}
