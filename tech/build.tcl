# Batch entry: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tech/build.tcl
# with UX_SOURCE (the cell's layout source) and UX_BUILD (the build folder) in the environment.

set here [file dirname [file normalize [info script]]]
foreach part {rules wires devices template} {
    source [file join $here $part.tcl]
}
rules::load
template::read_table [file join $here template.tsv]

set source $env(UX_SOURCE)
set build $env(UX_BUILD)
set status [catch {source $source} result]
if {$status} {
    puts stderr "BUILD FAILED $source: $result"
    puts stderr $::errorInfo
    exit 1
}
puts "BUILD DONE $source"
quit -noprompt
