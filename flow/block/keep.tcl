# Row cells kept as instantiated

# global_connect skips dont_touch instances (ODB-0383), so the supplies are connected first
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# The signal nets are kept too, because timing-driven placement would otherwise buffer in front of
# a kept pin (RSZ-3006)
set kept_cells 0
set kept_nets {}
foreach inst [[ord::get_db_block] getInsts] {
    if {![string match {jimco_*} [[$inst getMaster] getName]]} {
        continue
    }
    $inst setDoNotTouch 1
    incr kept_cells
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net ne "NULL" && [$net getSigType] eq "SIGNAL"} {
            $net setDoNotTouch 1
            lappend kept_nets [$net getName]
        }
    }
}

if {$kept_cells == 0} {
    error "no row cell in the netlist"
}
puts "Kept $kept_cells row cells and [llength [lsort -unique $kept_nets]] nets"
