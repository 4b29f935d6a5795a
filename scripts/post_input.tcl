namespace eval post_input {}

# The file that a post script reads: its one argument, or the named file of
# the signoff run folder.
proc post_input::path {argv name tool} {
    global env
    if {[llength $argv] == 1} {
        return [lindex $argv 0]
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        return [file join $env(SIGNOFF_DIR) $name]
    }
    error "$tool: give the input file, or run under signoff with SIGNOFF_DIR set"
}

proc post_input::read {path tool what} {
    if {![file readable $path]} {
        error "$tool: no $what at $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}
