Comparator trim-node switches: channel leakage in hold at the ends of the trim range
* make study writes the kit's models at ff, 85 C and 1.62 V into this file.
.include ../../build/study/corner.spice
.param vcm=1.05
* Trim-node levels at the ends, read from bench hold at ff, 85 C, 1.62 V with VCM at 1.05 V.
.param top=1.276
.param bottom=0.805

* BIASES IN HOLD
* RST, store and store_coarse are low and their complements at VDD. Every pump node is held
* at VTRIM by its precharge switch. Each device is drawn in fingers, whose width sets the
* model bin, so each finger is an instance here.
vdd VDD 0 {vdd}
vtrim VTRIM 0 {vcm}
vtop TOP 0 {top}
vbottom BOTTOM 0 {bottom}

* PMOS, TRIM NODE AT THE TOP END
vsfp TOP SFP 0
xsfp1 VTRIM VDD SFP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
xsfp2 VTRIM VDD SFP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
vscp TOP SCP 0
xscp1 VTRIM VDD SCP VDD sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.5
xscp2 VTRIM VDD SCP VDD sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.5
vrsp TOP RSP 0
xrsp1 VTRIM VDD RSP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.7
xrsp2 VTRIM VDD RSP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.7

* NMOS, TRIM NODE AT THE BOTTOM END
vsfn BOTTOM SFN 0
xsfn VTRIM 0 SFN 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3
vscn BOTTOM SCN 0
xscn1 VTRIM 0 SCN 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
xscn2 VTRIM 0 SCN 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
vrsn BOTTOM RSN 0
xrsn1 VTRIM 0 RSN 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xrsn2 VTRIM 0 RSN 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* Each figure is the current out of the trim node, in pA.
.control
option gmin=1e-15
op
let store_fine_p_pa = 1e12 * i(vsfp)
let store_coarse_p_pa = 1e12 * i(vscp)
let reset_p_pa = 1e12 * i(vrsp)
let top_total_pa = store_fine_p_pa + store_coarse_p_pa + reset_p_pa
let store_fine_n_pa = 1e12 * i(vsfn)
let store_coarse_n_pa = 1e12 * i(vscn)
let reset_n_pa = 1e12 * i(vrsn)
let bottom_total_pa = store_fine_n_pa + store_coarse_n_pa + reset_n_pa
print store_fine_p_pa store_coarse_p_pa reset_p_pa top_total_pa
print store_fine_n_pa store_coarse_n_pa reset_n_pa bottom_total_pa
.endc
.end
