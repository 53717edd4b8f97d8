# Magic's full sky130 rules on the drawn core, flattened as it is taped out
crashbackups stop
gds flatglob *
gds read build/layout/notalo_core.gds
load notalo_core
drc style drc(full)
select top cell
drc check
drc catchup
puts "DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "[llength $boxes] x $why"
}
quit -noprompt
