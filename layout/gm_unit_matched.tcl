# gm_unit_matched.tcl: matched transconductor unit (two-path regulator)
set ROLE matched
source [file join [file dirname [file normalize [info script]]] gm_unit.tcl]
