* idac_n5 with one finger of bit 3 left out, written for tests/idac_cells.test
.subckt idac_n5 G OUT OUTB B0 B1 B2 B3 B4 BN0 BN1 BN2 BN3 BN4 S VSS
XA0 G G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC0_0 C0 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XON0 OUT B0 C0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XOFF0 OUTB BN0 C0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XC1_0 C1 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC1_1 C1 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XON1 OUT B1 C1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XOFF1 OUTB BN1 C1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XC2_0 C2 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC2_1 C2 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC2_2 C2 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC2_3 C2 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XON2 OUT B2 C2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XOFF2 OUTB BN2 C2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XC3_0 C3 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC3_1 C3 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC3_2 C3 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC3_3 C3 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC3_4 C3 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC3_5 C3 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC3_6 C3 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XON3 OUT B3 C3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XOFF3 OUTB BN3 C3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XC4_0 C4 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC4_1 C4 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC4_2 C4 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC4_3 C4 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC4_4 C4 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC4_5 C4 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC4_6 C4 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC4_7 C4 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC4_8 C4 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC4_9 C4 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC4_10 C4 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC4_11 C4 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC4_12 C4 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC4_13 C4 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC4_14 C4 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XC4_15 C4 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XON4 OUT B4 C4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XOFF4 OUTB BN4 C4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XDUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
.ends
