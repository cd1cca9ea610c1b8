* a 37 um MiM capacitor with its top plate brought down to met3 beside it
.subckt mim_spacing A B
xstore A B sky130_fd_pr__cap_mim_m3_1 w=37 l=37 mf=1
.ends mim_spacing
