# ------------------------------------------------------------------------
# keep_cells.tcl  hold the port buffers and sg13dp cells as written
# ------------------------------------------------------------------------
# Global placement removes buffers and the resizer may swap cells, so the
# port buffers and every sg13dp instance are marked. Marking runs after the
# grid is connected, because global_connect skips marked instances. Their
# neighbours stay free, so the resizer can still buffer nets.
set kept [get_cells -filter "ref_name =~ sg13dp_*" *]
foreach pattern {*u_in_* *u_out_*} {
  set kept [concat $kept [get_cells $pattern]]
}
set_dont_touch $kept
puts "keep_cells: [llength $kept] instances marked dont_touch"
