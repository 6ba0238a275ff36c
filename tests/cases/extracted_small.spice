* extracted_small  A ring-like netlist with known wiring per net
.subckt tiny osc n2 n3 vss
X0 vss osc n2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.58 as=0.3625 ps=2.79 w=2.5 l=0.15
Cw0 osc n2 1e-15
Cw1 osc vss 4f
Cw2 n2 vss 2.5e-15
Cw3 n3 vss 3e-15
Cw4 n3 osc 0.5f
.ends tiny
