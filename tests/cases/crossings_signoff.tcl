# stands in for signoff in tests/crossings.test: keeps its arguments, copies
# STUB_TABLE to the run's spec/table.md unless it is empty, and exits STUB_STATUS
set out [lindex $argv [expr {[lsearch -exact $argv --out] + 1}]]
file mkdir [file join $out spec]
set channel [open [file join $out arguments.txt] w]
puts $channel $argv
close $channel
if {$env(STUB_TABLE) ne ""} {
    file copy -force $env(STUB_TABLE) [file join $out spec table.md]
}
puts "row bandwidth, met on the schematic: 16.93 MHz (at least 7) at ss_hot_high_5v5"
exit $env(STUB_STATUS)
