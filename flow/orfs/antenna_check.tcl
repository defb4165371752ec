read_db $::env(ROUTED_ODB)
set nets [check_antennas]
puts "antenna_violations $nets"
