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

# Why a Magic run failed: its log goes to stderr, and the reason is the log's
# "magic: " line where the script wrote one, else the message given
proc kit::magic_failure {log message} {
    if {![file exists $log]} {
        return $message
    }
    set channel [open $log]
    set text [string trim [read $channel]]
    close $channel
    puts stderr $text
    regexp -line {^magic: (.+)$} $text -> message
    return $message
}
