# Case runner shared by the test scripts. A case runs in its own scope; one
# named in the misses list is still run and printed, but does not fail the run.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set cases {}

proc case {name body} {
    lappend ::cases $name $body
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# A script that must fail with a message holding every one of the words
proc fails {script words} {
    set status [catch {uplevel 1 $script} message]
    expect {$status == 1} "no error from: $script"
    foreach word $words {
        expect {[string first $word $message] >= 0} "message does not name '$word': $message"
    }
}

proc run_cases {{misses {}}} {
    set passed 0
    set failed 0
    set missed 0
    foreach {name body} $::cases {
        set status [catch {apply [list {} $body]} message]
        if {$name in $misses} {
            if {$status} {
                puts "MISS  $name (listed): $message"
                incr missed
            } else {
                puts "FAIL  $name: listed as a miss but passes, so take it off the list"
                incr failed
            }
            continue
        }
        if {$status} {
            puts "FAIL  $name: $message"
            incr failed
        } else {
            puts "PASS  $name"
            incr passed
        }
    }
    if {$missed} {
        puts "$missed listed misses"
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
