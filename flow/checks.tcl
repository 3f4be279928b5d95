# SETUP CHECKS
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_parasitic_annotation -report_unannotated

# The clock tree's dummy loads leave outputs without a net, which count as unannotated drivers.
set floating 0
foreach pin [get_pins -of_objects [get_cells *] -filter "direction == output"] {
  if {[$pin net] eq "NULL"} {
    puts "floating output [get_full_name $pin]"
    incr floating
  }
}
puts "floating outputs $floating"
