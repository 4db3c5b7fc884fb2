# Picture of a drawn block from its GDS, through KLayout's layout view
#
# usage: tclsh tcl/make/layout_image.tcl GDS PNG

lassign $argv gds png
if {$gds eq "" || $png eq ""} {
    puts stderr "usage: layout_image.tcl GDS PNG"
    exit 2
}
if {![file isfile $gds]} {
    puts stderr "layout_image: no layout $gds"
    exit 1
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "layout_image: PDK_ROOT is not set"
    exit 1
}
set layers [file join $env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]

# KLayout runs Python, so the macro goes to a scratch file
set macro {
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# The metal2 VSS plane covers the whole block, so it and its vias are left out
hidden = {(69, 20), (69, 44), (68, 44)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if (properties.source_layer, properties.source_datatype) in hidden:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(png, 800, 600)
}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] layout_image_[pid].py]
set stream [open $scratch w]
puts $stream $macro
close $stream

file mkdir [file dirname $png]
set status [catch {exec klayout -zz -r $scratch -rd gds=$gds -rd png=$png -rd layers=$layers 2>@1} output]
file delete $scratch
if {$status || ![file isfile $png]} {
    puts stderr "layout_image: klayout failed: $output"
    exit 1
}
puts "wrote $png ([file size $png] bytes)"
