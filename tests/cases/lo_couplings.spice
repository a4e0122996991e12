* every lo-side net of the mixer, one coupling from INP to IFN, and pieces as Magic names them
.subckt passive_mixer RFP RFN LOP LON IFP IFN VDD VSS
Rw0 LOP LOP__label2xt0 10
Rw1 LON LON__label3xt0 10
X0 inp__label11xt0 LOP__label2xt0 cap_cmim l=25u w=25u
X1 inn__label12xt0 LON__label3xt0 cap_cmim l=25u w=25u
X2 pinp LOP cap_cmim l=25u w=25u
X3 pinn LON cap_cmim l=25u w=25u
X4 on pinp VDD VDD sg13_lv_pmos w=9u l=0.13u
X5 op pinn VDD VDD sg13_lv_pmos w=9u l=0.13u
X6 gn on cap_cmim l=25u w=25u
X7 gp op cap_cmim l=25u w=25u
X8 IFP__label4xt1 gp__label8xt2 RFP VSS sg13_lv_nmos w=5u l=0.13u
X9 IFN gn RFP VSS sg13_lv_nmos w=5u l=0.13u
Cw0 inp__label11xt0 IFN__label5xn0 5f
Cw1 IFP IFN__label5xn0 10e-15
.ends passive_mixer
