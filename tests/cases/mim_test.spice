* two MiM capacitors on a shared bottom plate
.subckt mim_test A B C
xbig A B sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6 mf=1
xsmall C B sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mf=1
.ends mim_test
