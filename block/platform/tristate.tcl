# Tri-state buses kept whole

# eliminate_dead_logic follows one driver of each net back from the outputs, and so deleted every
# other driver of a bus with its enable logic. A net with several drivers is marked dont_touch to keep them.
set kept 0
foreach net [[ord::get_db_block] getNets] {
  set drivers 0
  foreach iterm [$net getITerms] {
    if { [$iterm isOutputSignal] } {
      incr drivers
    }
  }
  if { $drivers > 1 } {
    $net setDoNotTouch 1
    incr kept
  }
}
puts "Marked $kept nets with several drivers dont_touch"
