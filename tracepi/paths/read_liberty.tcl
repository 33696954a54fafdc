# Reads one library; the caller fails on any warning or error printed.

puts "tracepi step: read_liberty $::env(TRACEPI_LIBERTY)"
read_liberty $::env(TRACEPI_LIBERTY)
puts "tracepi step: done"
