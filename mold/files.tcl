namespace eval mold::files {}

proc mold::files::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# The folder is made first, so that a writer never needs to.
proc mold::files::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
