# Record that fails

puts "fails: starting"
puts stderr "fails: the parameter file is broken"
exit 1
