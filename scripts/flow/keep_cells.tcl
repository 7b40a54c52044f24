set kept 0
foreach pattern {delay_line* aim_line* trim_buffer*} {
  set cells [get_cells -quiet $pattern]
  set_dont_touch $cells
  incr kept [llength $cells]
}
puts "dont_touch on $kept cells"
