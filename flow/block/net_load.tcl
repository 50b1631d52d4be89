# OpenSTA's max-capacitance check of the driver of each net in REPORT_NETS
foreach library $::env(REPORT_LIBERTY) {
    read_liberty $library
}
read_db $::env(REPORT_ODB)
read_sdc $::env(REPORT_SDC)
read_spef $::env(REPORT_SPEF)

puts "== units"
report_units

foreach name $::env(REPORT_NETS) {
    puts "== net $name"
    report_check_types -max_capacitance -verbose -digits 6 -net [get_nets $name]
}

puts "== end"
