# Draws a layout to a PNG under the project's KLayout Python
#
#   tclsh driver/picture.tcl GDS PNG

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root prims python.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh driver/picture.tcl GDS PNG"
    exit 2
}
lassign $argv gds png
foreach name {PDK_ROOT PDK} {
    if {![info exists env($name)]} {
        puts stderr "error: $name is not set"
        exit 1
    }
}
set colours [file join $env(PDK_ROOT) $env(PDK) libs.tech klayout tech $env(PDK).lyp]
if {[catch {
    set python [python::klayout]
    puts [exec $python [file join $root driver picture.py] $gds $colours $png 1200 2>@1]
} message]} {
    puts stderr "error: $message"
    exit 1
}
