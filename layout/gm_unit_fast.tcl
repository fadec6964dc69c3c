# gm_unit_fast.tcl: fast transconductor unit (folded-cascode regulator)
set ROLE fast
source [file join [file dirname [file normalize [info script]]] gm_unit.tcl]
