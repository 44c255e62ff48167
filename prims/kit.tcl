# The kit's Magic set-up, from PDK_ROOT and PDK

namespace eval kit {}

# The path of the kit's magicrc, or an error that names what is missing
proc kit::magicrc {} {
    global env
    foreach name {PDK_ROOT PDK} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set rcfile [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]
    if {![file exists $rcfile]} {
        error "no Magic set-up for kit $env(PDK) at $rcfile"
    }
    return $rcfile
}
