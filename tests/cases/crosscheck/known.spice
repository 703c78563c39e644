* ccp_n_abba, extracted by Magic
.subckt ccp_n_abba DA DB GA GB S VSS
X0 DA__label0xt0 GA S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
Rw0 DA DA__label0xn0 1.4005
Rw1 DA__label0xn0 DA__label0xt0 97.2317
Cw0 DA__label0xn0 VSS 3e-15
Cw1 DA DB__label1xn0 2e-15
Cw2 DA DA__label0xt0 5e-15
Cw3 DB VSS 8e-15
Cw4 DA__label0xt0 S 2e-15
.ends ccp_n_abba
