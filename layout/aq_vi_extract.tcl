# Capacitance only, as the benches need; resistance extraction stays off.
set out [expr {[info exists env(AQ_VI_OUT)] ? $env(AQ_VI_OUT) : "build/layout"}]
cd $out
crashbackups stop
drc off
gds read aq_vi.gds
load aq_vi
select top cell
expand

# EXTRACTION
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o aq_vi.magic.spice
quit -noprompt
