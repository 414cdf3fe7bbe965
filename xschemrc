# Birga's xschem set-up: the kit's own rc file, then the project's leaf schematics.
# Used by the Makefile (xschem -n -s -q -x --rcfile xschemrc) with PDK=ihp-sg13g2.
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/design/xschem
# Leaves are netlisted as real .subckt blocks, with their ports in the order the pins are placed.
set top_is_subckt 1
set spiceprefix 1
