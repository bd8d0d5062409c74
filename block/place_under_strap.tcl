# ============================================================================
# place_under_strap.tcl: slices placed FIRM under met4 power straps
# ============================================================================
# Runs after the power grid is built. Each named slice is placed FIRM in the
# first row where the whole width of a strap of its net falls inside the
# slice, clear of the taps, so the grid's rail via stack lands on it. Each
# kind of slice sits under one net, and each net has a static, a DCVS and a
# Booth slice under it. A flip-flop sits under a VDD strap.

set under_strap_targets {
    row1_bit1   VSS
    row2_bit2   VDD
    dcvs0_sum   VDD
    dcvs1_carry VSS
    booth_enc   VDD
    booth_mux1  VSS
    sum_reg1    VDD
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc met4_straps { block net_name } {
  set net [$block findNet $net_name]
  if { $net == "NULL" } {
    error "place_under_strap: no net $net_name"
  }
  set straps {}
  foreach swire [$net getSWires] {
    foreach wire [$swire getWires] {
      if { [$wire isVia] || [[$wire getTechLayer] getName] != "met4" } {
        continue
      }
      lappend straps [list [$wire xMin] [$wire yMin] [$wire xMax] [$wire yMax]]
    }
  }
  return [lsort -integer -index 0 $straps]
}

proc box_free { block box skip } {
  lassign $box x0 y0 x1 y1
  foreach inst [$block getInsts] {
    if { $inst == $skip || ![$inst isPlaced] } {
      continue
    }
    set other [$inst getBBox]
    if { [$other xMin] < $x1 && $x0 < [$other xMax] && [$other yMin] < $y1 && $y0 < [$other yMax] } {
      return 0
    }
  }
  return 1
}

proc place_on_strap { block inst strap } {
  lassign $strap strap_x0 strap_y0 strap_x1 strap_y1
  set width [[$inst getMaster] getWidth]
  set centre [expr { ($strap_x0 + $strap_x1) / 2 }]

  foreach row [$block getRows] {
    set row_box [$row getBBox]
    set site [[$row getSite] getWidth]
    set row_y0 [$row_box yMin]
    set row_y1 [$row_box yMax]
    if { $strap_y0 > $row_y0 || $strap_y1 < $row_y1 } {
      continue
    }

    set sites [expr { round(($centre - $width / 2.0 - [$row_box xMin]) / double($site)) }]
    set x0 [expr { [$row_box xMin] + $sites * $site }]
    set x1 [expr { $x0 + $width }]
    if { $x0 < [$row_box xMin] || $x1 > [$row_box xMax] } {
      continue
    }
    if { $strap_x0 < $x0 || $strap_x1 > $x1 } {
      continue
    }
    if { ![box_free $block [list $x0 $row_y0 $x1 $row_y1] $inst] } {
      continue
    }

    $inst setOrient [$row getOrient]
    $inst setLocation $x0 $row_y0
    $inst setPlacementStatus FIRM
    return 1
  }
  return 0
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

set block [ord::get_db_block]

foreach {inst_name net_name} $under_strap_targets {
  set inst [$block findInst $inst_name]
  if { $inst == "NULL" } {
    error "place_under_strap: no instance $inst_name"
  }

  set placed 0
  foreach strap [met4_straps $block $net_name] {
    if { [place_on_strap $block $inst $strap] } {
      set placed 1
      break
    }
  }
  if { !$placed } {
    error "place_under_strap: no free row under a met4 $net_name strap for $inst_name"
  }

  set box [$inst getBBox]
  puts "place_under_strap: $inst_name [$inst getOrient] at ([$box xMin] [$box yMin]) under $net_name"
}
