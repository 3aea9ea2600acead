drc off
gds read squelch_core.gds
load squelch_core
lef write squelch_core.lef -hide -pinonly
quit -noprompt
