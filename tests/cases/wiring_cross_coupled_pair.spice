* wiring_cross_coupled_pair_w1_l0p15, extracted by Magic
.subckt wiring_cross_coupled_pair_w1_l0p15 DP DN S VSS
X0 S__label3xt2 DP__label0xt5 DN__label1xt2 VSS__label2xt0 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.285 ps=2.57 w=1 l=0.15
X1 DP__label0xt1 DN__label1xt5 S__label3xt4 VSS__label2xt2 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
Rw0 S S__label3xn2 4.70723
Rw15 DP DP__label0xn1 0.0966538
Rw22 DP__label0xn0 DP__label0xn1 5.45242
Cw0 DN__label1xn0 DP__label0xn0 2.46193e-16
Cw1 DN__label1xn0 S__label3xn2 3.00212e-16
Cw2 DN__label1xn0 VSS 4.3599e-16
Cw3 DN__label1xn2 DP__label0xn1 2.46193e-16
Cw12 DP__label0xn0 S__label3xn2 3.00212e-16
Cw13 DP__label0xn0 VSS 4.3599e-16
Cw14 DP__label0xn1 S__label3xn2 3.00212e-16
Cw15 DP__label0xn1 VSS 4.3599e-16
Cw20 S__label3xn2 VSS 8.1515e-17
.ends wiring_cross_coupled_pair_w1_l0p15
