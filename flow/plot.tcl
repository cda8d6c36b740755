# Routed block as a PNG, by OpenROAD's own image export

# Layers, cells and signal nets without the power grid
proc save_view {} {
    gui::set_display_controls "*" visible false
    gui::set_display_controls "Layers/*" visible true
    gui::set_display_controls "Nets/*" visible true
    gui::set_display_controls "Nets/Power" visible false
    gui::set_display_controls "Nets/Ground" visible false
    gui::set_display_controls "Instances/*" visible true
    gui::set_display_controls "Shape Types/*" visible true
    gui::set_display_controls "Misc/Scale bar" visible true
    gui::fit
    save_image -width 640 $::env(FLOW_PNG)
}

read_db $::env(FLOW_ODB)

# The display controls exist only inside the GUI, which we open here without a display.
# Started with -gui instead, OpenROAD writes no image.
gui::show save_view false
exit
