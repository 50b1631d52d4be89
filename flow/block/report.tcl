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

puts "== power"
report_power -digits 6

puts "== end"
