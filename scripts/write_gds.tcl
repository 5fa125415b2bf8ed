set cell $env(CELL)

# Magic's load makes an empty cell when the file is missing, so look first.
if {![file exists $cell.mag]} {
    puts stderr "write_gds: no $cell.mag"
    exit 1
}

set channel [open $cell.mag]
set text [read $channel]
close $channel
if {![regexp {\nrect } $text]} {
    puts stderr "write_gds: $cell.mag draws nothing"
    exit 1
}

load $cell
gds write $env(OUT)
quit -noprompt
