* every net of the axis map, each coupling mirrored by its image's, and one pair of resistor bodies, as Magic names them
.subckt passive_mixer RFP RFN LOP LON IFP IFN VDD VSS
Rw0 LOP LOP__label15xt0 28.4
Rw1 LON LON__label16xt0 28.4
Cw0 LOP__label15xt0 inp__label8xt1 2.1f
Cw1 LON__label16xt0 inn__label9xt1 2.1f
Cw2 pinp__label6xt1 VSS 1.5f
Cw3 pinn__label7xt1 VSS 1.5f
Cw4 on__label4xt0 gn__label2xt1 6.2f
Cw5 op__label5xt0 gp__label3xt1 6.2f
Cw6 gn IFP 0.41f
Cw7 gp IFP 0.41f
Cw8 gn IFN 0.29f
Cw9 gp IFN 0.29f
Cw10 RFP__label12xn0 IFN 6.5f
Cw11 RFN__label13xn0 IFN 6.5f
Cw12 IFP IFN 0.2f
Cw13 vg VSS 3f
Cw14 vbn VDD 0.8f
Cw15 net_19_895_n23_17 pinn 0.08f
Cw16 net_n20_395_n23_17 pinp 0.08f
Rfloat0 net_19_895_n23_17 0 1e15
Rfloat1 net_n20_395_n23_17 0 1e15
.ends passive_mixer
