# violations listed in the detailed router's DRC report; a missing report is an error
proc drc_violations {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return [regexp -all -line {^\s*violation type:} $text]
}
