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

# netlist each cell as a .subckt with its pins in the schematic's order (LVS and benches)
set top_is_subckt 1
