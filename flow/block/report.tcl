# Timing and power of a routed block at the typical corner, for python -m jimco.block_report
foreach library $::env(REPORT_LIBERTY) {
    read_liberty $library
}
read_db $::env(REPORT_ODB)
read_sdc $::env(REPORT_SDC)
read_spef $::env(REPORT_SPEF)

puts "== units"
report_units
puts "== period [get_property [get_clocks core_clock] period]"

puts "== timing"
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] \
    -fields {slew cap input_pins} -digits 4

# Random operands toggle each bit in half of the cycles, and reset stays released
set_power_activity -input_ports [get_ports {x1* x2* x3* x4* x5*}] -activity 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1

puts "== capacitance"
report_check_types -max_capacitance -violators -digits 4

# Cells between the registers, with their masters' areas
puts "== between"
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set registers {}
foreach cell [all_registers -cells] {
    dict set registers [get_full_name $cell] 1
}
set captured {}
foreach cell [get_fanin -to [all_registers -data_pins] -flat -only_cells] {
    dict set captured [get_full_name $cell] 1
}
foreach cell [get_fanout -from [all_registers -output_pins] -flat -only_cells] {
    set name [get_full_name $cell]

    # The top instance, named "", holds the output ports
    if {$name eq "" || [dict exists $registers $name] || ![dict exists $captured $name]} {
        continue
    }
    set master [[ord::get_db] findMaster [get_property $cell ref_name]]
    puts [format "%s %s %.4f" $name [$master getName] \
        [expr {double([$master getWidth]) * [$master getHeight] / $units / $units}]]
}

puts "== power"
report_power -digits 6

puts "== end"
