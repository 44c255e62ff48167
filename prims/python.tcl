# The Python that runs our KLayout scripts

namespace eval python {}

# $PYTHON_EXE where it is set, else python3 from PATH. Debian's klayout
# package gives python3 an older module that behaves differently, so the
# scripts must give the same answer under both.
proc python::klayout {} {
    global env
    set python python3
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        set python $env(PYTHON_EXE)
    }
    if {[catch {exec $python -c {import klayout.db} 2>@1} output]} {
        set reason [lindex [split [string trim $output] \n] end]
        error "$python cannot import klayout.db ($reason), so the KLayout scripts cannot run; set PYTHON_EXE to a Python that has KLayout's module"
    }
    return $python
}
