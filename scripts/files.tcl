# Whole-file helpers shared by the project's Tcl scripts. Each raises a Tcl error naming the file
# when it cannot do its work; the calling script turns that error into its own failure.

# The whole text of a file
proc read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Writes text to a file as it stands, with no newline added
proc write_text {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# The last count lines of a file, or nothing when it does not exist, for showing a failed tool's log
proc tail_text {path count} {
    if {![file isfile $path]} {
        return ""
    }
    set lines [split [string trimright [read_text $path]] \n]
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}
