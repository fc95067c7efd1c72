# PEMCA drawn core

# Draw into a relative folder, so that a copy of the project redraws its own cells
set layout_dir build/layout
file mkdir $layout_dir

# Draw both blocks
source layout/pemca_chop.tcl
source layout/pemca_clkgen.tcl
draw_pemca_chop
draw_pemca_clkgen

quit -noprompt
