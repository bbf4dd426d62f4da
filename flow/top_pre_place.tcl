# Before each legaliser of the top: the resizer's and the tree builder's cells go onto the rows
# first (flow/onto_rows.tcl)
source [file join [file dirname [info script]] onto_rows.tcl]
