# ============================================================================
# tapcell.tcl: udslice_tap columns at the frame's latch-up distance
# ============================================================================
# tapcell staggers the taps of neighbouring rows, which share a well, so no
# point lies farther than -distance from the edge of a tap cell. The tap's
# own diffusion starts 0.21 um inside the cell and the diffusion of the
# flipped neighbour row sits up to 0.77 um across the shared rail, so one
# micron is held back from the frame's distance for both.
#
# The tap also closes both ends of every row. A slice's hvtp end tab is
# narrower than hvtp.1 and is legal only against a neighbour's hvtp, so a
# slice must never end a row.

set frame_file [file join [file dirname [file dirname [file normalize [info script]]]] rules frame.toml]
set tap_margin 1.0

proc frame_number { path table key } {
  set handle [open $path]
  set current ""
  while { [gets $handle line] >= 0 } {
    if { [regexp {^\s*\[([^\]]+)\]} $line -> name] } {
      set current $name
    } elseif { $current == $table && [regexp "^\\s*$key\\s*=\\s*(\[0-9.\]+)" $line -> value] } {
      close $handle
      return $value
    }
  }
  close $handle
  error "tapcell: no $key in \[$table\] of $path"
}

set max_distance [frame_number $frame_file taps max_distance]
set distance [expr { $max_distance - $tap_margin }]
puts "tapcell: $::env(TAP_CELL_NAME) every $distance um, frame distance $max_distance um"

tapcell -distance $distance -tapcell_master $::env(TAP_CELL_NAME) -endcap_master $::env(TAP_CELL_NAME)
