read_db $::env(ODB)

# every unrouted net is listed as ODB-0232
puts "design routed: [design_is_routed -verbose]"
