# Record that passes

puts "passes: done"
