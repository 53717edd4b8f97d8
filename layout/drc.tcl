# Magic's full sky130 rules on the drawn core, flattened as it is taped out. A hierarchical check of
# the generated bodies under the drawn wiring reported no error where the flat one finds hundreds.
crashbackups stop
gds read build/layout/notalo_core.gds
load notalo_core
flatten notalo_core_flat
load notalo_core_flat
drc style drc(full)
select top cell
drc check
drc catchup
puts "DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "[llength $boxes] x $why"
}
quit -noprompt
