# xschemrc of kavsize: the kit's settings, the project's symbols, and the sizing.
# Run xschem from the project root with: xschem --rcfile xschem/xschemrc ...
set KAVSIZE_ROOT [file normalize [file dirname [file dirname [info script]]]]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} { error "kavsize xschemrc: PDK_ROOT is not set" }
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$KAVSIZE_ROOT/xschem
set netlist_dir $KAVSIZE_ROOT/build/netlist

# kv NAME: the value of .param NAME in sizing/lpf_bridge.param (or $env(KAVSIZE_PARAM)).
# Schematics take every size from here: w="tcleval([kv m1_w])". An unknown name or an
# unparsed line is an error (xschem then writes "?" in the netlist), and the Makefile rejects a
# netlist that holds "?" or "tcleval".
proc kv {name} {
  global KAVSIZE_ROOT env
  if {[info exists env(KAVSIZE_PARAM)]} { set f $env(KAVSIZE_PARAM) } else { set f $KAVSIZE_ROOT/sizing/lpf_bridge.param }
  set fh [open $f r]; set text [read $fh]; close $fh
  set n 0
  foreach line [split $text \n] {
    incr n
    set line [string trim $line]
    if {$line eq {} || [string index $line 0] eq {*}} continue
    if {![regexp {^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+[a-zA-Z]*)\s*$} $line -> k v]} {
      error "kv: $f line $n is not '.param name = value': $line"
    }
    if {$k eq $name} { return $v }
  }
  error "kv: no parameter '$name' in $f"
}

# spice_number TEXT: a SPICE number with an optional scale suffix (441.28u), in SI units
proc spice_number {text} {
  set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
  if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> num suffix]} {
    error "spice_number: not a SPICE number: '$text'"
  }
  set v [expr {double($num)}]
  if {$suffix ne {}} { set v [expr {$v * [dict get $scale [string tolower $suffix]]}] }
  return $v
}

# finger_width TOTAL COUNT: the W of one finger, parameter TOTAL (total W) over parameter COUNT
# (fingers), on the 5 nm grid and written as xschem writes a size (27.58u). layout/lib.tcl
# rounds the same way, so the layout and the netlist agree to the grid.
proc finger_width {total count} {
  set w [spice_number [kv $total]]
  set n [kv $count]
  if {![string is integer -strict $n] || $n < 1} { error "finger_width: $count = $n is not a positive whole number" }
  set um [expr {round($w * 1e6 / $n * 200.0) / 200.0}]
  if {$um <= 0} { error "finger_width: $total / $count rounds to zero" }
  return "[string trimright [string trimright [format %.3f $um] 0] .]u"
}

# unit_width TOTAL COUNT UNITS: the W of one device of parameter UNITS fingers, each
# finger_width TOTAL COUNT wide, on the 5 nm grid (the V2 bleed is one device of bleed_units)
proc unit_width {total count units} {
  set n [kv $units]
  if {![string is integer -strict $n] || $n < 1} { error "unit_width: $units = $n is not a positive whole number" }
  set um [expr {round([spice_number [finger_width $total $count]] * 1e6 * $n * 200.0) / 200.0}]
  return "[string trimright [string trimright [format %.3f $um] 0] .]u"
}

# drawn_units NAME COUNT: 1 when parameter NAME equals COUNT, the units drawn one by one in a
# schematic (the cm_ref chain); an error otherwise, so a changed count cannot netlist silently.
proc drawn_units {name count} {
  set n [kv $name]
  if {![string is integer -strict $n] || $n != $count} { error "drawn_units: $name = $n, but the schematic draws $count" }
  return 1
}

# netlist each cell as a .subckt with its pins in the schematic's order (LVS and benches)
set top_is_subckt 1
