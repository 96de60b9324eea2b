# ============================================================
# io_table.tcl: the measured port delays, worst over corners
# ============================================================

proc io_delay_rows {path} {
  if {![file readable $path]} {
    error "io delays: $path cannot be read"
  }
  set channel [open $path r]
  set lines [split [read $channel] "\n"]
  close $channel

  set rows [dict create]
  set header ""
  foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
      continue
    }
    if {$header eq ""} {
      set header $line
      if {$header ne "corner,block,pins,quantity,value_ns"} {
        error "io delays: $path has the header '$header'"
      }
      continue
    }
    set fields [split $line ","]
    if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 4]]} {
      error "io delays: $path has the line '$line'"
    }
    lassign $fields corner block pins quantity value
    if {[dict exists $rows [list $corner $block $pins $quantity]]} {
      error "io delays: $path repeats the row $corner,$block,$pins,$quantity"
    }
    dict set rows [list $corner $block $pins $quantity] $value
  }
  if {$header eq ""} {
    error "io delays: $path has no header"
  }
  return $rows
}

# Largest or smallest value over the measured corners; every corner must be there
proc io_delay {rows pick block pins quantity} {
  set values {}
  foreach corner {tt ss ff} {
    set key [list $corner $block $pins $quantity]
    if {![dict exists $rows $key]} {
      error "io delays: no row $corner,$block,$pins,$quantity"
    }
    lappend values [dict get $rows $key]
  }
  return [tcl::mathfunc::$pick {*}$values]
}
