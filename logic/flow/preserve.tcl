# the clear delay is a timer, so buffer removal must leave its cells as synthesised. Its internal
# nets are held rather than its cells, which leaves repair free to buffer TRSTN ahead of it.
set_dont_touch [get_nets -of_objects [get_pins -of_objects [get_cells clear_delay*] -filter "direction == output"]]

# the enables' clear tree is balanced by hand, so repair must not buffer its nets
set_dont_touch [get_nets -of_objects [get_pins -of_objects [get_cells enable_clear*] -filter "direction == output"]]
