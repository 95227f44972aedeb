# FANOUT
# The column controls are gated by the clock, so the resizer takes their nets for clock nets and
# leaves their fanout alone. Loads past the Liberty limit of 8 are split over buffers here.
set fanout_limit 8
set fanout_buffers 0
foreach net [get_nets *] {
  set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  if { [llength $drivers] != 1 || [llength $loads] <= $fanout_limit } {
    continue
  }
  set buffered 0
  while { [llength $loads] + $buffered > $fanout_limit } {
    set group [lrange $loads 0 [expr { $fanout_limit - 1 }]]
    set loads [lrange $loads $fanout_limit end]
    # Without a name of our own insert_buffer crashes in the name maker.
    insert_buffer -buffer_cell sg13g2_buf_4 -net $net -load_pins $group \
      -buffer_name fanout_buffer_$fanout_buffers -net_name fanout_net_$fanout_buffers
    incr buffered
    incr fanout_buffers
  }
}
detailed_placement
estimate_parasitics -placement
